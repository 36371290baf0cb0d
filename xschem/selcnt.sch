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
C {ipin.sym} -300 280 0 1 {name=p12 lab=free}
C {opin.sym} -300 80 0 0 {name=p7 lab=sel}
C {opin.sym} -300 120 0 0 {name=p8 lab=selb}
C {opin.sym} -300 160 0 0 {name=p9 lab=fb}
C {iopin.sym} -300 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p11 lab=vss}
T {hold inverter, five gate loads} 0 -160 0 0 0.2 0.2 {}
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
T {half: toggle on t3, lvt
half falling opens sel, hence the 6-fin pull-down
the hold pull-up sits at vdd so that release puts no charge on half} 0 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 320 0 0 {name=Nt1a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 320 0 0 {name=Nt1b model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 290 0 1 {name=l13 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 140 320 0 0 {name=l14 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 350 0 1 {name=l15 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 180 320 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 320 0 0 {name=Nt1c model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 340 290 0 1 {name=l17 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 300 320 0 0 {name=l18 sig_type=std_logic lab=half}
C {lab_pin.sym} 340 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 320 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 320 0 0 {name=Nt2a model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 290 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l22 sig_type=std_logic lab=t3}
C {lab_pin.sym} 500 350 0 1 {name=l23 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 500 320 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 320 0 0 {name=Nt2b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 660 290 0 1 {name=l25 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 620 320 0 0 {name=l26 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 660 350 0 1 {name=l27 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 660 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 320 0 0 {name=Nt2c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 290 0 1 {name=l29 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 780 320 0 0 {name=l30 sig_type=std_logic lab=t3}
C {lab_pin.sym} 820 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 320 0 0 {name=Nt3a model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 980 290 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 320 0 0 {name=l34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 350 0 1 {name=l35 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 980 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1120 320 0 0 {name=Nt3b model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1140 290 0 1 {name=l37 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 1100 320 0 0 {name=l38 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1140 350 0 1 {name=l39 sig_type=std_logic lab=half}
C {lab_pin.sym} 1140 320 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1280 320 0 0 {name=Nt3c model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1300 290 0 1 {name=l41 sig_type=std_logic lab=half}
C {lab_pin.sym} 1260 320 0 0 {name=l42 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1300 350 0 1 {name=l43 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 1300 320 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 320 0 0 {name=Nt3d model=nmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1460 290 0 1 {name=l45 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 1420 320 0 0 {name=l46 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1460 350 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 320 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1600 320 0 0 {name=Nt4 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 290 0 1 {name=l49 sig_type=std_logic lab=half}
C {lab_pin.sym} 1580 320 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l52 sig_type=std_logic lab=vss}
T {static, minimum size} 0 480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 640 0 0 {name=Nmp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 610 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l54 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 20 670 0 1 {name=l55 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 20 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 160 640 0 0 {name=Nmn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 610 0 1 {name=l57 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 140 640 0 0 {name=l58 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 180 670 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 640 0 1 {name=l60 sig_type=std_logic lab=vss}
T {count chain, minimum size: each stage has two periods to settle
stages take their input on half rising; masters open while half is low and half_a high
c0 master !((c2 + mult0 + mult1) c3 (c4 + !mult1)) makes 7, 8 or 9 steps} 0 800 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 960 0 0 {name=N0pa model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l62 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 990 0 1 {name=l63 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 20 960 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 960 0 0 {name=N0pb model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 930 0 1 {name=l65 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 140 960 0 0 {name=l66 sig_type=std_logic lab=mult0}
C {lab_pin.sym} 180 990 0 1 {name=l67 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 180 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 960 0 0 {name=N0pc model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 930 0 1 {name=l69 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 300 960 0 0 {name=l70 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 340 990 0 1 {name=l71 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 340 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 960 0 0 {name=N0pd model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 960 0 0 {name=l74 sig_type=std_logic lab=c3}
C {lab_pin.sym} 500 990 0 1 {name=l75 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 500 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 640 960 0 0 {name=N0pe model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 930 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l78 sig_type=std_logic lab=c4}
C {lab_pin.sym} 660 990 0 1 {name=l79 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 660 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 960 0 0 {name=N0pf model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 930 0 1 {name=l81 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 780 960 0 0 {name=l82 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 820 990 0 1 {name=l83 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 820 960 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 960 960 0 0 {name=N0pk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 930 0 1 {name=l85 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 940 960 0 0 {name=l86 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 990 0 1 {name=l87 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 980 960 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1120 960 0 0 {name=N0nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 930 0 1 {name=l89 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 1100 960 0 0 {name=l90 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 1140 990 0 1 {name=l91 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1140 960 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1280 960 0 0 {name=N0na model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 930 0 1 {name=l93 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1260 960 0 0 {name=l94 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 990 0 1 {name=l95 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1300 960 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 960 0 0 {name=N0nb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1460 930 0 1 {name=l97 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1420 960 0 0 {name=l98 sig_type=std_logic lab=mult0}
C {lab_pin.sym} 1460 990 0 1 {name=l99 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1460 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1600 960 0 0 {name=N0nc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 930 0 1 {name=l101 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 1580 960 0 0 {name=l102 sig_type=std_logic lab=mult1}
C {lab_pin.sym} 1620 990 0 1 {name=l103 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1620 960 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1760 960 0 0 {name=N0nd model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1780 930 0 1 {name=l105 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 1740 960 0 0 {name=l106 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 990 0 1 {name=l107 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 1780 960 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1920 960 0 0 {name=N0ne model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 930 0 1 {name=l109 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 1900 960 0 0 {name=l110 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1940 990 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 960 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2080 960 0 0 {name=N0nf model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2100 930 0 1 {name=l113 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 2060 960 0 0 {name=l114 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 2100 990 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 960 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2240 960 0 0 {name=N0sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2260 930 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 960 0 0 {name=l118 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 2260 990 0 1 {name=l119 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 2260 960 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2400 960 0 0 {name=N0sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2420 930 0 1 {name=l121 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 2380 960 0 0 {name=l122 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 2420 990 0 1 {name=l123 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2420 960 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2560 960 0 0 {name=N0sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2580 930 0 1 {name=l125 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2540 960 0 0 {name=l126 sig_type=std_logic lab=half}
C {lab_pin.sym} 2580 990 0 1 {name=l127 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 2580 960 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2720 960 0 0 {name=N0sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2740 930 0 1 {name=l129 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 2700 960 0 0 {name=l130 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 2740 990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 960 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1280 0 0 {name=N1mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1250 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l134 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 1310 0 1 {name=l135 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 20 1280 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1280 0 0 {name=N1mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1250 0 1 {name=l137 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 140 1280 0 0 {name=l138 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1310 0 1 {name=l139 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 180 1280 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1280 0 0 {name=N1nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1250 0 1 {name=l141 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 300 1280 0 0 {name=l142 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 1310 0 1 {name=l143 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 340 1280 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 1280 0 0 {name=N1mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1250 0 1 {name=l145 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 460 1280 0 0 {name=l146 sig_type=std_logic lab=c0}
C {lab_pin.sym} 500 1310 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1280 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 1280 0 0 {name=N1sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1250 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l150 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 660 1310 0 1 {name=l151 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 660 1280 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 1280 0 0 {name=N1sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1250 0 1 {name=l153 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 780 1280 0 0 {name=l154 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 1310 0 1 {name=l155 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 1280 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 1280 0 0 {name=N1sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1250 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} 940 1280 0 0 {name=l158 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 1310 0 1 {name=l159 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 980 1280 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 1280 0 0 {name=N1sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1250 0 1 {name=l161 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 1100 1280 0 0 {name=l162 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 1140 1310 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1280 0 1 {name=l164 sig_type=std_logic lab=vss}
T {c2 is a tspc flop, the one inversion that puts c2, c3 and c4 in phase with the count} 0 1440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=N2a model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l166 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1630 0 1 {name=l167 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 20 1600 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1600 0 0 {name=N2b model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1570 0 1 {name=l169 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 140 1600 0 0 {name=l170 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1630 0 1 {name=l171 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 180 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1600 0 0 {name=N2c model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1570 0 1 {name=l173 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 300 1600 0 0 {name=l174 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 1630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1600 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 1600 0 0 {name=N2d model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1570 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1600 0 0 {name=l178 sig_type=std_logic lab=half}
C {lab_pin.sym} 500 1630 0 1 {name=l179 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 500 1600 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 1600 0 0 {name=N2e model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1570 0 1 {name=l181 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 620 1600 0 0 {name=l182 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 660 1630 0 1 {name=l183 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 660 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 1600 0 0 {name=N2f model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1570 0 1 {name=l185 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 780 1600 0 0 {name=l186 sig_type=std_logic lab=half}
C {lab_pin.sym} 820 1630 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l188 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 1600 0 0 {name=N2g model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1570 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1600 0 0 {name=l190 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 980 1630 0 1 {name=l191 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 1600 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1120 1600 0 0 {name=N2h model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1570 0 1 {name=l193 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1100 1600 0 0 {name=l194 sig_type=std_logic lab=half}
C {lab_pin.sym} 1140 1630 0 1 {name=l195 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 1140 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1280 1600 0 0 {name=N2i model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 1570 0 1 {name=l197 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 1260 1600 0 0 {name=l198 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 1300 1630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1920 0 0 {name=N3mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 1890 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l202 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1950 0 1 {name=l203 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 20 1920 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1920 0 0 {name=N3mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 1890 0 1 {name=l205 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 140 1920 0 0 {name=l206 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 1950 0 1 {name=l207 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 180 1920 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 1920 0 0 {name=N3nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 1890 0 1 {name=l209 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 300 1920 0 0 {name=l210 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 1950 0 1 {name=l211 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 340 1920 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 1920 0 0 {name=N3mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 1890 0 1 {name=l213 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 460 1920 0 0 {name=l214 sig_type=std_logic lab=c2}
C {lab_pin.sym} 500 1950 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1920 0 1 {name=l216 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 1920 0 0 {name=N3sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 1890 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1920 0 0 {name=l218 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 660 1950 0 1 {name=l219 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 660 1920 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 1920 0 0 {name=N3sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 1890 0 1 {name=l221 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 780 1920 0 0 {name=l222 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 1950 0 1 {name=l223 sig_type=std_logic lab=c3}
C {lab_pin.sym} 820 1920 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 1920 0 0 {name=N3sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 1890 0 1 {name=l225 sig_type=std_logic lab=c3}
C {lab_pin.sym} 940 1920 0 0 {name=l226 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 1950 0 1 {name=l227 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 980 1920 0 1 {name=l228 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 1920 0 0 {name=N3sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 1890 0 1 {name=l229 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 1100 1920 0 0 {name=l230 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 1140 1950 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1920 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 2240 0 0 {name=N4mp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 2210 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l234 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 2270 0 1 {name=l235 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 20 2240 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2240 0 0 {name=N4mk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 2210 0 1 {name=l237 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 140 2240 0 0 {name=l238 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 2270 0 1 {name=l239 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 180 2240 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 2240 0 0 {name=N4nk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 2210 0 1 {name=l241 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 300 2240 0 0 {name=l242 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 340 2270 0 1 {name=l243 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 340 2240 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 2240 0 0 {name=N4mn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 2210 0 1 {name=l245 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 460 2240 0 0 {name=l246 sig_type=std_logic lab=c3}
C {lab_pin.sym} 500 2270 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2240 0 1 {name=l248 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 2240 0 0 {name=N4sp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 2210 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2240 0 0 {name=l250 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 660 2270 0 1 {name=l251 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 660 2240 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 2240 0 0 {name=N4sk model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2210 0 1 {name=l253 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 780 2240 0 0 {name=l254 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 820 2270 0 1 {name=l255 sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 2240 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 2240 0 0 {name=N4sn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 2210 0 1 {name=l257 sig_type=std_logic lab=c4}
C {lab_pin.sym} 940 2240 0 0 {name=l258 sig_type=std_logic lab=half}
C {lab_pin.sym} 980 2270 0 1 {name=l259 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 980 2240 0 1 {name=l260 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1120 2240 0 0 {name=N4sm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 2210 0 1 {name=l261 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 1100 2240 0 0 {name=l262 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 1140 2270 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2240 0 1 {name=l264 sig_type=std_logic lab=vss}
T {count zero in hold: c0 to c3 low, c4 high
the slaves are shut while held, so one minimum device a node holds them} 0 2400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2560 0 0 {name=Nf0 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 2530 0 1 {name=l265 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 2560 0 0 {name=l266 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 2590 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l268 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 160 2560 0 0 {name=Nf1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 2530 0 1 {name=l269 sig_type=std_logic lab=c1}
C {lab_pin.sym} 140 2560 0 0 {name=l270 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 2590 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 2560 0 1 {name=l272 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 320 2560 0 0 {name=Nf2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 2530 0 1 {name=l273 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 2560 0 0 {name=l274 sig_type=std_logic lab=hold}
C {lab_pin.sym} 340 2590 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2560 0 1 {name=l276 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 2560 0 0 {name=Nf3 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 2530 0 1 {name=l277 sig_type=std_logic lab=c3}
C {lab_pin.sym} 460 2560 0 0 {name=l278 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 2590 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2560 0 1 {name=l280 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 2560 0 0 {name=Nf4 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 2530 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2560 0 0 {name=l282 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 660 2590 0 1 {name=l283 sig_type=std_logic lab=c4}
C {lab_pin.sym} 660 2560 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {z: last period of the count
12 fins in series, half nearest z: z rising opens sel} 0 2720 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2880 0 0 {name=Nzpa model=pmos_lvt l=21n nfin=12}
C {lab_pin.sym} 20 2850 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l286 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 2910 0 1 {name=l287 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 20 2880 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2880 0 0 {name=Nzpb model=pmos_lvt l=21n nfin=12}
C {lab_pin.sym} 180 2850 0 1 {name=l289 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 140 2880 0 0 {name=l290 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 2910 0 1 {name=l291 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 180 2880 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 2880 0 0 {name=Nzpc model=pmos_lvt l=21n nfin=12}
C {lab_pin.sym} 340 2850 0 1 {name=l293 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 300 2880 0 0 {name=l294 sig_type=std_logic lab=half}
C {lab_pin.sym} 340 2910 0 1 {name=l295 sig_type=std_logic lab=z}
C {lab_pin.sym} 340 2880 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 2880 0 0 {name=Nzna model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 500 2850 0 1 {name=l297 sig_type=std_logic lab=z}
C {lab_pin.sym} 460 2880 0 0 {name=l298 sig_type=std_logic lab=half}
C {lab_pin.sym} 500 2910 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 2880 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 640 2880 0 0 {name=Nznb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 2850 0 1 {name=l301 sig_type=std_logic lab=z}
C {lab_pin.sym} 620 2880 0 0 {name=l302 sig_type=std_logic lab=c1}
C {lab_pin.sym} 660 2910 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2880 0 1 {name=l304 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 2880 0 0 {name=Nznc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 2850 0 1 {name=l305 sig_type=std_logic lab=z}
C {lab_pin.sym} 780 2880 0 0 {name=l306 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 2910 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2880 0 1 {name=l308 sig_type=std_logic lab=vss}
T {fben = z and !c4, two gates behind z so that it opens well after line falls
c4 is high only in the hold state, which keeps fb off until the count comes round} 0 3040 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3200 0 0 {name=Nzbp model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 3170 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l310 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 3230 0 1 {name=l311 sig_type=std_logic lab=zb}
C {lab_pin.sym} 20 3200 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 160 3200 0 0 {name=Nzbn model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 180 3170 0 1 {name=l313 sig_type=std_logic lab=zb}
C {lab_pin.sym} 140 3200 0 0 {name=l314 sig_type=std_logic lab=z}
C {lab_pin.sym} 180 3230 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 3200 0 1 {name=l316 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 320 3200 0 0 {name=Nepa model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 340 3170 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 3200 0 0 {name=l318 sig_type=std_logic lab=zb}
C {lab_pin.sym} 340 3230 0 1 {name=l319 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 340 3200 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 3200 0 0 {name=Nepb model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 500 3170 0 1 {name=l321 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 460 3200 0 0 {name=l322 sig_type=std_logic lab=c4}
C {lab_pin.sym} 500 3230 0 1 {name=l323 sig_type=std_logic lab=fben}
C {lab_pin.sym} 500 3200 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 640 3200 0 0 {name=Nena model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 660 3170 0 1 {name=l325 sig_type=std_logic lab=fben}
C {lab_pin.sym} 620 3200 0 0 {name=l326 sig_type=std_logic lab=zb}
C {lab_pin.sym} 660 3230 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3200 0 1 {name=l328 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 3200 0 0 {name=Nenb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 3170 0 1 {name=l329 sig_type=std_logic lab=fben}
C {lab_pin.sym} 780 3200 0 0 {name=l330 sig_type=std_logic lab=c4}
C {lab_pin.sym} 820 3230 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l332 sig_type=std_logic lab=vss}
T {arm: set while z is low, cleared once t1 and line are both high
line high means the replaced edge has passed and t1 high that the injected one has,
so sel closes just after the later of the two wherever ref lands
10 fins: the mux's line path keeps charge from the window until sel closes
the inj_en pull-up outdrives the stack, so arm stays high in hold while ref runs} 0 3360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3520 0 0 {name=Nxa model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 3490 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3520 0 0 {name=l334 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 3550 0 1 {name=l335 sig_type=std_logic lab=arm}
C {lab_pin.sym} 20 3520 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 3520 0 0 {name=Nxb model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 180 3490 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3520 0 0 {name=l338 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 180 3550 0 1 {name=l339 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 3520 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 3520 0 0 {name=Nxc model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 340 3490 0 1 {name=l341 sig_type=std_logic lab=arm}
C {lab_pin.sym} 300 3520 0 0 {name=l342 sig_type=std_logic lab=t1}
C {lab_pin.sym} 340 3550 0 1 {name=l343 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 340 3520 0 1 {name=l344 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 3520 0 0 {name=Nxd model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 500 3490 0 1 {name=l345 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 460 3520 0 0 {name=l346 sig_type=std_logic lab=line}
C {lab_pin.sym} 500 3550 0 1 {name=l347 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 500 3520 0 1 {name=l348 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 640 3520 0 0 {name=Nxe model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 660 3490 0 1 {name=l349 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 620 3520 0 0 {name=l350 sig_type=std_logic lab=z}
C {lab_pin.sym} 660 3550 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3520 0 1 {name=l352 sig_type=std_logic lab=vss}
T {selb = !(z arm !free) and sel, sized for the mux's 16-fin and 12-fin select gates
free holds selb high with the count held, so the ring runs on line for the band search
the free foot is wide so that the opening edge of sel hardly moves} 0 3680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3840 0 0 {name=Nspa model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 3810 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3840 0 0 {name=l354 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 3870 0 1 {name=l355 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 3840 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 3840 0 0 {name=Nspb model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 180 3810 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3840 0 0 {name=l358 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 3870 0 1 {name=l359 sig_type=std_logic lab=selb}
C {lab_pin.sym} 180 3840 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 3840 0 0 {name=Nsna model=nmos_lvt l=21n nfin=18}
C {lab_pin.sym} 340 3810 0 1 {name=l361 sig_type=std_logic lab=selb}
C {lab_pin.sym} 300 3840 0 0 {name=l362 sig_type=std_logic lab=z}
C {lab_pin.sym} 340 3870 0 1 {name=l363 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 340 3840 0 1 {name=l364 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 3840 0 0 {name=Nsnb model=nmos_lvt l=21n nfin=14}
C {lab_pin.sym} 500 3810 0 1 {name=l365 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 460 3840 0 0 {name=l366 sig_type=std_logic lab=arm}
C {lab_pin.sym} 500 3870 0 1 {name=l367 sig_type=std_logic lab=selb_n2}
C {lab_pin.sym} 500 3840 0 1 {name=l368 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 3840 0 0 {name=Nsip model=pmos_lvt l=21n nfin=10}
C {lab_pin.sym} 660 3810 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3840 0 0 {name=l370 sig_type=std_logic lab=selb}
C {lab_pin.sym} 660 3870 0 1 {name=l371 sig_type=std_logic lab=sel}
C {lab_pin.sym} 660 3840 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 3840 0 0 {name=Nsin model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 820 3810 0 1 {name=l373 sig_type=std_logic lab=sel}
C {lab_pin.sym} 780 3840 0 0 {name=l374 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 3870 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 3840 0 1 {name=l376 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 960 3840 0 0 {name=Nsnf model=nmos_lvt l=21n nfin=28}
C {lab_pin.sym} 980 3810 0 1 {name=l513 sig_type=std_logic lab=selb_n2}
C {lab_pin.sym} 940 3840 0 0 {name=l514 sig_type=std_logic lab=freeb}
C {lab_pin.sym} 980 3870 0 1 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 3840 0 1 {name=l516 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1120 3840 0 0 {name=Nspf model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1140 3810 0 1 {name=l517 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3840 0 0 {name=l518 sig_type=std_logic lab=freeb}
C {lab_pin.sym} 1140 3870 0 1 {name=l519 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1140 3840 0 1 {name=l520 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1280 3840 0 0 {name=Nfrp model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 3810 0 1 {name=l521 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 3840 0 0 {name=l522 sig_type=std_logic lab=free}
C {lab_pin.sym} 1300 3870 0 1 {name=l523 sig_type=std_logic lab=freeb}
C {lab_pin.sym} 1300 3840 0 1 {name=l524 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1440 3840 0 0 {name=Nfrn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1460 3810 0 1 {name=l525 sig_type=std_logic lab=freeb}
C {lab_pin.sym} 1420 3840 0 0 {name=l526 sig_type=std_logic lab=free}
C {lab_pin.sym} 1460 3870 0 1 {name=l527 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 3840 0 1 {name=l528 sig_type=std_logic lab=vss}
T {fb gate pair, repeated exactly in refin} 0 4000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 4160 0 0 {name=Nfpa model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 20 4130 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4160 0 0 {name=l378 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 4190 0 1 {name=l379 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 20 4160 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 4160 0 0 {name=Nfpb model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 180 4130 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 4160 0 0 {name=l382 sig_type=std_logic lab=fben}
C {lab_pin.sym} 180 4190 0 1 {name=l383 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 180 4160 0 1 {name=l384 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 320 4160 0 0 {name=Nfna model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 340 4130 0 1 {name=l385 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 300 4160 0 0 {name=l386 sig_type=std_logic lab=line}
C {lab_pin.sym} 340 4190 0 1 {name=l387 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 340 4160 0 1 {name=l388 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 4160 0 0 {name=Nfnb model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 500 4130 0 1 {name=l389 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 460 4160 0 0 {name=l390 sig_type=std_logic lab=fben}
C {lab_pin.sym} 500 4190 0 1 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 4160 0 1 {name=l392 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 640 4160 0 0 {name=Nfip model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 660 4130 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 4160 0 0 {name=l394 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 660 4190 0 1 {name=l395 sig_type=std_logic lab=fb}
C {lab_pin.sym} 660 4160 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 4160 0 0 {name=Nfin model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 820 4130 0 1 {name=l397 sig_type=std_logic lab=fb}
C {lab_pin.sym} 780 4160 0 0 {name=l398 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 820 4190 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 4160 0 1 {name=l400 sig_type=std_logic lab=vss}
T {wire load} 0 4320 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 4480 0 0 {name=CW1}
C {lab_pin.sym} 0 4470 0 0 {name=l401 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 4490 0 0 {name=l402 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 4480 0 0 {name=CW2}
C {lab_pin.sym} 100 4470 0 0 {name=l403 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 100 4490 0 0 {name=l404 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 4480 0 0 {name=CW3}
C {lab_pin.sym} 200 4470 0 0 {name=l405 sig_type=std_logic lab=half}
C {lab_pin.sym} 200 4490 0 0 {name=l406 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 4480 0 0 {name=CW4}
C {lab_pin.sym} 300 4470 0 0 {name=l407 sig_type=std_logic lab=half_a}
C {lab_pin.sym} 300 4490 0 0 {name=l408 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 4480 0 0 {name=CW5}
C {lab_pin.sym} 400 4470 0 0 {name=l409 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 400 4490 0 0 {name=l410 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 4480 0 0 {name=CW6}
C {lab_pin.sym} 500 4470 0 0 {name=l411 sig_type=std_logic lab=half_n2}
C {lab_pin.sym} 500 4490 0 0 {name=l412 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 4480 0 0 {name=CW7}
C {lab_pin.sym} 600 4470 0 0 {name=l413 sig_type=std_logic lab=half_q}
C {lab_pin.sym} 600 4490 0 0 {name=l414 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 4480 0 0 {name=CW8}
C {lab_pin.sym} 700 4470 0 0 {name=l415 sig_type=std_logic lab=half_n3}
C {lab_pin.sym} 700 4490 0 0 {name=l416 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 4480 0 0 {name=CW9}
C {lab_pin.sym} 800 4470 0 0 {name=l417 sig_type=std_logic lab=mult1b}
C {lab_pin.sym} 800 4490 0 0 {name=l418 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 4480 0 0 {name=CW10}
C {lab_pin.sym} 900 4470 0 0 {name=l419 sig_type=std_logic lab=c0_pa}
C {lab_pin.sym} 900 4490 0 0 {name=l420 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 4480 0 0 {name=CW11}
C {lab_pin.sym} 1000 4470 0 0 {name=l421 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1000 4490 0 0 {name=l422 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 4480 0 0 {name=CW12}
C {lab_pin.sym} 1100 4470 0 0 {name=l423 sig_type=std_logic lab=c0_pb}
C {lab_pin.sym} 1100 4490 0 0 {name=l424 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 4560 0 0 {name=CW13}
C {lab_pin.sym} 0 4550 0 0 {name=l425 sig_type=std_logic lab=c0_pu}
C {lab_pin.sym} 0 4570 0 0 {name=l426 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 4560 0 0 {name=CW14}
C {lab_pin.sym} 100 4550 0 0 {name=l427 sig_type=std_logic lab=c3}
C {lab_pin.sym} 100 4570 0 0 {name=l428 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 4560 0 0 {name=CW15}
C {lab_pin.sym} 200 4550 0 0 {name=l429 sig_type=std_logic lab=c0_pc}
C {lab_pin.sym} 200 4570 0 0 {name=l430 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 4560 0 0 {name=CW16}
C {lab_pin.sym} 300 4550 0 0 {name=l431 sig_type=std_logic lab=c4}
C {lab_pin.sym} 300 4570 0 0 {name=l432 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 4560 0 0 {name=CW17}
C {lab_pin.sym} 400 4550 0 0 {name=l433 sig_type=std_logic lab=c0_m}
C {lab_pin.sym} 400 4570 0 0 {name=l434 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 4560 0 0 {name=CW18}
C {lab_pin.sym} 500 4550 0 0 {name=l435 sig_type=std_logic lab=c0_nk}
C {lab_pin.sym} 500 4570 0 0 {name=l436 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 4560 0 0 {name=CW19}
C {lab_pin.sym} 600 4550 0 0 {name=l437 sig_type=std_logic lab=c0_na}
C {lab_pin.sym} 600 4570 0 0 {name=l438 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 4560 0 0 {name=CW20}
C {lab_pin.sym} 700 4550 0 0 {name=l439 sig_type=std_logic lab=c0_nb}
C {lab_pin.sym} 700 4570 0 0 {name=l440 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 4560 0 0 {name=CW21}
C {lab_pin.sym} 800 4550 0 0 {name=l441 sig_type=std_logic lab=c0_sp}
C {lab_pin.sym} 800 4570 0 0 {name=l442 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 4560 0 0 {name=CW22}
C {lab_pin.sym} 900 4550 0 0 {name=l443 sig_type=std_logic lab=c0}
C {lab_pin.sym} 900 4570 0 0 {name=l444 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 4560 0 0 {name=CW23}
C {lab_pin.sym} 1000 4550 0 0 {name=l445 sig_type=std_logic lab=c0_sn}
C {lab_pin.sym} 1000 4570 0 0 {name=l446 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 4560 0 0 {name=CW24}
C {lab_pin.sym} 1100 4550 0 0 {name=l447 sig_type=std_logic lab=c1_mp}
C {lab_pin.sym} 1100 4570 0 0 {name=l448 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 4640 0 0 {name=CW25}
C {lab_pin.sym} 0 4630 0 0 {name=l449 sig_type=std_logic lab=c1_m}
C {lab_pin.sym} 0 4650 0 0 {name=l450 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 4640 0 0 {name=CW26}
C {lab_pin.sym} 100 4630 0 0 {name=l451 sig_type=std_logic lab=c1_mn}
C {lab_pin.sym} 100 4650 0 0 {name=l452 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 4640 0 0 {name=CW27}
C {lab_pin.sym} 200 4630 0 0 {name=l453 sig_type=std_logic lab=c1_sp}
C {lab_pin.sym} 200 4650 0 0 {name=l454 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 4640 0 0 {name=CW28}
C {lab_pin.sym} 300 4630 0 0 {name=l455 sig_type=std_logic lab=c1}
C {lab_pin.sym} 300 4650 0 0 {name=l456 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 4640 0 0 {name=CW29}
C {lab_pin.sym} 400 4630 0 0 {name=l457 sig_type=std_logic lab=c1_sn}
C {lab_pin.sym} 400 4650 0 0 {name=l458 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 4640 0 0 {name=CW30}
C {lab_pin.sym} 500 4630 0 0 {name=l459 sig_type=std_logic lab=c2_p1}
C {lab_pin.sym} 500 4650 0 0 {name=l460 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 4640 0 0 {name=CW31}
C {lab_pin.sym} 600 4630 0 0 {name=l461 sig_type=std_logic lab=c2_a}
C {lab_pin.sym} 600 4650 0 0 {name=l462 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 4640 0 0 {name=CW32}
C {lab_pin.sym} 700 4630 0 0 {name=l463 sig_type=std_logic lab=c2_b}
C {lab_pin.sym} 700 4650 0 0 {name=l464 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 4640 0 0 {name=CW33}
C {lab_pin.sym} 800 4630 0 0 {name=l465 sig_type=std_logic lab=c2_n2}
C {lab_pin.sym} 800 4650 0 0 {name=l466 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 4640 0 0 {name=CW34}
C {lab_pin.sym} 900 4630 0 0 {name=l467 sig_type=std_logic lab=c2_n3}
C {lab_pin.sym} 900 4650 0 0 {name=l468 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 4640 0 0 {name=CW35}
C {lab_pin.sym} 1000 4630 0 0 {name=l469 sig_type=std_logic lab=c3_mp}
C {lab_pin.sym} 1000 4650 0 0 {name=l470 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 4640 0 0 {name=CW36}
C {lab_pin.sym} 1100 4630 0 0 {name=l471 sig_type=std_logic lab=c3_m}
C {lab_pin.sym} 1100 4650 0 0 {name=l472 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 4720 0 0 {name=CW37}
C {lab_pin.sym} 0 4710 0 0 {name=l473 sig_type=std_logic lab=c3_mn}
C {lab_pin.sym} 0 4730 0 0 {name=l474 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 4720 0 0 {name=CW38}
C {lab_pin.sym} 100 4710 0 0 {name=l475 sig_type=std_logic lab=c3_sp}
C {lab_pin.sym} 100 4730 0 0 {name=l476 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 4720 0 0 {name=CW39}
C {lab_pin.sym} 200 4710 0 0 {name=l477 sig_type=std_logic lab=c3_sn}
C {lab_pin.sym} 200 4730 0 0 {name=l478 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 4720 0 0 {name=CW40}
C {lab_pin.sym} 300 4710 0 0 {name=l479 sig_type=std_logic lab=c4_mp}
C {lab_pin.sym} 300 4730 0 0 {name=l480 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 4720 0 0 {name=CW41}
C {lab_pin.sym} 400 4710 0 0 {name=l481 sig_type=std_logic lab=c4_m}
C {lab_pin.sym} 400 4730 0 0 {name=l482 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 4720 0 0 {name=CW42}
C {lab_pin.sym} 500 4710 0 0 {name=l483 sig_type=std_logic lab=c4_mn}
C {lab_pin.sym} 500 4730 0 0 {name=l484 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 4720 0 0 {name=CW43}
C {lab_pin.sym} 600 4710 0 0 {name=l485 sig_type=std_logic lab=c4_sp}
C {lab_pin.sym} 600 4730 0 0 {name=l486 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 4720 0 0 {name=CW44}
C {lab_pin.sym} 700 4710 0 0 {name=l487 sig_type=std_logic lab=c4_sn}
C {lab_pin.sym} 700 4730 0 0 {name=l488 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 4720 0 0 {name=CW45}
C {lab_pin.sym} 800 4710 0 0 {name=l489 sig_type=std_logic lab=z_p1}
C {lab_pin.sym} 800 4730 0 0 {name=l490 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 4720 0 0 {name=CW46}
C {lab_pin.sym} 900 4710 0 0 {name=l491 sig_type=std_logic lab=z_p2}
C {lab_pin.sym} 900 4730 0 0 {name=l492 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1000 4720 0 0 {name=CW47}
C {lab_pin.sym} 1000 4710 0 0 {name=l493 sig_type=std_logic lab=z}
C {lab_pin.sym} 1000 4730 0 0 {name=l494 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1100 4720 0 0 {name=CW48}
C {lab_pin.sym} 1100 4710 0 0 {name=l495 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1100 4730 0 0 {name=l496 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 0 4800 0 0 {name=CW49}
C {lab_pin.sym} 0 4790 0 0 {name=l497 sig_type=std_logic lab=fben_p}
C {lab_pin.sym} 0 4810 0 0 {name=l498 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 4800 0 0 {name=CW50}
C {lab_pin.sym} 100 4790 0 0 {name=l499 sig_type=std_logic lab=fben}
C {lab_pin.sym} 100 4810 0 0 {name=l500 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 200 4800 0 0 {name=CW51}
C {lab_pin.sym} 200 4790 0 0 {name=l501 sig_type=std_logic lab=arm}
C {lab_pin.sym} 200 4810 0 0 {name=l502 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 300 4800 0 0 {name=CW52}
C {lab_pin.sym} 300 4790 0 0 {name=l503 sig_type=std_logic lab=arm_n1}
C {lab_pin.sym} 300 4810 0 0 {name=l504 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 4800 0 0 {name=CW53}
C {lab_pin.sym} 400 4790 0 0 {name=l505 sig_type=std_logic lab=arm_n2}
C {lab_pin.sym} 400 4810 0 0 {name=l506 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 500 4800 0 0 {name=CW54}
C {lab_pin.sym} 500 4790 0 0 {name=l507 sig_type=std_logic lab=selb_n}
C {lab_pin.sym} 500 4810 0 0 {name=l508 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 600 4800 0 0 {name=CW55}
C {lab_pin.sym} 600 4790 0 0 {name=l509 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 600 4810 0 0 {name=l510 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 700 4800 0 0 {name=CW56}
C {lab_pin.sym} 700 4790 0 0 {name=l511 sig_type=std_logic lab=fb_n}
C {lab_pin.sym} 700 4810 0 0 {name=l512 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 800 4800 0 0 {name=CW57}
C {lab_pin.sym} 800 4790 0 0 {name=l529 sig_type=std_logic lab=freeb}
C {lab_pin.sym} 800 4810 0 0 {name=l530 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 900 4800 0 0 {name=CW58}
C {lab_pin.sym} 900 4790 0 0 {name=l531 sig_type=std_logic lab=selb_n2}
C {lab_pin.sym} 900 4810 0 0 {name=l532 sig_type=std_logic lab=vss}
