v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=up}
C {ipin.sym} -300 80 0 0 {name=p2 lab=dn}
C {opin.sym} -300 120 0 0 {name=p3 lab=early}
C {opin.sym} -300 160 0 0 {name=p4 lab=late}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
T {inputs, 6 fins on each pfd output} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NPup model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=NNup model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=up_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=NPdn model=pmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 300 0 0 {name=NNdn model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {early data, up_b through a 42n lvt inverter sets the window} 300 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 340 0 0 0 {name=NPdly_early model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 360 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l18 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 360 30 0 1 {name=l19 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 360 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 340 100 0 0 {name=NNdly_early model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 360 70 0 1 {name=l21 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 320 100 0 0 {name=l22 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 360 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {early sampled as dn_b falls, 4-fin slvt stack charges y within the pulse} 640 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 0 0 0 {name=NPin_early model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l26 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 700 30 0 1 {name=l27 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 700 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 680 100 0 0 {name=NNin_clk_early model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 700 70 0 1 {name=l29 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 660 100 0 0 {name=l30 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 700 130 0 1 {name=l31 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 700 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 680 200 0 0 {name=NNin_d_early model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 700 170 0 1 {name=l33 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 660 200 0 0 {name=l34 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 700 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 680 300 0 0 {name=NNpre_early model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 270 0 1 {name=l37 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 660 300 0 0 {name=l38 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 700 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 680 400 0 0 {name=NPpre_clk_early model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 700 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l42 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 700 430 0 1 {name=l43 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 700 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 680 500 0 0 {name=NPpre_x_early model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 700 470 0 1 {name=l45 sig_type=std_logic lab=ysw_early}
C {lab_pin.sym} 660 500 0 0 {name=l46 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 700 530 0 1 {name=l47 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 700 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {early output stage settles within the dn_b pulse} 980 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1020 0 0 0 {name=NNlat_early model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1040 -30 0 1 {name=l49 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1000 0 0 0 {name=l50 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 1040 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 100 0 0 {name=NPlat_clk_early model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1040 70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l54 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1040 130 0 1 {name=l55 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 1040 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1020 200 0 0 {name=NPlat_y_early model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 1040 170 0 1 {name=l57 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 1000 200 0 0 {name=l58 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 1040 230 0 1 {name=l59 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1040 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1020 300 0 0 {name=NPflag_early model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1040 270 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l62 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1040 330 0 1 {name=l63 sig_type=std_logic lab=early}
C {lab_pin.sym} 1040 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 400 0 0 {name=NNflag_early model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1040 370 0 1 {name=l65 sig_type=std_logic lab=early}
C {lab_pin.sym} 1000 400 0 0 {name=l66 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1040 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {early keeper, 84n so the output stage overrides it} 1320 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 0 0 0 {name=NPkeep_early model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1380 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l70 sig_type=std_logic lab=early}
C {lab_pin.sym} 1380 30 0 1 {name=l71 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1380 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1360 100 0 0 {name=NNkeep_early model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 1380 70 0 1 {name=l73 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1340 100 0 0 {name=l74 sig_type=std_logic lab=early}
C {lab_pin.sym} 1380 130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {late data, dn_b through a 42n lvt inverter sets the window} 1660 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=NPdly_late model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l78 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1720 30 0 1 {name=l79 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 1720 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1700 100 0 0 {name=NNdly_late model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1720 70 0 1 {name=l81 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 1680 100 0 0 {name=l82 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1720 130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {late sampled as up_b falls, 4-fin slvt stack charges y within the pulse} 2000 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 0 0 0 {name=NPin_late model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2060 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l86 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 2060 30 0 1 {name=l87 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 2060 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2040 100 0 0 {name=NNin_clk_late model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2060 70 0 1 {name=l89 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 2020 100 0 0 {name=l90 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2060 130 0 1 {name=l91 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 2060 100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2040 200 0 0 {name=NNin_d_late model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2060 170 0 1 {name=l93 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 2020 200 0 0 {name=l94 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 2060 230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2040 300 0 0 {name=NNpre_late model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2060 270 0 1 {name=l97 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 2020 300 0 0 {name=l98 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2060 330 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 300 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2040 400 0 0 {name=NPpre_clk_late model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2060 370 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l102 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2060 430 0 1 {name=l103 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 2060 400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2040 500 0 0 {name=NPpre_x_late model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2060 470 0 1 {name=l105 sig_type=std_logic lab=ysw_late}
C {lab_pin.sym} 2020 500 0 0 {name=l106 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 2060 530 0 1 {name=l107 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 2060 500 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {late output stage settles within the up_b pulse} 2340 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2380 0 0 0 {name=NNlat_late model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2400 -30 0 1 {name=l109 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2360 0 0 0 {name=l110 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 2400 30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2380 100 0 0 {name=NPlat_clk_late model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2400 70 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 100 0 0 {name=l114 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2400 130 0 1 {name=l115 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 2400 100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2380 200 0 0 {name=NPlat_y_late model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2400 170 0 1 {name=l117 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 2360 200 0 0 {name=l118 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 2400 230 0 1 {name=l119 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2400 200 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2380 300 0 0 {name=NPflag_late model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2400 270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 300 0 0 {name=l122 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2400 330 0 1 {name=l123 sig_type=std_logic lab=late}
C {lab_pin.sym} 2400 300 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2380 400 0 0 {name=NNflag_late model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2400 370 0 1 {name=l125 sig_type=std_logic lab=late}
C {lab_pin.sym} 2360 400 0 0 {name=l126 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2400 430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {late keeper, 84n so the output stage overrides it} 2680 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 0 0 0 {name=NPkeep_late model=pmos_rvt l=84n nfin=1}
C {lab_pin.sym} 2740 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 0 0 0 {name=l130 sig_type=std_logic lab=late}
C {lab_pin.sym} 2740 30 0 1 {name=l131 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2740 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2720 100 0 0 {name=NNkeep_late model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 2740 70 0 1 {name=l133 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2700 100 0 0 {name=l134 sig_type=std_logic lab=late}
C {lab_pin.sym} 2740 130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire load on every local net} 3020 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3060 0 0 0 {name=CW1}
C {lab_pin.sym} 3060 -10 0 1 {name=l137 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 3060 10 0 1 {name=l138 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 60 0 0 {name=CW2}
C {lab_pin.sym} 3060 50 0 1 {name=l139 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 3060 70 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 120 0 0 {name=CW3}
C {lab_pin.sym} 3060 110 0 1 {name=l141 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 3060 130 0 1 {name=l142 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 180 0 0 {name=CW4}
C {lab_pin.sym} 3060 170 0 1 {name=l143 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 3060 190 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 240 0 0 {name=CW5}
C {lab_pin.sym} 3060 230 0 1 {name=l145 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 3060 250 0 1 {name=l146 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 300 0 0 {name=CW6}
C {lab_pin.sym} 3060 290 0 1 {name=l147 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 3060 310 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 360 0 0 {name=CW7}
C {lab_pin.sym} 3060 350 0 1 {name=l149 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 3060 370 0 1 {name=l150 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 420 0 0 {name=CW8}
C {lab_pin.sym} 3060 410 0 1 {name=l151 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 3060 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 480 0 0 {name=CW9}
C {lab_pin.sym} 3060 470 0 1 {name=l153 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 3060 490 0 1 {name=l154 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3060 540 0 0 {name=CW10}
C {lab_pin.sym} 3060 530 0 1 {name=l155 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 3060 550 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 0 0 0 {name=CW11}
C {lab_pin.sym} 3140 -10 0 1 {name=l157 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 3140 10 0 1 {name=l158 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 60 0 0 {name=CW12}
C {lab_pin.sym} 3140 50 0 1 {name=l159 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 3140 70 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 120 0 0 {name=CW13}
C {lab_pin.sym} 3140 110 0 1 {name=l161 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 3140 130 0 1 {name=l162 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 180 0 0 {name=CW14}
C {lab_pin.sym} 3140 170 0 1 {name=l163 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 3140 190 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 240 0 0 {name=CW15}
C {lab_pin.sym} 3140 230 0 1 {name=l165 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 3140 250 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3140 300 0 0 {name=CW16}
C {lab_pin.sym} 3140 290 0 1 {name=l167 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 3140 310 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3400 0 0 0 {name=NPw1_early model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3420 -30 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l170 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 3420 30 0 1 {name=l171 sig_type=std_logic lab=w1_early}
C {lab_pin.sym} 3420 0 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3560 0 0 0 {name=NNw1_early model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3580 -30 0 1 {name=l173 sig_type=std_logic lab=w1_early}
C {lab_pin.sym} 3540 0 0 0 {name=l174 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 3580 30 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 0 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3400 200 0 0 {name=NPw2_early model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3420 170 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 200 0 0 {name=l178 sig_type=std_logic lab=w1_early}
C {lab_pin.sym} 3420 230 0 1 {name=l179 sig_type=std_logic lab=w2_early}
C {lab_pin.sym} 3420 200 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3560 200 0 0 {name=NNw2_early model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3580 170 0 1 {name=l181 sig_type=std_logic lab=w2_early}
C {lab_pin.sym} 3540 200 0 0 {name=l182 sig_type=std_logic lab=w1_early}
C {lab_pin.sym} 3580 230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3400 400 0 0 {name=NPw3_early model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3420 370 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 400 0 0 {name=l186 sig_type=std_logic lab=w2_early}
C {lab_pin.sym} 3420 430 0 1 {name=l187 sig_type=std_logic lab=g_early}
C {lab_pin.sym} 3420 400 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3560 400 0 0 {name=NNw3_early model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3580 370 0 1 {name=l189 sig_type=std_logic lab=g_early}
C {lab_pin.sym} 3540 400 0 0 {name=l190 sig_type=std_logic lab=w2_early}
C {lab_pin.sym} 3580 430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3400 600 0 0 {name=NPpre_win_early model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 3420 570 0 1 {name=l193 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 3380 600 0 0 {name=l194 sig_type=std_logic lab=g_early}
C {lab_pin.sym} 3420 630 0 1 {name=l195 sig_type=std_logic lab=ysw_early}
C {lab_pin.sym} 3420 600 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {asap7/cwire.sym} 3720 0 0 0 {name=CW17}
C {lab_pin.sym} 3720 -10 0 1 {name=l197 sig_type=std_logic lab=w1_early}
C {lab_pin.sym} 3720 10 0 1 {name=l198 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3720 100 0 0 {name=CW18}
C {lab_pin.sym} 3720 90 0 1 {name=l199 sig_type=std_logic lab=w2_early}
C {lab_pin.sym} 3720 110 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3720 200 0 0 {name=CW19}
C {lab_pin.sym} 3720 190 0 1 {name=l201 sig_type=std_logic lab=g_early}
C {lab_pin.sym} 3720 210 0 1 {name=l202 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3720 300 0 0 {name=CW20}
C {lab_pin.sym} 3720 290 0 1 {name=l203 sig_type=std_logic lab=ysw_early}
C {lab_pin.sym} 3720 310 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 0 0 0 {name=NPw1_late model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3920 -30 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l206 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 3920 30 0 1 {name=l207 sig_type=std_logic lab=w1_late}
C {lab_pin.sym} 3920 0 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 4060 0 0 0 {name=NNw1_late model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 4080 -30 0 1 {name=l209 sig_type=std_logic lab=w1_late}
C {lab_pin.sym} 4040 0 0 0 {name=l210 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 4080 30 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 0 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 200 0 0 {name=NPw2_late model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3920 170 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 200 0 0 {name=l214 sig_type=std_logic lab=w1_late}
C {lab_pin.sym} 3920 230 0 1 {name=l215 sig_type=std_logic lab=w2_late}
C {lab_pin.sym} 3920 200 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 4060 200 0 0 {name=NNw2_late model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 4080 170 0 1 {name=l217 sig_type=std_logic lab=w2_late}
C {lab_pin.sym} 4040 200 0 0 {name=l218 sig_type=std_logic lab=w1_late}
C {lab_pin.sym} 4080 230 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 200 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 400 0 0 {name=NPw3_late model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 3920 370 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 400 0 0 {name=l222 sig_type=std_logic lab=w2_late}
C {lab_pin.sym} 3920 430 0 1 {name=l223 sig_type=std_logic lab=g_late}
C {lab_pin.sym} 3920 400 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 4060 400 0 0 {name=NNw3_late model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 4080 370 0 1 {name=l225 sig_type=std_logic lab=g_late}
C {lab_pin.sym} 4040 400 0 0 {name=l226 sig_type=std_logic lab=w2_late}
C {lab_pin.sym} 4080 430 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4080 400 0 1 {name=l228 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3900 600 0 0 {name=NPpre_win_late model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 3920 570 0 1 {name=l229 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 3880 600 0 0 {name=l230 sig_type=std_logic lab=g_late}
C {lab_pin.sym} 3920 630 0 1 {name=l231 sig_type=std_logic lab=ysw_late}
C {lab_pin.sym} 3920 600 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {asap7/cwire.sym} 4220 0 0 0 {name=CW21}
C {lab_pin.sym} 4220 -10 0 1 {name=l233 sig_type=std_logic lab=w1_late}
C {lab_pin.sym} 4220 10 0 1 {name=l234 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 4220 100 0 0 {name=CW22}
C {lab_pin.sym} 4220 90 0 1 {name=l235 sig_type=std_logic lab=w2_late}
C {lab_pin.sym} 4220 110 0 1 {name=l236 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 4220 200 0 0 {name=CW23}
C {lab_pin.sym} 4220 190 0 1 {name=l237 sig_type=std_logic lab=g_late}
C {lab_pin.sym} 4220 210 0 1 {name=l238 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 4220 300 0 0 {name=CW24}
C {lab_pin.sym} 4220 290 0 1 {name=l239 sig_type=std_logic lab=ysw_late}
C {lab_pin.sym} 4220 310 0 1 {name=l240 sig_type=std_logic lab=vss}
T {clock device next to x, so x keeps its sample through the pulse. the y pull-up conducts only for
three inverter delays after the sampling edge, so x falling at the end of a long pulse can't reach y} 3400 -120 0 0 0.2 0.2 {}
