v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 1 {name=p1 lab=up}
C {ipin.sym} -300 40 0 1 {name=p2 lab=upb}
C {ipin.sym} -300 80 0 1 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 1 {name=p4 lab=dnb}
C {ipin.sym} -300 160 0 1 {name=p5 lab=acq_up}
C {ipin.sym} -300 200 0 1 {name=p6 lab=acq_dn}
C {ipin.sym} -300 240 0 1 {name=p7 lab=preset}
C {ipin.sym} -300 280 0 1 {name=p8 lab=icp}
C {ipin.sym} -300 320 0 1 {name=p9 lab=vpre}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vctrl}
C {opin.sym} -300 400 0 0 {name=p11 lab=vrep}
C {ipin.sym} -300 440 0 1 {name=p12 lab=vpg}
C {iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p14 lab=vss}
T {icp diode, two 1-fin units at the sink density; 8 x 2.5k keeps the mirror ratio at 8} 0 -90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nbiasa model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=icp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=icp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 160 0 0 0 {name=Nbiasb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=icp}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=icp}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=sbias}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {asap7/res.sym} 320 0 0 0 {name=Rbias value=20k}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=sbias}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=vss}
T {down sinks, 16 x 1 fin against mismatch; 2.5k drops 0.1 v at 40 ua} 0 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nsinka model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=ndn}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=icp}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=ssink}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vss}
C {asap7/nfet.sym} 160 200 0 0 {name=Nsinkb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 170 0 1 {name=l15 lab=ndn}
C {lab_pin.sym} 140 200 0 0 {name=l16 lab=icp}
C {lab_pin.sym} 180 230 0 1 {name=l17 lab=ssink}
C {lab_pin.sym} 180 200 0 1 {name=l18 lab=vss}
C {asap7/nfet.sym} 320 200 0 0 {name=Nsinkc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 170 0 1 {name=l19 lab=ndn}
C {lab_pin.sym} 300 200 0 0 {name=l20 lab=icp}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=ssink}
C {lab_pin.sym} 340 200 0 1 {name=l22 lab=vss}
C {asap7/nfet.sym} 480 200 0 0 {name=Nsinkd model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 170 0 1 {name=l23 lab=ndn}
C {lab_pin.sym} 460 200 0 0 {name=l24 lab=icp}
C {lab_pin.sym} 500 230 0 1 {name=l25 lab=ssink}
C {lab_pin.sym} 500 200 0 1 {name=l26 lab=vss}
C {asap7/nfet.sym} 640 200 0 0 {name=Nsinke model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 170 0 1 {name=l27 lab=ndn}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=icp}
C {lab_pin.sym} 660 230 0 1 {name=l29 lab=ssink}
C {lab_pin.sym} 660 200 0 1 {name=l30 lab=vss}
C {asap7/nfet.sym} 800 200 0 0 {name=Nsinkf model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=ndn}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=icp}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=ssink}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=vss}
C {asap7/nfet.sym} 960 200 0 0 {name=Nsinkg model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 170 0 1 {name=l35 lab=ndn}
C {lab_pin.sym} 940 200 0 0 {name=l36 lab=icp}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=ssink}
C {lab_pin.sym} 980 200 0 1 {name=l38 lab=vss}
C {asap7/nfet.sym} 1120 200 0 0 {name=Nsinkh model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 170 0 1 {name=l39 lab=ndn}
C {lab_pin.sym} 1100 200 0 0 {name=l40 lab=icp}
C {lab_pin.sym} 1140 230 0 1 {name=l41 lab=ssink}
C {lab_pin.sym} 1140 200 0 1 {name=l42 lab=vss}
C {asap7/nfet.sym} 1280 200 0 0 {name=Nsinki model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 170 0 1 {name=l43 lab=ndn}
C {lab_pin.sym} 1260 200 0 0 {name=l44 lab=icp}
C {lab_pin.sym} 1300 230 0 1 {name=l45 lab=ssink}
C {lab_pin.sym} 1300 200 0 1 {name=l46 lab=vss}
C {asap7/nfet.sym} 1440 200 0 0 {name=Nsinkj model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1460 170 0 1 {name=l47 lab=ndn}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=icp}
C {lab_pin.sym} 1460 230 0 1 {name=l49 lab=ssink}
C {lab_pin.sym} 1460 200 0 1 {name=l50 lab=vss}
C {asap7/nfet.sym} 1600 200 0 0 {name=Nsinkk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 170 0 1 {name=l51 lab=ndn}
C {lab_pin.sym} 1580 200 0 0 {name=l52 lab=icp}
C {lab_pin.sym} 1620 230 0 1 {name=l53 lab=ssink}
C {lab_pin.sym} 1620 200 0 1 {name=l54 lab=vss}
C {asap7/nfet.sym} 1760 200 0 0 {name=Nsinkl model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1780 170 0 1 {name=l55 lab=ndn}
C {lab_pin.sym} 1740 200 0 0 {name=l56 lab=icp}
C {lab_pin.sym} 1780 230 0 1 {name=l57 lab=ssink}
C {lab_pin.sym} 1780 200 0 1 {name=l58 lab=vss}
C {asap7/nfet.sym} 1920 200 0 0 {name=Nsinkm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 170 0 1 {name=l59 lab=ndn}
C {lab_pin.sym} 1900 200 0 0 {name=l60 lab=icp}
C {lab_pin.sym} 1940 230 0 1 {name=l61 lab=ssink}
C {lab_pin.sym} 1940 200 0 1 {name=l62 lab=vss}
C {asap7/nfet.sym} 2080 200 0 0 {name=Nsinkn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2100 170 0 1 {name=l63 lab=ndn}
C {lab_pin.sym} 2060 200 0 0 {name=l64 lab=icp}
C {lab_pin.sym} 2100 230 0 1 {name=l65 lab=ssink}
C {lab_pin.sym} 2100 200 0 1 {name=l66 lab=vss}
C {asap7/nfet.sym} 2240 200 0 0 {name=Nsinko model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2260 170 0 1 {name=l67 lab=ndn}
C {lab_pin.sym} 2220 200 0 0 {name=l68 lab=icp}
C {lab_pin.sym} 2260 230 0 1 {name=l69 lab=ssink}
C {lab_pin.sym} 2260 200 0 1 {name=l70 lab=vss}
C {asap7/nfet.sym} 2400 200 0 0 {name=Nsinkp model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2420 170 0 1 {name=l71 lab=ndn}
C {lab_pin.sym} 2380 200 0 0 {name=l72 lab=icp}
C {lab_pin.sym} 2420 230 0 1 {name=l73 lab=ssink}
C {lab_pin.sym} 2420 200 0 1 {name=l74 lab=vss}
C {asap7/res.sym} 2560 200 0 0 {name=Rsink value=2.5k}
C {lab_pin.sym} 2560 170 0 0 {name=l75 lab=ssink}
C {lab_pin.sym} 2560 230 0 0 {name=l76 lab=vss}
T {replica sinks, a copy of the down sinks} 0 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Nrsinka model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l77 lab=rdn}
C {lab_pin.sym} -20 400 0 0 {name=l78 lab=icp}
C {lab_pin.sym} 20 430 0 1 {name=l79 lab=srsink}
C {lab_pin.sym} 20 400 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 160 400 0 0 {name=Nrsinkb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 180 370 0 1 {name=l81 lab=rdn}
C {lab_pin.sym} 140 400 0 0 {name=l82 lab=icp}
C {lab_pin.sym} 180 430 0 1 {name=l83 lab=srsink}
C {lab_pin.sym} 180 400 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 320 400 0 0 {name=Nrsinkc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 370 0 1 {name=l85 lab=rdn}
C {lab_pin.sym} 300 400 0 0 {name=l86 lab=icp}
C {lab_pin.sym} 340 430 0 1 {name=l87 lab=srsink}
C {lab_pin.sym} 340 400 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 480 400 0 0 {name=Nrsinkd model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 500 370 0 1 {name=l89 lab=rdn}
C {lab_pin.sym} 460 400 0 0 {name=l90 lab=icp}
C {lab_pin.sym} 500 430 0 1 {name=l91 lab=srsink}
C {lab_pin.sym} 500 400 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 640 400 0 0 {name=Nrsinke model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 660 370 0 1 {name=l93 lab=rdn}
C {lab_pin.sym} 620 400 0 0 {name=l94 lab=icp}
C {lab_pin.sym} 660 430 0 1 {name=l95 lab=srsink}
C {lab_pin.sym} 660 400 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 800 400 0 0 {name=Nrsinkf model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l97 lab=rdn}
C {lab_pin.sym} 780 400 0 0 {name=l98 lab=icp}
C {lab_pin.sym} 820 430 0 1 {name=l99 lab=srsink}
C {lab_pin.sym} 820 400 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 960 400 0 0 {name=Nrsinkg model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 980 370 0 1 {name=l101 lab=rdn}
C {lab_pin.sym} 940 400 0 0 {name=l102 lab=icp}
C {lab_pin.sym} 980 430 0 1 {name=l103 lab=srsink}
C {lab_pin.sym} 980 400 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 1120 400 0 0 {name=Nrsinkh model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1140 370 0 1 {name=l105 lab=rdn}
C {lab_pin.sym} 1100 400 0 0 {name=l106 lab=icp}
C {lab_pin.sym} 1140 430 0 1 {name=l107 lab=srsink}
C {lab_pin.sym} 1140 400 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 1280 400 0 0 {name=Nrsinki model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 370 0 1 {name=l109 lab=rdn}
C {lab_pin.sym} 1260 400 0 0 {name=l110 lab=icp}
C {lab_pin.sym} 1300 430 0 1 {name=l111 lab=srsink}
C {lab_pin.sym} 1300 400 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 1440 400 0 0 {name=Nrsinkj model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1460 370 0 1 {name=l113 lab=rdn}
C {lab_pin.sym} 1420 400 0 0 {name=l114 lab=icp}
C {lab_pin.sym} 1460 430 0 1 {name=l115 lab=srsink}
C {lab_pin.sym} 1460 400 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 1600 400 0 0 {name=Nrsinkk model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1620 370 0 1 {name=l117 lab=rdn}
C {lab_pin.sym} 1580 400 0 0 {name=l118 lab=icp}
C {lab_pin.sym} 1620 430 0 1 {name=l119 lab=srsink}
C {lab_pin.sym} 1620 400 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 1760 400 0 0 {name=Nrsinkl model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1780 370 0 1 {name=l121 lab=rdn}
C {lab_pin.sym} 1740 400 0 0 {name=l122 lab=icp}
C {lab_pin.sym} 1780 430 0 1 {name=l123 lab=srsink}
C {lab_pin.sym} 1780 400 0 1 {name=l124 lab=vss}
C {asap7/nfet.sym} 1920 400 0 0 {name=Nrsinkm model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 370 0 1 {name=l125 lab=rdn}
C {lab_pin.sym} 1900 400 0 0 {name=l126 lab=icp}
C {lab_pin.sym} 1940 430 0 1 {name=l127 lab=srsink}
C {lab_pin.sym} 1940 400 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} 2080 400 0 0 {name=Nrsinkn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2100 370 0 1 {name=l129 lab=rdn}
C {lab_pin.sym} 2060 400 0 0 {name=l130 lab=icp}
C {lab_pin.sym} 2100 430 0 1 {name=l131 lab=srsink}
C {lab_pin.sym} 2100 400 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 2240 400 0 0 {name=Nrsinko model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2260 370 0 1 {name=l133 lab=rdn}
C {lab_pin.sym} 2220 400 0 0 {name=l134 lab=icp}
C {lab_pin.sym} 2260 430 0 1 {name=l135 lab=srsink}
C {lab_pin.sym} 2260 400 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 2400 400 0 0 {name=Nrsinkp model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2420 370 0 1 {name=l137 lab=rdn}
C {lab_pin.sym} 2380 400 0 0 {name=l138 lab=icp}
C {lab_pin.sym} 2420 430 0 1 {name=l139 lab=srsink}
C {lab_pin.sym} 2420 400 0 1 {name=l140 lab=vss}
C {asap7/res.sym} 2560 400 0 0 {name=Rrsink value=2.5k}
C {lab_pin.sym} 2560 370 0 0 {name=l141 lab=srsink}
C {lab_pin.sym} 2560 430 0 0 {name=l142 lab=vss}
T {up sources, 16 x 2 slvt fins; 500 ohms drops 20 mv, what 60 ua leaves below vdd - 0.5 v at ss} 0 510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=Nsrca model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l143 lab=ssrc}
C {lab_pin.sym} -20 600 0 0 {name=l144 lab=vpg}
C {lab_pin.sym} 20 630 0 1 {name=l145 lab=nup}
C {lab_pin.sym} 20 600 0 1 {name=l146 lab=vdd}
C {asap7/pfet.sym} 160 600 0 0 {name=Nsrcb model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 180 570 0 1 {name=l147 lab=ssrc}
C {lab_pin.sym} 140 600 0 0 {name=l148 lab=vpg}
C {lab_pin.sym} 180 630 0 1 {name=l149 lab=nup}
C {lab_pin.sym} 180 600 0 1 {name=l150 lab=vdd}
C {asap7/pfet.sym} 320 600 0 0 {name=Nsrcc model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 340 570 0 1 {name=l151 lab=ssrc}
C {lab_pin.sym} 300 600 0 0 {name=l152 lab=vpg}
C {lab_pin.sym} 340 630 0 1 {name=l153 lab=nup}
C {lab_pin.sym} 340 600 0 1 {name=l154 lab=vdd}
C {asap7/pfet.sym} 480 600 0 0 {name=Nsrcd model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 500 570 0 1 {name=l155 lab=ssrc}
C {lab_pin.sym} 460 600 0 0 {name=l156 lab=vpg}
C {lab_pin.sym} 500 630 0 1 {name=l157 lab=nup}
C {lab_pin.sym} 500 600 0 1 {name=l158 lab=vdd}
C {asap7/pfet.sym} 640 600 0 0 {name=Nsrce model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 660 570 0 1 {name=l159 lab=ssrc}
C {lab_pin.sym} 620 600 0 0 {name=l160 lab=vpg}
C {lab_pin.sym} 660 630 0 1 {name=l161 lab=nup}
C {lab_pin.sym} 660 600 0 1 {name=l162 lab=vdd}
C {asap7/pfet.sym} 800 600 0 0 {name=Nsrcf model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 820 570 0 1 {name=l163 lab=ssrc}
C {lab_pin.sym} 780 600 0 0 {name=l164 lab=vpg}
C {lab_pin.sym} 820 630 0 1 {name=l165 lab=nup}
C {lab_pin.sym} 820 600 0 1 {name=l166 lab=vdd}
C {asap7/pfet.sym} 960 600 0 0 {name=Nsrcg model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 980 570 0 1 {name=l167 lab=ssrc}
C {lab_pin.sym} 940 600 0 0 {name=l168 lab=vpg}
C {lab_pin.sym} 980 630 0 1 {name=l169 lab=nup}
C {lab_pin.sym} 980 600 0 1 {name=l170 lab=vdd}
C {asap7/pfet.sym} 1120 600 0 0 {name=Nsrch model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1140 570 0 1 {name=l171 lab=ssrc}
C {lab_pin.sym} 1100 600 0 0 {name=l172 lab=vpg}
C {lab_pin.sym} 1140 630 0 1 {name=l173 lab=nup}
C {lab_pin.sym} 1140 600 0 1 {name=l174 lab=vdd}
C {asap7/pfet.sym} 1280 600 0 0 {name=Nsrci model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1300 570 0 1 {name=l175 lab=ssrc}
C {lab_pin.sym} 1260 600 0 0 {name=l176 lab=vpg}
C {lab_pin.sym} 1300 630 0 1 {name=l177 lab=nup}
C {lab_pin.sym} 1300 600 0 1 {name=l178 lab=vdd}
C {asap7/pfet.sym} 1440 600 0 0 {name=Nsrcj model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1460 570 0 1 {name=l179 lab=ssrc}
C {lab_pin.sym} 1420 600 0 0 {name=l180 lab=vpg}
C {lab_pin.sym} 1460 630 0 1 {name=l181 lab=nup}
C {lab_pin.sym} 1460 600 0 1 {name=l182 lab=vdd}
C {asap7/pfet.sym} 1600 600 0 0 {name=Nsrck model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1620 570 0 1 {name=l183 lab=ssrc}
C {lab_pin.sym} 1580 600 0 0 {name=l184 lab=vpg}
C {lab_pin.sym} 1620 630 0 1 {name=l185 lab=nup}
C {lab_pin.sym} 1620 600 0 1 {name=l186 lab=vdd}
C {asap7/pfet.sym} 1760 600 0 0 {name=Nsrcl model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1780 570 0 1 {name=l187 lab=ssrc}
C {lab_pin.sym} 1740 600 0 0 {name=l188 lab=vpg}
C {lab_pin.sym} 1780 630 0 1 {name=l189 lab=nup}
C {lab_pin.sym} 1780 600 0 1 {name=l190 lab=vdd}
C {asap7/pfet.sym} 1920 600 0 0 {name=Nsrcm model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1940 570 0 1 {name=l191 lab=ssrc}
C {lab_pin.sym} 1900 600 0 0 {name=l192 lab=vpg}
C {lab_pin.sym} 1940 630 0 1 {name=l193 lab=nup}
C {lab_pin.sym} 1940 600 0 1 {name=l194 lab=vdd}
C {asap7/pfet.sym} 2080 600 0 0 {name=Nsrcn model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2100 570 0 1 {name=l195 lab=ssrc}
C {lab_pin.sym} 2060 600 0 0 {name=l196 lab=vpg}
C {lab_pin.sym} 2100 630 0 1 {name=l197 lab=nup}
C {lab_pin.sym} 2100 600 0 1 {name=l198 lab=vdd}
C {asap7/pfet.sym} 2240 600 0 0 {name=Nsrco model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2260 570 0 1 {name=l199 lab=ssrc}
C {lab_pin.sym} 2220 600 0 0 {name=l200 lab=vpg}
C {lab_pin.sym} 2260 630 0 1 {name=l201 lab=nup}
C {lab_pin.sym} 2260 600 0 1 {name=l202 lab=vdd}
C {asap7/pfet.sym} 2400 600 0 0 {name=Nsrcp model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2420 570 0 1 {name=l203 lab=ssrc}
C {lab_pin.sym} 2380 600 0 0 {name=l204 lab=vpg}
C {lab_pin.sym} 2420 630 0 1 {name=l205 lab=nup}
C {lab_pin.sym} 2420 600 0 1 {name=l206 lab=vdd}
C {asap7/res.sym} 2560 600 0 0 {name=Rsrc value=500}
C {lab_pin.sym} 2560 570 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2560 630 0 0 {name=l208 lab=ssrc}
T {replica sources, a copy of the up sources} 0 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Nrsrca model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l209 lab=srsrc}
C {lab_pin.sym} -20 800 0 0 {name=l210 lab=vpg}
C {lab_pin.sym} 20 830 0 1 {name=l211 lab=rup}
C {lab_pin.sym} 20 800 0 1 {name=l212 lab=vdd}
C {asap7/pfet.sym} 160 800 0 0 {name=Nrsrcb model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 180 770 0 1 {name=l213 lab=srsrc}
C {lab_pin.sym} 140 800 0 0 {name=l214 lab=vpg}
C {lab_pin.sym} 180 830 0 1 {name=l215 lab=rup}
C {lab_pin.sym} 180 800 0 1 {name=l216 lab=vdd}
C {asap7/pfet.sym} 320 800 0 0 {name=Nrsrcc model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 340 770 0 1 {name=l217 lab=srsrc}
C {lab_pin.sym} 300 800 0 0 {name=l218 lab=vpg}
C {lab_pin.sym} 340 830 0 1 {name=l219 lab=rup}
C {lab_pin.sym} 340 800 0 1 {name=l220 lab=vdd}
C {asap7/pfet.sym} 480 800 0 0 {name=Nrsrcd model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 500 770 0 1 {name=l221 lab=srsrc}
C {lab_pin.sym} 460 800 0 0 {name=l222 lab=vpg}
C {lab_pin.sym} 500 830 0 1 {name=l223 lab=rup}
C {lab_pin.sym} 500 800 0 1 {name=l224 lab=vdd}
C {asap7/pfet.sym} 640 800 0 0 {name=Nrsrce model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 660 770 0 1 {name=l225 lab=srsrc}
C {lab_pin.sym} 620 800 0 0 {name=l226 lab=vpg}
C {lab_pin.sym} 660 830 0 1 {name=l227 lab=rup}
C {lab_pin.sym} 660 800 0 1 {name=l228 lab=vdd}
C {asap7/pfet.sym} 800 800 0 0 {name=Nrsrcf model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 820 770 0 1 {name=l229 lab=srsrc}
C {lab_pin.sym} 780 800 0 0 {name=l230 lab=vpg}
C {lab_pin.sym} 820 830 0 1 {name=l231 lab=rup}
C {lab_pin.sym} 820 800 0 1 {name=l232 lab=vdd}
C {asap7/pfet.sym} 960 800 0 0 {name=Nrsrcg model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 980 770 0 1 {name=l233 lab=srsrc}
C {lab_pin.sym} 940 800 0 0 {name=l234 lab=vpg}
C {lab_pin.sym} 980 830 0 1 {name=l235 lab=rup}
C {lab_pin.sym} 980 800 0 1 {name=l236 lab=vdd}
C {asap7/pfet.sym} 1120 800 0 0 {name=Nrsrch model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1140 770 0 1 {name=l237 lab=srsrc}
C {lab_pin.sym} 1100 800 0 0 {name=l238 lab=vpg}
C {lab_pin.sym} 1140 830 0 1 {name=l239 lab=rup}
C {lab_pin.sym} 1140 800 0 1 {name=l240 lab=vdd}
C {asap7/pfet.sym} 1280 800 0 0 {name=Nrsrci model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1300 770 0 1 {name=l241 lab=srsrc}
C {lab_pin.sym} 1260 800 0 0 {name=l242 lab=vpg}
C {lab_pin.sym} 1300 830 0 1 {name=l243 lab=rup}
C {lab_pin.sym} 1300 800 0 1 {name=l244 lab=vdd}
C {asap7/pfet.sym} 1440 800 0 0 {name=Nrsrcj model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1460 770 0 1 {name=l245 lab=srsrc}
C {lab_pin.sym} 1420 800 0 0 {name=l246 lab=vpg}
C {lab_pin.sym} 1460 830 0 1 {name=l247 lab=rup}
C {lab_pin.sym} 1460 800 0 1 {name=l248 lab=vdd}
C {asap7/pfet.sym} 1600 800 0 0 {name=Nrsrck model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1620 770 0 1 {name=l249 lab=srsrc}
C {lab_pin.sym} 1580 800 0 0 {name=l250 lab=vpg}
C {lab_pin.sym} 1620 830 0 1 {name=l251 lab=rup}
C {lab_pin.sym} 1620 800 0 1 {name=l252 lab=vdd}
C {asap7/pfet.sym} 1760 800 0 0 {name=Nrsrcl model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1780 770 0 1 {name=l253 lab=srsrc}
C {lab_pin.sym} 1740 800 0 0 {name=l254 lab=vpg}
C {lab_pin.sym} 1780 830 0 1 {name=l255 lab=rup}
C {lab_pin.sym} 1780 800 0 1 {name=l256 lab=vdd}
C {asap7/pfet.sym} 1920 800 0 0 {name=Nrsrcm model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 1940 770 0 1 {name=l257 lab=srsrc}
C {lab_pin.sym} 1900 800 0 0 {name=l258 lab=vpg}
C {lab_pin.sym} 1940 830 0 1 {name=l259 lab=rup}
C {lab_pin.sym} 1940 800 0 1 {name=l260 lab=vdd}
C {asap7/pfet.sym} 2080 800 0 0 {name=Nrsrcn model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2100 770 0 1 {name=l261 lab=srsrc}
C {lab_pin.sym} 2060 800 0 0 {name=l262 lab=vpg}
C {lab_pin.sym} 2100 830 0 1 {name=l263 lab=rup}
C {lab_pin.sym} 2100 800 0 1 {name=l264 lab=vdd}
C {asap7/pfet.sym} 2240 800 0 0 {name=Nrsrco model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2260 770 0 1 {name=l265 lab=srsrc}
C {lab_pin.sym} 2220 800 0 0 {name=l266 lab=vpg}
C {lab_pin.sym} 2260 830 0 1 {name=l267 lab=rup}
C {lab_pin.sym} 2260 800 0 1 {name=l268 lab=vdd}
C {asap7/pfet.sym} 2400 800 0 0 {name=Nrsrcp model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 2420 770 0 1 {name=l269 lab=srsrc}
C {lab_pin.sym} 2380 800 0 0 {name=l270 lab=vpg}
C {lab_pin.sym} 2420 830 0 1 {name=l271 lab=rup}
C {lab_pin.sym} 2420 800 0 1 {name=l272 lab=vdd}
C {asap7/res.sym} 2560 800 0 0 {name=Rrsrc value=500}
C {lab_pin.sym} 2560 770 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 2560 830 0 0 {name=l274 lab=srsrc}
T {steering pairs, off current dumped to vrep. 16 lvt fins up, 6 slvt down: 40 mv at 60 ua, and lvt holds the off up switch to 2 na at 125 c} 0 910 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1000 0 0 {name=Nswup model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 970 0 1 {name=l275 lab=nup}
C {lab_pin.sym} -20 1000 0 0 {name=l276 lab=upb}
C {lab_pin.sym} 20 1030 0 1 {name=l277 lab=vctrl}
C {lab_pin.sym} 20 1000 0 1 {name=l278 lab=vdd}
T {Nswup as two 8-fin units: 0.44 ps per 15 mV on one instance} 0 2140 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=Nswupb model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 20 2170 0 1 {name=l367 lab=nup}
C {lab_pin.sym} -20 2200 0 0 {name=l368 lab=upb}
C {lab_pin.sym} 20 2230 0 1 {name=l369 lab=vctrl}
C {lab_pin.sym} 20 2200 0 1 {name=l370 lab=vdd}
C {asap7/pfet.sym} 160 1000 0 0 {name=Nswupdump model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 180 970 0 1 {name=l279 lab=nup}
C {lab_pin.sym} 140 1000 0 0 {name=l280 lab=up}
C {lab_pin.sym} 180 1030 0 1 {name=l281 lab=vrep}
C {lab_pin.sym} 180 1000 0 1 {name=l282 lab=vdd}
T {Nswupdump as two 8-fin units, as Nswup} 160 2290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 160 2350 0 0 {name=Nswupdumpb model=pmos_lvt l=21n nfin=8}
C {lab_pin.sym} 180 2320 0 1 {name=l371 lab=nup}
C {lab_pin.sym} 140 2350 0 0 {name=l372 lab=up}
C {lab_pin.sym} 180 2380 0 1 {name=l373 lab=vrep}
C {lab_pin.sym} 180 2350 0 1 {name=l374 lab=vdd}
C {asap7/nfet.sym} 320 1000 0 0 {name=Nswdn model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 340 970 0 1 {name=l283 lab=vctrl}
C {lab_pin.sym} 300 1000 0 0 {name=l284 lab=dn}
C {lab_pin.sym} 340 1030 0 1 {name=l285 lab=ndn}
C {lab_pin.sym} 340 1000 0 1 {name=l286 lab=vss}
T {Nswdn as two 3-fin units: 0.20 ps per 15 mV on one instance} 320 2440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 320 2500 0 0 {name=Nswdnb model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 340 2470 0 1 {name=l375 lab=vctrl}
C {lab_pin.sym} 300 2500 0 0 {name=l376 lab=dn}
C {lab_pin.sym} 340 2530 0 1 {name=l377 lab=ndn}
C {lab_pin.sym} 340 2500 0 1 {name=l378 lab=vss}
C {asap7/nfet.sym} 480 1000 0 0 {name=Nswdndump model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 970 0 1 {name=l287 lab=vrep}
C {lab_pin.sym} 460 1000 0 0 {name=l288 lab=dnb}
C {lab_pin.sym} 500 1030 0 1 {name=l289 lab=ndn}
C {lab_pin.sym} 500 1000 0 1 {name=l290 lab=vss}
T {Nswdndump as two 3-fin units: 0.39 ps per 15 mV on one instance} 480 2590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 2650 0 0 {name=Nswdndumpb model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 2620 0 1 {name=l379 lab=vrep}
C {lab_pin.sym} 460 2650 0 0 {name=l380 lab=dnb}
C {lab_pin.sym} 500 2680 0 1 {name=l381 lab=ndn}
C {lab_pin.sym} 500 2650 0 1 {name=l382 lab=vss}
T {always-on replica switches, sized as the pairs} 0 1110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1200 0 0 {name=Nswrsrc model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1170 0 1 {name=l291 lab=rup}
C {lab_pin.sym} -20 1200 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l293 lab=vrep}
C {lab_pin.sym} 20 1200 0 1 {name=l294 lab=vdd}
C {asap7/nfet.sym} 160 1200 0 0 {name=Nswrsink model=nmos_slvt l=21n nfin=6}
C {lab_pin.sym} 180 1170 0 1 {name=l295 lab=vrep}
C {lab_pin.sym} 140 1200 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 180 1230 0 1 {name=l297 lab=rdn}
C {lab_pin.sym} 180 1200 0 1 {name=l298 lab=vss}
T {acquisition, 1-fin units run long (84n sink, 42n source) to sit near the pump density; 450k and 170k set icp/128} 0 1310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1400 0 0 {name=Nacqsink model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l299 lab=nacq}
C {lab_pin.sym} -20 1400 0 0 {name=l300 lab=icp}
C {lab_pin.sym} 20 1430 0 1 {name=l301 lab=sacqn}
C {lab_pin.sym} 20 1400 0 1 {name=l302 lab=vss}
C {asap7/res.sym} 160 1400 0 0 {name=Racqn value=450k}
C {lab_pin.sym} 160 1370 0 0 {name=l303 lab=sacqn}
C {lab_pin.sym} 160 1430 0 0 {name=l304 lab=vss}
C {asap7/nfet.sym} 320 1400 0 0 {name=Nswacqdn model=nmos_rvt l=42n nfin=1}
C {lab_pin.sym} 340 1370 0 1 {name=l305 lab=vctrl}
C {lab_pin.sym} 300 1400 0 0 {name=l306 lab=acq_dn}
C {lab_pin.sym} 340 1430 0 1 {name=l307 lab=nacq}
C {lab_pin.sym} 340 1400 0 1 {name=l308 lab=vss}
C {asap7/pfet.sym} 480 1400 0 0 {name=Nacqsrc model=pmos_slvt l=42n nfin=1}
C {lab_pin.sym} 500 1370 0 1 {name=l309 lab=sacqp}
C {lab_pin.sym} 460 1400 0 0 {name=l310 lab=vpg}
C {lab_pin.sym} 500 1430 0 1 {name=l311 lab=pacq}
C {lab_pin.sym} 500 1400 0 1 {name=l312 lab=vdd}
C {asap7/res.sym} 640 1400 0 0 {name=Racqp value=170k}
C {lab_pin.sym} 640 1370 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 640 1430 0 0 {name=l314 lab=sacqp}
C {asap7/nfet.sym} 800 1400 0 0 {name=Nswacqup model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 820 1370 0 1 {name=l315 lab=pacq}
C {lab_pin.sym} 780 1400 0 0 {name=l316 lab=acq_up}
C {lab_pin.sym} 820 1430 0 1 {name=l317 lab=vctrl}
C {lab_pin.sym} 820 1400 0 1 {name=l318 lab=vss}
T {preset gate, 16p/8n lvt settle 7 pf within 60 ns at ss} 0 1510 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1600 0 0 {name=Nswpreset model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 1570 0 1 {name=l319 lab=vpre}
C {lab_pin.sym} -20 1600 0 0 {name=l320 lab=presetb}
C {lab_pin.sym} 20 1630 0 1 {name=l321 lab=vctrl}
C {lab_pin.sym} 20 1600 0 1 {name=l322 lab=vdd}
C {asap7/nfet.sym} 160 1600 0 0 {name=Nswpresetn model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 180 1570 0 1 {name=l323 lab=vctrl}
C {lab_pin.sym} 140 1600 0 0 {name=l324 lab=preset}
C {lab_pin.sym} 180 1630 0 1 {name=l325 lab=vpre}
C {lab_pin.sym} 180 1600 0 1 {name=l326 lab=vss}
C {asap7/pfet.sym} 320 1600 0 0 {name=Npresetp model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 340 1570 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 300 1600 0 0 {name=l328 lab=preset}
C {lab_pin.sym} 340 1630 0 1 {name=l329 lab=presetb}
C {lab_pin.sym} 340 1600 0 1 {name=l330 lab=vdd}
C {asap7/nfet.sym} 480 1600 0 0 {name=Npresetn model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 500 1570 0 1 {name=l331 lab=presetb}
C {lab_pin.sym} 460 1600 0 0 {name=l332 lab=preset}
C {lab_pin.sym} 500 1630 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l334 lab=vss}
T {miller cap sets the replica loop pole; 1 pf absorbs the dump kicks} 0 1710 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1800 0 0 {name=Cmiller value=300f}
C {lab_pin.sym} 0 1770 0 0 {name=l335 lab=vpg}
C {lab_pin.sym} 0 1830 0 0 {name=l336 lab=vrep}
C {asap7/cap.sym} 160 1800 0 0 {name=Crep value=1p}
C {lab_pin.sym} 160 1770 0 0 {name=l337 lab=vrep}
C {lab_pin.sym} 160 1830 0 0 {name=l338 lab=vss}
T {wire load} 0 1910 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 2000 0 0 {name=CW1}
C {lab_pin.sym} 0 1990 0 0 {name=l339 lab=nacq}
C {lab_pin.sym} 0 2010 0 0 {name=l340 lab=vss}
C {asap7/cwire.sym} 80 2000 0 0 {name=CW2}
C {lab_pin.sym} 80 1990 0 0 {name=l341 lab=ndn}
C {lab_pin.sym} 80 2010 0 0 {name=l342 lab=vss}
C {asap7/cwire.sym} 160 2000 0 0 {name=CW3}
C {lab_pin.sym} 160 1990 0 0 {name=l343 lab=nup}
C {lab_pin.sym} 160 2010 0 0 {name=l344 lab=vss}
C {asap7/cwire.sym} 240 2000 0 0 {name=CW4}
C {lab_pin.sym} 240 1990 0 0 {name=l345 lab=pacq}
C {lab_pin.sym} 240 2010 0 0 {name=l346 lab=vss}
C {asap7/cwire.sym} 320 2000 0 0 {name=CW5}
C {lab_pin.sym} 320 1990 0 0 {name=l347 lab=presetb}
C {lab_pin.sym} 320 2010 0 0 {name=l348 lab=vss}
C {asap7/cwire.sym} 400 2000 0 0 {name=CW6}
C {lab_pin.sym} 400 1990 0 0 {name=l349 lab=rdn}
C {lab_pin.sym} 400 2010 0 0 {name=l350 lab=vss}
C {asap7/cwire.sym} 480 2000 0 0 {name=CW7}
C {lab_pin.sym} 480 1990 0 0 {name=l351 lab=rup}
C {lab_pin.sym} 480 2010 0 0 {name=l352 lab=vss}
C {asap7/cwire.sym} 560 2000 0 0 {name=CW8}
C {lab_pin.sym} 560 1990 0 0 {name=l353 lab=sacqn}
C {lab_pin.sym} 560 2010 0 0 {name=l354 lab=vss}
C {asap7/cwire.sym} 640 2000 0 0 {name=CW9}
C {lab_pin.sym} 640 1990 0 0 {name=l355 lab=sacqp}
C {lab_pin.sym} 640 2010 0 0 {name=l356 lab=vss}
C {asap7/cwire.sym} 720 2000 0 0 {name=CW10}
C {lab_pin.sym} 720 1990 0 0 {name=l357 lab=sbias}
C {lab_pin.sym} 720 2010 0 0 {name=l358 lab=vss}
C {asap7/cwire.sym} 800 2000 0 0 {name=CW11}
C {lab_pin.sym} 800 1990 0 0 {name=l359 lab=srsink}
C {lab_pin.sym} 800 2010 0 0 {name=l360 lab=vss}
C {asap7/cwire.sym} 880 2000 0 0 {name=CW12}
C {lab_pin.sym} 880 1990 0 0 {name=l361 lab=srsrc}
C {lab_pin.sym} 880 2010 0 0 {name=l362 lab=vss}
C {asap7/cwire.sym} 960 2000 0 0 {name=CW13}
C {lab_pin.sym} 960 1990 0 0 {name=l363 lab=ssink}
C {lab_pin.sym} 960 2010 0 0 {name=l364 lab=vss}
C {asap7/cwire.sym} 1040 2000 0 0 {name=CW14}
C {lab_pin.sym} 1040 1990 0 0 {name=l365 lab=ssrc}
C {lab_pin.sym} 1040 2010 0 0 {name=l366 lab=vss}
