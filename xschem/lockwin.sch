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
T {early: up delayed, long lvt sets the window} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NPdly1_early model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dly_early}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=NNdly1_early model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=dly_early}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=NPdly2_early model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=dly_early}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 300 0 0 {name=NNdly2_early model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=d_early}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=dly_early}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {early: sampled on dn rising} 200 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 0 0 0 {name=NPin_d_early model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 260 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 260 30 0 1 {name=l19 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 260 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 240 100 0 0 {name=NPin_clk_early model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 260 70 0 1 {name=l21 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 220 100 0 0 {name=l22 sig_type=std_logic lab=dn}
C {lab_pin.sym} 260 130 0 1 {name=l23 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 260 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 200 0 0 {name=NNin_d_early model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 260 170 0 1 {name=l25 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 220 200 0 0 {name=l26 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 260 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 300 0 0 {name=NPpre_early model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 260 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 260 330 0 1 {name=l31 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 260 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 400 0 0 {name=NNpre_x_early model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 260 370 0 1 {name=l33 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 220 400 0 0 {name=l34 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 260 430 0 1 {name=l35 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 260 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 240 500 0 0 {name=NNpre_clk_early model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 260 470 0 1 {name=l37 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 220 500 0 0 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 260 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {early: output stage must flip within the dn pulse} 440 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 0 0 0 {name=NPlat_early model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 500 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l42 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 500 30 0 1 {name=l43 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 500 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 100 0 0 {name=NNlat_y_early model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 70 0 1 {name=l45 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 460 100 0 0 {name=l46 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 500 130 0 1 {name=l47 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 500 100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 200 0 0 {name=NNlat_clk_early model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 170 0 1 {name=l49 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 460 200 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 300 0 0 {name=NPflag_early model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 500 270 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 300 0 0 {name=l54 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 500 330 0 1 {name=l55 sig_type=std_logic lab=early}
C {lab_pin.sym} 500 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 400 0 0 {name=NNflag_early model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 500 370 0 1 {name=l57 sig_type=std_logic lab=early}
C {lab_pin.sym} 460 400 0 0 {name=l58 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 500 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {early: weak keeper holds qb for the cycle} 680 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 0 0 0 {name=NPkeep_early model=pmos_rvt l=63n nfin=1}
C {lab_pin.sym} 740 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l62 sig_type=std_logic lab=early}
C {lab_pin.sym} 740 30 0 1 {name=l63 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 740 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 100 0 0 {name=NNkeep_early model=nmos_rvt l=63n nfin=1}
C {lab_pin.sym} 740 70 0 1 {name=l65 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 700 100 0 0 {name=l66 sig_type=std_logic lab=early}
C {lab_pin.sym} 740 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {late: dn delayed, long lvt sets the window} 920 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 0 0 0 {name=NPdly1_late model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 -30 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 30 0 1 {name=l71 sig_type=std_logic lab=dly_late}
C {lab_pin.sym} 980 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 100 0 0 {name=NNdly1_late model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 70 0 1 {name=l73 sig_type=std_logic lab=dly_late}
C {lab_pin.sym} 940 100 0 0 {name=l74 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 200 0 0 {name=NPdly2_late model=pmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 170 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l78 sig_type=std_logic lab=dly_late}
C {lab_pin.sym} 980 230 0 1 {name=l79 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 980 200 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 300 0 0 {name=NNdly2_late model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 270 0 1 {name=l81 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 940 300 0 0 {name=l82 sig_type=std_logic lab=dly_late}
C {lab_pin.sym} 980 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {late: sampled on up rising} 1160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=NPin_d_late model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l86 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 1220 30 0 1 {name=l87 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 1220 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1200 100 0 0 {name=NPin_clk_late model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 70 0 1 {name=l89 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 1180 100 0 0 {name=l90 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 130 0 1 {name=l91 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 1220 100 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=NNin_d_late model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1220 170 0 1 {name=l93 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 1180 200 0 0 {name=l94 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 1220 230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1200 300 0 0 {name=NPpre_late model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l98 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 330 0 1 {name=l99 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 1220 300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 400 0 0 {name=NNpre_x_late model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l101 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 1180 400 0 0 {name=l102 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 1220 430 0 1 {name=l103 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 1220 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1200 500 0 0 {name=NNpre_clk_late model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1220 470 0 1 {name=l105 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 1180 500 0 0 {name=l106 sig_type=std_logic lab=up}
C {lab_pin.sym} 1220 530 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l108 sig_type=std_logic lab=vss}
T {late: output stage must flip within the up pulse} 1400 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 0 0 0 {name=NPlat_late model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1460 -30 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l110 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 1460 30 0 1 {name=l111 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1460 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1440 100 0 0 {name=NNlat_y_late model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1460 70 0 1 {name=l113 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1420 100 0 0 {name=l114 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 1460 130 0 1 {name=l115 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 1460 100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 200 0 0 {name=NNlat_clk_late model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1460 170 0 1 {name=l117 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 1420 200 0 0 {name=l118 sig_type=std_logic lab=up}
C {lab_pin.sym} 1460 230 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1440 300 0 0 {name=NPflag_late model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1460 270 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l122 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1460 330 0 1 {name=l123 sig_type=std_logic lab=late}
C {lab_pin.sym} 1460 300 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1440 400 0 0 {name=NNflag_late model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1460 370 0 1 {name=l125 sig_type=std_logic lab=late}
C {lab_pin.sym} 1420 400 0 0 {name=l126 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1460 430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {late: weak keeper holds qb for the cycle} 1640 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 0 0 0 {name=NPkeep_late model=pmos_rvt l=63n nfin=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l130 sig_type=std_logic lab=late}
C {lab_pin.sym} 1700 30 0 1 {name=l131 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1700 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1680 100 0 0 {name=NNkeep_late model=nmos_rvt l=63n nfin=1}
C {lab_pin.sym} 1700 70 0 1 {name=l133 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 1660 100 0 0 {name=l134 sig_type=std_logic lab=late}
C {lab_pin.sym} 1700 130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire load on every local net} 1880 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 1920 0 0 0 {name=CW1}
C {lab_pin.sym} 1920 -10 0 1 {name=l137 sig_type=std_logic lab=dly_early}
C {lab_pin.sym} 1920 10 0 1 {name=l138 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 60 0 0 {name=CW2}
C {lab_pin.sym} 1920 50 0 1 {name=l139 sig_type=std_logic lab=d_early}
C {lab_pin.sym} 1920 70 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 120 0 0 {name=CW3}
C {lab_pin.sym} 1920 110 0 1 {name=l141 sig_type=std_logic lab=xs_early}
C {lab_pin.sym} 1920 130 0 1 {name=l142 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 180 0 0 {name=CW4}
C {lab_pin.sym} 1920 170 0 1 {name=l143 sig_type=std_logic lab=x_early}
C {lab_pin.sym} 1920 190 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 240 0 0 {name=CW5}
C {lab_pin.sym} 1920 230 0 1 {name=l145 sig_type=std_logic lab=y_early}
C {lab_pin.sym} 1920 250 0 1 {name=l146 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 300 0 0 {name=CW6}
C {lab_pin.sym} 1920 290 0 1 {name=l147 sig_type=std_logic lab=ys_early}
C {lab_pin.sym} 1920 310 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 360 0 0 {name=CW7}
C {lab_pin.sym} 1920 350 0 1 {name=l149 sig_type=std_logic lab=qb_early}
C {lab_pin.sym} 1920 370 0 1 {name=l150 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 420 0 0 {name=CW8}
C {lab_pin.sym} 1920 410 0 1 {name=l151 sig_type=std_logic lab=qs_early}
C {lab_pin.sym} 1920 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 480 0 0 {name=CW9}
C {lab_pin.sym} 1920 470 0 1 {name=l153 sig_type=std_logic lab=dly_late}
C {lab_pin.sym} 1920 490 0 1 {name=l154 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1920 540 0 0 {name=CW10}
C {lab_pin.sym} 1920 530 0 1 {name=l155 sig_type=std_logic lab=d_late}
C {lab_pin.sym} 1920 550 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 0 0 0 {name=CW11}
C {lab_pin.sym} 2000 -10 0 1 {name=l157 sig_type=std_logic lab=xs_late}
C {lab_pin.sym} 2000 10 0 1 {name=l158 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 60 0 0 {name=CW12}
C {lab_pin.sym} 2000 50 0 1 {name=l159 sig_type=std_logic lab=x_late}
C {lab_pin.sym} 2000 70 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 120 0 0 {name=CW13}
C {lab_pin.sym} 2000 110 0 1 {name=l161 sig_type=std_logic lab=y_late}
C {lab_pin.sym} 2000 130 0 1 {name=l162 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 180 0 0 {name=CW14}
C {lab_pin.sym} 2000 170 0 1 {name=l163 sig_type=std_logic lab=ys_late}
C {lab_pin.sym} 2000 190 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 240 0 0 {name=CW15}
C {lab_pin.sym} 2000 230 0 1 {name=l165 sig_type=std_logic lab=qb_late}
C {lab_pin.sym} 2000 250 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2000 300 0 0 {name=CW16}
C {lab_pin.sym} 2000 290 0 1 {name=l167 sig_type=std_logic lab=qs_late}
C {lab_pin.sym} 2000 310 0 1 {name=l168 sig_type=std_logic lab=vss}
