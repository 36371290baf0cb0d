v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ref_pad}
C {opin.sym} -300 80 0 0 {name=p2 lab=ref}
C {opin.sym} -300 120 0 0 {name=p3 lab=ref_pfd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
T {pad receiver, fanout 3} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NPpad model=pmos_rvt l=21n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref_pad}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=NNpad model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ref_pad}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ref driver, about 45 fins of load with the 24-fin mux input} 300 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 340 0 0 0 {name=NPref model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 360 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 360 30 0 1 {name=l11 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 340 100 0 0 {name=NNref model=nmos_rvt l=21n nfin=12}
C {lab_pin.sym} 360 70 0 1 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 100 0 0 {name=l14 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 360 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of the fb gate pair, same sizes and input pin so ref_pfd matches fb} 640 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 0 0 0 {name=NPgate model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {NPgate as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 740 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 800 0 0 {name=NPgateb model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 770 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l48 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 830 0 1 {name=l49 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 800 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 680 100 0 0 {name=NPgate_en model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 130 0 1 {name=l23 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {NPgate_en as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 950 0 0 {name=NPgate_enb model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 920 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 950 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 980 0 1 {name=l53 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 950 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 680 200 0 0 {name=NNgate model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 170 0 1 {name=l25 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 660 200 0 0 {name=l26 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 230 0 1 {name=l27 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 700 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NNgate as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 1040 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 680 1100 0 0 {name=NNgateb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 1070 0 1 {name=l55 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 660 1100 0 0 {name=l56 sig_type=std_logic lab=ref}
C {lab_pin.sym} 700 1130 0 1 {name=l57 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 700 1100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 680 300 0 0 {name=NNgate_en model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 270 0 1 {name=l29 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 660 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NNgate_en as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 1190 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 680 1250 0 0 {name=NNgate_enb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 1220 0 1 {name=l59 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 660 1250 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1280 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1250 0 1 {name=l62 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 680 400 0 0 {name=NPpfd model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l34 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 430 0 1 {name=l35 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 700 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {NPpfd as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 1340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 1400 0 0 {name=NPpfdb model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 1370 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1400 0 0 {name=l64 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 1430 0 1 {name=l65 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 700 1400 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 680 500 0 0 {name=NNpfd model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 470 0 1 {name=l37 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 660 500 0 0 {name=l38 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NNpfd as two 1-fin units: half the delay spread of one 2-fin device, same total size as the fb gate} 680 1490 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 680 1550 0 0 {name=NNpfdb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 1520 0 1 {name=l67 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 660 1550 0 0 {name=l68 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 700 1580 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1550 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire load on every local net} 980 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1020 0 0 0 {name=CW1}
C {lab_pin.sym} 1020 -10 0 1 {name=l41 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 1020 10 0 1 {name=l42 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1020 60 0 0 {name=CW2}
C {lab_pin.sym} 1020 50 0 1 {name=l43 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1020 70 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1020 120 0 0 {name=CW3}
C {lab_pin.sym} 1020 110 0 1 {name=l45 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 1020 130 0 1 {name=l46 sig_type=std_logic lab=vss}
