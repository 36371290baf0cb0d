v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ref}
C {opin.sym} -300 80 0 0 {name=p2 lab=ref_lost}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
T {bias near threshold, where hot offsets slow} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NPbias model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=NNbias model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ref high: bias current drains vh} 200 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 0 0 0 {name=NPhigh_pre model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=vh}
C {lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 100 0 0 {name=NNhigh_sw model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 260 70 0 1 {name=l13 sig_type=std_logic lab=vh}
C {lab_pin.sym} 220 100 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 130 0 1 {name=l15 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 260 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 240 200 0 0 {name=NNhigh_src model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 260 170 0 1 {name=l17 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 260 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 240 300 0 0 {name=Chigh value=58f}
C {lab_pin.sym} 240 270 0 1 {name=l21 sig_type=std_logic lab=vh}
C {lab_pin.sym} 240 330 0 1 {name=l22 sig_type=std_logic lab=vss}
T {ref low: bias current fills vl} 440 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 0 0 0 {name=NNlow_pre model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 500 -30 0 1 {name=l23 sig_type=std_logic lab=vl}
C {lab_pin.sym} 460 0 0 0 {name=l24 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 100 0 0 {name=NPlow_sw model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 70 0 1 {name=l27 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 460 100 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 130 0 1 {name=l29 sig_type=std_logic lab=vl}
C {lab_pin.sym} 500 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 200 0 0 {name=NPlow_src model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 500 230 0 1 {name=l33 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 500 200 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {asap7/cap.sym} 480 300 0 0 {name=Clow value=44f}
C {lab_pin.sym} 480 270 0 1 {name=l35 sig_type=std_logic lab=vl}
C {lab_pin.sym} 480 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {either timer out raises ref_lost} 680 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 0 0 0 {name=NPlow_inv model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l38 sig_type=std_logic lab=vl}
C {lab_pin.sym} 740 30 0 1 {name=l39 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 740 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 100 0 0 {name=NNlow_inv model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 70 0 1 {name=l41 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 700 100 0 0 {name=l42 sig_type=std_logic lab=vl}
C {lab_pin.sym} 740 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 200 0 0 {name=NPlost_h model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l46 sig_type=std_logic lab=vh}
C {lab_pin.sym} 740 230 0 1 {name=l47 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 740 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 720 300 0 0 {name=NPlost_l model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l50 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 740 330 0 1 {name=l51 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 740 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 400 0 0 {name=NNlost_h model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 370 0 1 {name=l53 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 700 400 0 0 {name=l54 sig_type=std_logic lab=vh}
C {lab_pin.sym} 740 430 0 1 {name=l55 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 740 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 500 0 0 {name=NNlost_l model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 470 0 1 {name=l57 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 700 500 0 0 {name=l58 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 740 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire load on every local net} 920 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 960 0 0 0 {name=CW1}
C {lab_pin.sym} 960 -10 0 1 {name=l61 sig_type=std_logic lab=bias}
C {lab_pin.sym} 960 10 0 1 {name=l62 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 60 0 0 {name=CW2}
C {lab_pin.sym} 960 50 0 1 {name=l63 sig_type=std_logic lab=vh}
C {lab_pin.sym} 960 70 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 120 0 0 {name=CW3}
C {lab_pin.sym} 960 110 0 1 {name=l65 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 960 130 0 1 {name=l66 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 180 0 0 {name=CW4}
C {lab_pin.sym} 960 170 0 1 {name=l67 sig_type=std_logic lab=vl}
C {lab_pin.sym} 960 190 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 240 0 0 {name=CW5}
C {lab_pin.sym} 960 230 0 1 {name=l69 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 960 250 0 1 {name=l70 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 300 0 0 {name=CW6}
C {lab_pin.sym} 960 290 0 1 {name=l71 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 960 310 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 960 360 0 0 {name=CW7}
C {lab_pin.sym} 960 350 0 1 {name=l73 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 960 370 0 1 {name=l74 sig_type=std_logic lab=vss}
