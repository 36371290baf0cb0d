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
T {bias near threshold, so heat offsets the slow corner} -40 -120 0 0 0.2 0.2 {}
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
T {vh drained while ref is high, 58f for about 12 ns} 300 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 340 0 0 0 {name=NPhigh_pre model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 360 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 30 0 1 {name=l11 sig_type=std_logic lab=vh}
C {lab_pin.sym} 360 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 340 100 0 0 {name=NNhigh_sw model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 360 70 0 1 {name=l13 sig_type=std_logic lab=vh}
C {lab_pin.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 130 0 1 {name=l15 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 360 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 340 200 0 0 {name=NNhigh_src model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 360 170 0 1 {name=l17 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 320 200 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 360 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 340 300 0 0 {name=Chigh value=58f}
C {lab_pin.sym} 340 270 0 1 {name=l21 sig_type=std_logic lab=vh}
C {lab_pin.sym} 340 330 0 1 {name=l22 sig_type=std_logic lab=vss}
T {vl filled while ref is low, 44f as it starts half a period later} 640 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 680 0 0 0 {name=NNlow_pre model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 700 -30 0 1 {name=l23 sig_type=std_logic lab=vl}
C {lab_pin.sym} 660 0 0 0 {name=l24 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 680 100 0 0 {name=NPlow_sw model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 70 0 1 {name=l27 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 660 100 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 130 0 1 {name=l29 sig_type=std_logic lab=vl}
C {lab_pin.sym} 700 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 680 200 0 0 {name=NPlow_src model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 200 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 700 230 0 1 {name=l33 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 700 200 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {asap7/cap.sym} 680 300 0 0 {name=Clow value=44f}
C {lab_pin.sym} 680 270 0 1 {name=l35 sig_type=std_logic lab=vl}
C {lab_pin.sym} 680 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {either timer out raises ref_lost} 980 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1020 0 0 0 {name=NPlow_inv model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l38 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1040 30 0 1 {name=l39 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 1040 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 100 0 0 {name=NNlow_inv model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 70 0 1 {name=l41 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 1000 100 0 0 {name=l42 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1040 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 200 0 0 {name=NPlost_h model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l46 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1040 230 0 1 {name=l47 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 1040 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1020 300 0 0 {name=NPlost_l model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l50 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 1040 330 0 1 {name=l51 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 1040 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 400 0 0 {name=NNlost_h model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 370 0 1 {name=l53 sig_type=std_logic lab=ref_lost}
C {lab_pin.sym} 1000 400 0 0 {name=l54 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1040 430 0 1 {name=l55 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 1040 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1020 500 0 0 {name=NNlost_l model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1040 470 0 1 {name=l57 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 1000 500 0 0 {name=l58 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 1040 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {wire load on every local net} 1320 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1360 0 0 0 {name=CW1}
C {lab_pin.sym} 1360 -10 0 1 {name=l61 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1360 10 0 1 {name=l62 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 60 0 0 {name=CW2}
C {lab_pin.sym} 1360 50 0 1 {name=l63 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1360 70 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 120 0 0 {name=CW3}
C {lab_pin.sym} 1360 110 0 1 {name=l65 sig_type=std_logic lab=vh_s}
C {lab_pin.sym} 1360 130 0 1 {name=l66 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 180 0 0 {name=CW4}
C {lab_pin.sym} 1360 170 0 1 {name=l67 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1360 190 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 240 0 0 {name=CW5}
C {lab_pin.sym} 1360 230 0 1 {name=l69 sig_type=std_logic lab=vl_s}
C {lab_pin.sym} 1360 250 0 1 {name=l70 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 300 0 0 {name=CW6}
C {lab_pin.sym} 1360 290 0 1 {name=l71 sig_type=std_logic lab=vl_b}
C {lab_pin.sym} 1360 310 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1360 360 0 0 {name=CW7}
C {lab_pin.sym} 1360 350 0 1 {name=l73 sig_type=std_logic lab=lost_s}
C {lab_pin.sym} 1360 370 0 1 {name=l74 sig_type=std_logic lab=vss}
