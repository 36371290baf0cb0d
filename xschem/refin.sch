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
T {ref_pfd path: the mux's reference path in the window at a quarter of its size, so that ref_pfd follows ref as the injected edge does
ref_x carries the quarter of the mux's drains on x, and the devices that conduct are 1-fin units, which average their offsets} 640 260 0 0 0.2 0.2 {}
T {ref pull-up: Nmr1 and Nmr2 over 4, Nmr2's copy on as selb is low in the window} 640 520 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 640 600 0 0 {name=Nrmr1 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 660 570 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l101 sig_type=std_logic lab=ref}
C {lab_pin.sym} 660 630 0 1 {name=l102 sig_type=std_logic lab=ref_pr}
C {lab_pin.sym} 660 600 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 600 0 0 {name=Nrmr2 model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 570 0 1 {name=l104 sig_type=std_logic lab=ref_pr}
C {lab_pin.sym} 780 600 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l106 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 820 600 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {ref pull-down: Nmr3 and Nmr4 over 4, Nmr3's copy on as sel is high in the window} 640 760 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 640 840 0 0 {name=Nrmr3a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 660 810 0 1 {name=l108 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 620 840 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 870 0 1 {name=l110 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 660 840 0 1 {name=l111 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 840 0 0 {name=Nrmr3b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 810 0 1 {name=l112 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 780 840 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 870 0 1 {name=l114 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 820 840 0 1 {name=l115 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 960 840 0 0 {name=Nrmr3c model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 980 810 0 1 {name=l116 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 940 840 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 870 0 1 {name=l118 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 980 840 0 1 {name=l119 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 840 0 0 {name=Nrmr4a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1140 810 0 1 {name=l120 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 1100 840 0 0 {name=l121 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1140 870 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 840 0 1 {name=l123 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1280 840 0 0 {name=Nrmr4b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1300 810 0 1 {name=l124 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 1260 840 0 0 {name=l125 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1300 870 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 840 0 1 {name=l127 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 840 0 0 {name=Nrmr4c model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1460 810 0 1 {name=l128 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 1420 840 0 0 {name=l129 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1460 870 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 840 0 1 {name=l131 sig_type=std_logic lab=vss}
T {the line path's idle devices on x in the window, Nml2 and Nml3 over 4. Nml5 has no copy, as in selcnt} 640 1000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 640 1080 0 0 {name=Nrml2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 660 1050 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1080 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1110 0 1 {name=l134 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 660 1080 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 1080 0 0 {name=Nrml3 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 1050 0 1 {name=l136 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 780 1080 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1110 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1080 0 1 {name=l139 sig_type=std_logic lab=vss}
T {slvt inverter in place of the delay line's input stage on x, 6 and 3 fins as in selcnt's copy} 640 1240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 640 1320 0 0 {name=Nrxpa model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 660 1290 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1320 0 0 {name=l141 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 660 1350 0 1 {name=l142 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 660 1320 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 1320 0 0 {name=Nrxpb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 820 1290 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1320 0 0 {name=l145 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 820 1350 0 1 {name=l146 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 820 1320 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 960 1320 0 0 {name=Nrxpc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 980 1290 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1320 0 0 {name=l149 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 980 1350 0 1 {name=l150 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 980 1320 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1120 1320 0 0 {name=Nrxpd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1140 1290 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1320 0 0 {name=l153 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1140 1350 0 1 {name=l154 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1140 1320 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1280 1320 0 0 {name=Nrxpe model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1320 0 0 {name=l157 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1300 1350 0 1 {name=l158 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1300 1320 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1440 1320 0 0 {name=Nrxpf model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1460 1290 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1320 0 0 {name=l161 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1460 1350 0 1 {name=l162 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1460 1320 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1600 1320 0 0 {name=Nrxna model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1620 1290 0 1 {name=l164 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1580 1320 0 0 {name=l165 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1620 1350 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1320 0 1 {name=l167 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1760 1320 0 0 {name=Nrxnb model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1780 1290 0 1 {name=l168 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1740 1320 0 0 {name=l169 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1780 1350 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1320 0 1 {name=l171 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1920 1320 0 0 {name=Nrxnc model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1940 1290 0 1 {name=l172 sig_type=std_logic lab=ref_pfd}
C {lab_pin.sym} 1900 1320 0 0 {name=l173 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1940 1350 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1320 0 1 {name=l175 sig_type=std_logic lab=vss}
T {wire load on every local net} 980 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1020 0 0 0 {name=CW1}
C {lab_pin.sym} 1020 -10 0 1 {name=l41 sig_type=std_logic lab=pad_b}
C {lab_pin.sym} 1020 10 0 1 {name=l42 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1020 60 0 0 {name=CW2}
C {lab_pin.sym} 1020 50 0 1 {name=l43 sig_type=std_logic lab=ref_x}
C {lab_pin.sym} 1020 70 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1020 120 0 0 {name=CW3}
C {lab_pin.sym} 1020 110 0 1 {name=l45 sig_type=std_logic lab=ref_nr}
C {lab_pin.sym} 1020 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1020 180 0 0 {name=CW4}
C {lab_pin.sym} 1020 170 0 0 {name=l176 sig_type=std_logic lab=ref_pr}
C {lab_pin.sym} 1020 190 0 0 {name=l177 sig_type=std_logic lab=vss}
