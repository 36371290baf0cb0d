v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 1 {name=p0 lab=t1}
C {ipin.sym} -300 -160 0 1 {name=p1 lab=t2}
C {ipin.sym} -300 -120 0 1 {name=p2 lab=t3}
C {ipin.sym} -300 -80 0 1 {name=p3 lab=line}
C {ipin.sym} -300 -40 0 1 {name=p4 lab=mult0}
C {ipin.sym} -300 0 0 1 {name=p5 lab=mult1}
C {ipin.sym} -300 40 0 1 {name=p6 lab=inj_en}
C {opin.sym} -300 80 0 0 {name=p7 lab=sel}
C {opin.sym} -300 120 0 0 {name=p8 lab=selb}
C {opin.sym} -300 160 0 0 {name=p9 lab=fb}
C {iopin.sym} -300 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p11 lab=vss}
T {hold = !inj_en for the pull-downs that load the injection state} 0 -90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Nhp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 160 0 0 0 {name=Nhn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=hold}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half-rate toggle, tspc on t3; half falls one flop delay after t3 rises
lvt and a wide pull-down: this edge starts sel and fben} 0 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 240 0 0 {name=Nt1a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 240 0 0 {name=Nt1b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 210 0 1 {name=l13 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 140 240 0 0 {name=l14 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 270 0 1 {name=l15 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 180 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 240 0 0 {name=Nt1c model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 340 210 0 1 {name=l17 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 300 240 0 0 {name=l18 sig_type=std_logic lab=half}
C {lab_pin.sym} 340 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 240 0 0 {name=Nt2a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l22 sig_type=std_logic lab=t3}
C {lab_pin.sym} 500 270 0 1 {name=l23 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 500 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 240 0 0 {name=Nt2b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 660 210 0 1 {name=l25 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 620 240 0 0 {name=l26 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 660 270 0 1 {name=l27 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 660 240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 240 0 0 {name=Nt2c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 210 0 1 {name=l29 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 780 240 0 0 {name=l30 sig_type=std_logic lab=t3}
C {lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 240 0 0 {name=Nt3a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 980 210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l34 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 980 270 0 1 {name=l35 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 980 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1120 240 0 0 {name=Nt3b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1140 210 0 1 {name=l37 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 1100 240 0 0 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1140 270 0 1 {name=l39 sig_type=std_logic lab=half}
C {lab_pin.sym} 1140 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1280 240 0 0 {name=Nt3c model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1300 210 0 1 {name=l41 sig_type=std_logic lab=half}
C {lab_pin.sym} 1260 240 0 0 {name=l42 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1300 270 0 1 {name=l43 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 1300 240 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 240 0 0 {name=Nt3d model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1460 210 0 1 {name=l45 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 1420 240 0 0 {name=l46 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1460 270 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1600 240 0 0 {name=Nt4 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 210 0 1 {name=l49 sig_type=std_logic lab=half}
C {lab_pin.sym} 1580 240 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 270 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 480 0 0 {name=Nmp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 450 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l54 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 20 510 0 1 {name=l55 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 20 480 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 160 480 0 0 {name=Nmn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 450 0 1 {name=l57 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 140 480 0 0 {name=l58 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 180 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {count chain at half rate: each stage takes its input on half rising
c0 master: !((c2 + mult0 + mult1) c3 (c4 + !mult1)) gives 7, 8 or 9 steps
masters open while half is low and half_a high; minimum size, two periods to settle} 0 630 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 720 0 0 {name=N0pa model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l62 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 20 720 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 720 0 0 {name=N0pb model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 690 0 1 {name=l65 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 140 720 0 0 {name=l66 sig_type=std_logic lab=mult0}
C {lab_pin.sym} 180 750 0 1 {name=l67 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 180 720 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 720 0 0 {name=N0pc model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 690 0 1 {name=l69 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 300 720 0 0 {name=l70 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 340 750 0 1 {name=l71 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 340 720 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 720 0 0 {name=N0pd model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 690 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 720 0 0 {name=l74 sig_type=std_logic lab=c3}
C {lab_pin.sym} 500 750 0 1 {name=l75 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 500 720 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 640 720 0 0 {name=N0pe model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 690 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 720 0 0 {name=l78 sig_type=std_logic lab=c4}
C {lab_pin.sym} 660 750 0 1 {name=l79 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 660 720 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 720 0 0 {name=N0pf model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 690 0 1 {name=l81 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 780 720 0 0 {name=l82 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 820 750 0 1 {name=l83 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 820 720 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 960 720 0 0 {name=N0pk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 690 0 1 {name=l85 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 940 720 0 0 {name=l86 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 750 0 1 {name=l87 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 980 720 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1120 720 0 0 {name=N0nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 690 0 1 {name=l89 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 1100 720 0 0 {name=l90 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 1140 750 0 1 {name=l91 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1140 720 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1280 720 0 0 {name=N0na model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 690 0 1 {name=l93 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1260 720 0 0 {name=l94 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 750 0 1 {name=l95 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1300 720 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 720 0 0 {name=N0nb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1460 690 0 1 {name=l97 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1420 720 0 0 {name=l98 sig_type=std_logic lab=mult0}
C {lab_pin.sym} 1460 750 0 1 {name=l99 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1460 720 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1600 720 0 0 {name=N0nc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 690 0 1 {name=l101 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1580 720 0 0 {name=l102 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 1620 750 0 1 {name=l103 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1620 720 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1760 720 0 0 {name=N0nd model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1780 690 0 1 {name=l105 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1740 720 0 0 {name=l106 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 750 0 1 {name=l107 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 1780 720 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1920 720 0 0 {name=N0ne model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 690 0 1 {name=l109 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 1900 720 0 0 {name=l110 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1940 750 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 720 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2080 720 0 0 {name=N0nf model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2100 690 0 1 {name=l113 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 2060 720 0 0 {name=l114 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 2100 750 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 720 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2240 720 0 0 {name=N0sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2260 690 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 720 0 0 {name=l118 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 2260 750 0 1 {name=l119 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 2260 720 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2400 720 0 0 {name=N0sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2420 690 0 1 {name=l121 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 2380 720 0 0 {name=l122 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 2420 750 0 1 {name=l123 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2420 720 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2560 720 0 0 {name=N0sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2580 690 0 1 {name=l125 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2540 720 0 0 {name=l126 sig_type=std_logic lab=half}
C {lab_pin.sym} 2580 750 0 1 {name=l127 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 2580 720 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2720 720 0 0 {name=N0sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2740 690 0 1 {name=l129 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 2700 720 0 0 {name=l130 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 2740 750 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 720 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 960 0 0 {name=N1mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l134 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 990 0 1 {name=l135 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 20 960 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 960 0 0 {name=N1mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 930 0 1 {name=l137 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 140 960 0 0 {name=l138 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 990 0 1 {name=l139 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 180 960 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 960 0 0 {name=N1nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 930 0 1 {name=l141 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 300 960 0 0 {name=l142 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 990 0 1 {name=l143 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 340 960 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 960 0 0 {name=N1mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 930 0 1 {name=l145 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 460 960 0 0 {name=l146 sig_type=std_logic lab=c0}
C {lab_pin.sym} 500 990 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 960 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 960 0 0 {name=N1sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 930 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l150 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 660 990 0 1 {name=l151 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 660 960 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 960 0 0 {name=N1sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 930 0 1 {name=l153 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 780 960 0 0 {name=l154 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 990 0 1 {name=l155 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 960 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 960 0 0 {name=N1sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 930 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} 940 960 0 0 {name=l158 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 990 0 1 {name=l159 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 980 960 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 960 0 0 {name=N1sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 930 0 1 {name=l161 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 1100 960 0 0 {name=l162 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 1140 990 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 960 0 1 {name=l164 sig_type=std_logic lab=vss}
T {c2 is a tspc flop, the one inversion that puts c2, c3 and c4 in phase with the count} 0 1110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=N2a model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l166 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1230 0 1 {name=l167 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 20 1200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1200 0 0 {name=N2b model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1170 0 1 {name=l169 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 140 1200 0 0 {name=l170 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1230 0 1 {name=l171 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 180 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1200 0 0 {name=N2c model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1170 0 1 {name=l173 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 300 1200 0 0 {name=l174 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 1200 0 0 {name=N2d model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1170 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l178 sig_type=std_logic lab=half}
C {lab_pin.sym} 500 1230 0 1 {name=l179 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 500 1200 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 1200 0 0 {name=N2e model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1170 0 1 {name=l181 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 620 1200 0 0 {name=l182 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 660 1230 0 1 {name=l183 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 660 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 1200 0 0 {name=N2f model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1170 0 1 {name=l185 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 780 1200 0 0 {name=l186 sig_type=std_logic lab=half}
C {lab_pin.sym} 820 1230 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l188 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 1200 0 0 {name=N2g model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1170 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l190 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 980 1230 0 1 {name=l191 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 1200 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1120 1200 0 0 {name=N2h model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1170 0 1 {name=l193 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1100 1200 0 0 {name=l194 sig_type=std_logic lab=half}
C {lab_pin.sym} 1140 1230 0 1 {name=l195 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 1140 1200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1280 1200 0 0 {name=N2i model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 1170 0 1 {name=l197 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 1260 1200 0 0 {name=l198 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 1300 1230 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1440 0 0 {name=N3mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l202 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1470 0 1 {name=l203 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 20 1440 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1440 0 0 {name=N3mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1410 0 1 {name=l205 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 140 1440 0 0 {name=l206 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1470 0 1 {name=l207 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 180 1440 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1440 0 0 {name=N3nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1410 0 1 {name=l209 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 300 1440 0 0 {name=l210 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 1470 0 1 {name=l211 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 340 1440 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 1440 0 0 {name=N3mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1410 0 1 {name=l213 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 460 1440 0 0 {name=l214 sig_type=std_logic lab=c2}
C {lab_pin.sym} 500 1470 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1440 0 1 {name=l216 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 1440 0 0 {name=N3sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1410 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1440 0 0 {name=l218 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 660 1470 0 1 {name=l219 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 660 1440 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 1440 0 0 {name=N3sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1410 0 1 {name=l221 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 780 1440 0 0 {name=l222 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 1470 0 1 {name=l223 sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 1440 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 1440 0 0 {name=N3sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1410 0 1 {name=l225 sig_type=std_logic lab=c3}
C {lab_pin.sym} 940 1440 0 0 {name=l226 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 1470 0 1 {name=l227 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 980 1440 0 1 {name=l228 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 1440 0 0 {name=N3sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1410 0 1 {name=l229 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 1100 1440 0 0 {name=l230 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 1140 1470 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1440 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1680 0 0 {name=N4mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1650 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l234 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 1710 0 1 {name=l235 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 20 1680 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1680 0 0 {name=N4mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1650 0 1 {name=l237 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 140 1680 0 0 {name=l238 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1710 0 1 {name=l239 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 180 1680 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1680 0 0 {name=N4nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1650 0 1 {name=l241 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 300 1680 0 0 {name=l242 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 1710 0 1 {name=l243 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 340 1680 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 1680 0 0 {name=N4mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1650 0 1 {name=l245 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 460 1680 0 0 {name=l246 sig_type=std_logic lab=c3}
C {lab_pin.sym} 500 1710 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1680 0 1 {name=l248 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 1680 0 0 {name=N4sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1650 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1680 0 0 {name=l250 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 660 1710 0 1 {name=l251 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 660 1680 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 1680 0 0 {name=N4sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1650 0 1 {name=l253 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 780 1680 0 0 {name=l254 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 1710 0 1 {name=l255 sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 1680 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 1680 0 0 {name=N4sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1650 0 1 {name=l257 sig_type=std_logic lab=c4}
C {lab_pin.sym} 940 1680 0 0 {name=l258 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 1710 0 1 {name=l259 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 980 1680 0 1 {name=l260 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 1680 0 0 {name=N4sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1650 0 1 {name=l261 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 1100 1680 0 0 {name=l262 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 1140 1710 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1680 0 1 {name=l264 sig_type=std_logic lab=vss}
T {hold loads count zero: c0 to c3 low, c4 high
the chain's slaves are shut in hold, so one device a node holds it} 0 1830 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1920 0 0 {name=Nf0 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1890 0 1 {name=l265 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 1920 0 0 {name=l266 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1950 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l268 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 160 1920 0 0 {name=Nf1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1890 0 1 {name=l269 sig_type=std_logic lab=c1}
C {lab_pin.sym} 140 1920 0 0 {name=l270 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 1950 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1920 0 1 {name=l272 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 320 1920 0 0 {name=Nf2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1890 0 1 {name=l273 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 1920 0 0 {name=l274 sig_type=std_logic lab=hold}
C {lab_pin.sym} 340 1950 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l276 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 1920 0 0 {name=Nf3 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1890 0 1 {name=l277 sig_type=std_logic lab=c3}
C {lab_pin.sym} 460 1920 0 0 {name=l278 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 1950 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1920 0 1 {name=l280 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 1920 0 0 {name=Nf4 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1890 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1920 0 0 {name=l282 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 660 1950 0 1 {name=l283 sig_type=std_logic lab=c4}
C {lab_pin.sym} 660 1920 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {z: last period of the count (half, c1, c2 low)
half nearest z and 8 fins: z rising opens sel} 0 2070 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2160 0 0 {name=Nzpa model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 20 2130 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l286 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 2190 0 1 {name=l287 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 20 2160 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2160 0 0 {name=Nzpb model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 180 2130 0 1 {name=l289 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 140 2160 0 0 {name=l290 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 2190 0 1 {name=l291 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 180 2160 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 2160 0 0 {name=Nzpc model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 340 2130 0 1 {name=l293 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 300 2160 0 0 {name=l294 sig_type=std_logic lab=half}
C {lab_pin.sym} 340 2190 0 1 {name=l295 sig_type=std_logic lab=z}
C {lab_pin.sym} 340 2160 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 2160 0 0 {name=Nzna model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 500 2130 0 1 {name=l297 sig_type=std_logic lab=z}
C {lab_pin.sym} 460 2160 0 0 {name=l298 sig_type=std_logic lab=half}
C {lab_pin.sym} 500 2190 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2160 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 640 2160 0 0 {name=Nznb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 2130 0 1 {name=l301 sig_type=std_logic lab=z}
C {lab_pin.sym} 620 2160 0 0 {name=l302 sig_type=std_logic lab=c1}
C {lab_pin.sym} 660 2190 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2160 0 1 {name=l304 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 2160 0 0 {name=Nznc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2130 0 1 {name=l305 sig_type=std_logic lab=z}
C {lab_pin.sym} 780 2160 0 0 {name=l306 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 2190 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2160 0 1 {name=l308 sig_type=std_logic lab=vss}
T {fben = z and !c4, two gates behind z so it opens well after line falls
c4 is high in the hold state, which keeps fb off} 0 2310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2400 0 0 {name=Nzbp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 2370 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l310 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 2430 0 1 {name=l311 sig_type=std_logic lab=zb}
C {lab_pin.sym} 20 2400 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 160 2400 0 0 {name=Nzbn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 2370 0 1 {name=l313 sig_type=std_logic lab=zb}
C {lab_pin.sym} 140 2400 0 0 {name=l314 sig_type=std_logic lab=z}
C {lab_pin.sym} 180 2430 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 2400 0 1 {name=l316 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 320 2400 0 0 {name=Nepa model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 340 2370 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2400 0 0 {name=l318 sig_type=std_logic lab=zb}
C {lab_pin.sym} 340 2430 0 1 {name=l319 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 340 2400 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 2400 0 0 {name=Nepb model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 500 2370 0 1 {name=l321 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 460 2400 0 0 {name=l322 sig_type=std_logic lab=c4}
C {lab_pin.sym} 500 2430 0 1 {name=l323 sig_type=std_logic lab=fben}
C {lab_pin.sym} 500 2400 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 2400 0 0 {name=Nena model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 2370 0 1 {name=l325 sig_type=std_logic lab=fben}
C {lab_pin.sym} 620 2400 0 0 {name=l326 sig_type=std_logic lab=zb}
C {lab_pin.sym} 660 2430 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2400 0 1 {name=l328 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 2400 0 0 {name=Nenb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2370 0 1 {name=l329 sig_type=std_logic lab=fben}
C {lab_pin.sym} 780 2400 0 0 {name=l330 sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 2430 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l332 sig_type=std_logic lab=vss}
T {arm: set while z is low, cleared once line and t1 are both high
line high means the replaced edge has passed, t1 high that the injected one has,
so sel closes right after the later of the two whichever side ref lands
the 6-fin pull-up holds it in hold against the stack when ref runs} 0 2550 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2640 0 0 {name=Nxa model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 2610 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l334 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 2670 0 1 {name=l335 sig_type=std_logic lab=arm}
C {lab_pin.sym} 20 2640 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2640 0 0 {name=Nxb model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 180 2610 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2640 0 0 {name=l338 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 180 2670 0 1 {name=l339 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 2640 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 2640 0 0 {name=Nxc model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 340 2610 0 1 {name=l341 sig_type=std_logic lab=arm}
C {lab_pin.sym} 300 2640 0 0 {name=l342 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 2670 0 1 {name=l343 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 340 2640 0 1 {name=l344 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 2640 0 0 {name=Nxd model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 500 2610 0 1 {name=l345 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 460 2640 0 0 {name=l346 sig_type=std_logic lab=line}
C {lab_pin.sym} 500 2670 0 1 {name=l347 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 500 2640 0 1 {name=l348 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 640 2640 0 0 {name=Nxe model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 660 2610 0 1 {name=l349 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 620 2640 0 0 {name=l350 sig_type=std_logic lab=z}
C {lab_pin.sym} 660 2670 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2640 0 1 {name=l352 sig_type=std_logic lab=vss}
T {selb = !(z arm), sized for the mux's 12-fin gates} 0 2790 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2880 0 0 {name=Nspa model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 2850 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l354 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 2910 0 1 {name=l355 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 2880 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2880 0 0 {name=Nspb model=pmos_lvt l=21n nfin=20}
C {lab_pin.sym} 180 2850 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2880 0 0 {name=l358 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 2910 0 1 {name=l359 sig_type=std_logic lab=selb}
C {lab_pin.sym} 180 2880 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 2880 0 0 {name=Nsna model=nmos_lvt l=21n nfin=20}
C {lab_pin.sym} 340 2850 0 1 {name=l361 sig_type=std_logic lab=selb}
C {lab_pin.sym} 300 2880 0 0 {name=l362 sig_type=std_logic lab=z}
C {lab_pin.sym} 340 2910 0 1 {name=l363 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 340 2880 0 1 {name=l364 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 2880 0 0 {name=Nsnb model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 500 2850 0 1 {name=l365 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 460 2880 0 0 {name=l366 sig_type=std_logic lab=arm}
C {lab_pin.sym} 500 2910 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2880 0 1 {name=l368 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 2880 0 0 {name=Nsip model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 660 2850 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2880 0 0 {name=l370 sig_type=std_logic lab=selb}
C {lab_pin.sym} 660 2910 0 1 {name=l371 sig_type=std_logic lab=sel}
C {lab_pin.sym} 660 2880 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 2880 0 0 {name=Nsin model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 820 2850 0 1 {name=l373 sig_type=std_logic lab=sel}
C {lab_pin.sym} 780 2880 0 0 {name=l374 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 2910 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2880 0 1 {name=l376 sig_type=std_logic lab=vss}
T {fb gate pair, repeated exactly in refin} 0 3030 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3120 0 0 {name=Nfpa model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 20 3090 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l378 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 3150 0 1 {name=l379 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 20 3120 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 3120 0 0 {name=Nfpb model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 180 3090 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3120 0 0 {name=l382 sig_type=std_logic lab=fben}
C {lab_pin.sym} 180 3150 0 1 {name=l383 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 180 3120 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 3120 0 0 {name=Nfna model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 340 3090 0 1 {name=l385 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 300 3120 0 0 {name=l386 sig_type=std_logic lab=line}
C {lab_pin.sym} 340 3150 0 1 {name=l387 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 340 3120 0 1 {name=l388 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 3120 0 0 {name=Nfnb model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 500 3090 0 1 {name=l389 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 460 3120 0 0 {name=l390 sig_type=std_logic lab=fben}
C {lab_pin.sym} 500 3150 0 1 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 3120 0 1 {name=l392 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 3120 0 0 {name=Nfip model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 660 3090 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3120 0 0 {name=l394 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 660 3150 0 1 {name=l395 sig_type=std_logic lab=fb}
C {lab_pin.sym} 660 3120 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 3120 0 0 {name=Nfin model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 820 3090 0 1 {name=l397 sig_type=std_logic lab=fb}
C {lab_pin.sym} 780 3120 0 0 {name=l398 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 820 3150 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3120 0 1 {name=l400 sig_type=std_logic lab=vss}
T {wire load} 0 3270 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 3360 0 0 {name=CW1}
C {lab_pin.sym} 0 3350 0 0 {name=l401 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 3370 0 0 {name=l402 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 3360 0 0 {name=CW2}
C {lab_pin.sym} 100 3350 0 0 {name=l403 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 100 3370 0 0 {name=l404 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 3360 0 0 {name=CW3}
C {lab_pin.sym} 200 3350 0 0 {name=l405 sig_type=std_logic lab=half}
C {lab_pin.sym} 200 3370 0 0 {name=l406 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 3360 0 0 {name=CW4}
C {lab_pin.sym} 300 3350 0 0 {name=l407 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 300 3370 0 0 {name=l408 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 3360 0 0 {name=CW5}
C {lab_pin.sym} 400 3350 0 0 {name=l409 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 400 3370 0 0 {name=l410 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 3360 0 0 {name=CW6}
C {lab_pin.sym} 500 3350 0 0 {name=l411 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 500 3370 0 0 {name=l412 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 3360 0 0 {name=CW7}
C {lab_pin.sym} 600 3350 0 0 {name=l413 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 600 3370 0 0 {name=l414 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 3360 0 0 {name=CW8}
C {lab_pin.sym} 700 3350 0 0 {name=l415 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 700 3370 0 0 {name=l416 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 3360 0 0 {name=CW9}
C {lab_pin.sym} 800 3350 0 0 {name=l417 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 800 3370 0 0 {name=l418 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 3360 0 0 {name=CW10}
C {lab_pin.sym} 900 3350 0 0 {name=l419 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 900 3370 0 0 {name=l420 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 3360 0 0 {name=CW11}
C {lab_pin.sym} 1000 3350 0 0 {name=l421 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 3370 0 0 {name=l422 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 3360 0 0 {name=CW12}
C {lab_pin.sym} 1100 3350 0 0 {name=l423 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 1100 3370 0 0 {name=l424 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 3440 0 0 {name=CW13}
C {lab_pin.sym} 0 3430 0 0 {name=l425 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 0 3450 0 0 {name=l426 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 3440 0 0 {name=CW14}
C {lab_pin.sym} 100 3430 0 0 {name=l427 sig_type=std_logic lab=c3}
C {lab_pin.sym} 100 3450 0 0 {name=l428 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 3440 0 0 {name=CW15}
C {lab_pin.sym} 200 3430 0 0 {name=l429 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 200 3450 0 0 {name=l430 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 3440 0 0 {name=CW16}
C {lab_pin.sym} 300 3430 0 0 {name=l431 sig_type=std_logic lab=c4}
C {lab_pin.sym} 300 3450 0 0 {name=l432 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 3440 0 0 {name=CW17}
C {lab_pin.sym} 400 3430 0 0 {name=l433 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 400 3450 0 0 {name=l434 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 3440 0 0 {name=CW18}
C {lab_pin.sym} 500 3430 0 0 {name=l435 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 500 3450 0 0 {name=l436 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 3440 0 0 {name=CW19}
C {lab_pin.sym} 600 3430 0 0 {name=l437 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 600 3450 0 0 {name=l438 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 3440 0 0 {name=CW20}
C {lab_pin.sym} 700 3430 0 0 {name=l439 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 700 3450 0 0 {name=l440 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 3440 0 0 {name=CW21}
C {lab_pin.sym} 800 3430 0 0 {name=l441 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 800 3450 0 0 {name=l442 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 3440 0 0 {name=CW22}
C {lab_pin.sym} 900 3430 0 0 {name=l443 sig_type=std_logic lab=c0}
C {lab_pin.sym} 900 3450 0 0 {name=l444 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 3440 0 0 {name=CW23}
C {lab_pin.sym} 1000 3430 0 0 {name=l445 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 1000 3450 0 0 {name=l446 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 3440 0 0 {name=CW24}
C {lab_pin.sym} 1100 3430 0 0 {name=l447 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 1100 3450 0 0 {name=l448 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 3520 0 0 {name=CW25}
C {lab_pin.sym} 0 3510 0 0 {name=l449 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 0 3530 0 0 {name=l450 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 3520 0 0 {name=CW26}
C {lab_pin.sym} 100 3510 0 0 {name=l451 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 100 3530 0 0 {name=l452 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 3520 0 0 {name=CW27}
C {lab_pin.sym} 200 3510 0 0 {name=l453 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 200 3530 0 0 {name=l454 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 3520 0 0 {name=CW28}
C {lab_pin.sym} 300 3510 0 0 {name=l455 sig_type=std_logic lab=c1}
C {lab_pin.sym} 300 3530 0 0 {name=l456 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 3520 0 0 {name=CW29}
C {lab_pin.sym} 400 3510 0 0 {name=l457 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 400 3530 0 0 {name=l458 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 3520 0 0 {name=CW30}
C {lab_pin.sym} 500 3510 0 0 {name=l459 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 500 3530 0 0 {name=l460 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 3520 0 0 {name=CW31}
C {lab_pin.sym} 600 3510 0 0 {name=l461 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 600 3530 0 0 {name=l462 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 3520 0 0 {name=CW32}
C {lab_pin.sym} 700 3510 0 0 {name=l463 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 700 3530 0 0 {name=l464 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 3520 0 0 {name=CW33}
C {lab_pin.sym} 800 3510 0 0 {name=l465 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 800 3530 0 0 {name=l466 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 3520 0 0 {name=CW34}
C {lab_pin.sym} 900 3510 0 0 {name=l467 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 900 3530 0 0 {name=l468 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 3520 0 0 {name=CW35}
C {lab_pin.sym} 1000 3510 0 0 {name=l469 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 1000 3530 0 0 {name=l470 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 3520 0 0 {name=CW36}
C {lab_pin.sym} 1100 3510 0 0 {name=l471 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 1100 3530 0 0 {name=l472 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 3600 0 0 {name=CW37}
C {lab_pin.sym} 0 3590 0 0 {name=l473 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 0 3610 0 0 {name=l474 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 3600 0 0 {name=CW38}
C {lab_pin.sym} 100 3590 0 0 {name=l475 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 100 3610 0 0 {name=l476 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 3600 0 0 {name=CW39}
C {lab_pin.sym} 200 3590 0 0 {name=l477 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 200 3610 0 0 {name=l478 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 3600 0 0 {name=CW40}
C {lab_pin.sym} 300 3590 0 0 {name=l479 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 300 3610 0 0 {name=l480 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 3600 0 0 {name=CW41}
C {lab_pin.sym} 400 3590 0 0 {name=l481 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 400 3610 0 0 {name=l482 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 3600 0 0 {name=CW42}
C {lab_pin.sym} 500 3590 0 0 {name=l483 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 500 3610 0 0 {name=l484 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 3600 0 0 {name=CW43}
C {lab_pin.sym} 600 3590 0 0 {name=l485 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 600 3610 0 0 {name=l486 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 3600 0 0 {name=CW44}
C {lab_pin.sym} 700 3590 0 0 {name=l487 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 700 3610 0 0 {name=l488 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 3600 0 0 {name=CW45}
C {lab_pin.sym} 800 3590 0 0 {name=l489 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 800 3610 0 0 {name=l490 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 3600 0 0 {name=CW46}
C {lab_pin.sym} 900 3590 0 0 {name=l491 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 900 3610 0 0 {name=l492 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 3600 0 0 {name=CW47}
C {lab_pin.sym} 1000 3590 0 0 {name=l493 sig_type=std_logic lab=z}
C {lab_pin.sym} 1000 3610 0 0 {name=l494 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 3600 0 0 {name=CW48}
C {lab_pin.sym} 1100 3590 0 0 {name=l495 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1100 3610 0 0 {name=l496 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 3680 0 0 {name=CW49}
C {lab_pin.sym} 0 3670 0 0 {name=l497 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 0 3690 0 0 {name=l498 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 3680 0 0 {name=CW50}
C {lab_pin.sym} 100 3670 0 0 {name=l499 sig_type=std_logic lab=fben}
C {lab_pin.sym} 100 3690 0 0 {name=l500 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 3680 0 0 {name=CW51}
C {lab_pin.sym} 200 3670 0 0 {name=l501 sig_type=std_logic lab=arm}
C {lab_pin.sym} 200 3690 0 0 {name=l502 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 3680 0 0 {name=CW52}
C {lab_pin.sym} 300 3670 0 0 {name=l503 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 300 3690 0 0 {name=l504 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 3680 0 0 {name=CW53}
C {lab_pin.sym} 400 3670 0 0 {name=l505 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 400 3690 0 0 {name=l506 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 3680 0 0 {name=CW54}
C {lab_pin.sym} 500 3670 0 0 {name=l507 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 500 3690 0 0 {name=l508 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 3680 0 0 {name=CW55}
C {lab_pin.sym} 600 3670 0 0 {name=l509 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 600 3690 0 0 {name=l510 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 3680 0 0 {name=CW56}
C {lab_pin.sym} 700 3670 0 0 {name=l511 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 700 3690 0 0 {name=l512 sig_type=std_logic lab=vss}
