v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {opin.sym} -200 80 0 0 {name=p3 lab=icp}
C {opin.sym} -200 120 0 0 {name=p4 lab=iamp}
C {opin.sym} -400 120 0 0 {name=p8 lab=iline}
C {opin.sym} -200 160 0 0 {name=p5 lab=vpre}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {unit side, 8 x 6 fins: 0.1 ua a fin keeps it weakly inverted} 0 -80 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NM1a model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ngate}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 160 0 0 0 {name=NM1b model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=ngate}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 180 30 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 320 0 0 0 {name=NM1c model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=ngate}
C {lab_pin.sym} 340 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=ngate}
C {lab_pin.sym} 340 30 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=NM1d model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 460 0 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 500 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=ngate}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 640 0 0 0 {name=NM1e model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 660 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l19 lab=ngate}
C {lab_pin.sym} 660 30 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 800 0 0 0 {name=NM1f model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=ngate}
C {lab_pin.sym} 820 30 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 960 0 0 0 {name=NM1g model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 980 -30 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 980 30 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1120 0 0 0 {name=NM1h model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 1100 0 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} 1140 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=ngate}
C {lab_pin.sym} 1140 30 0 1 {name=l32 lab=vss}
T {k = 64, 8 x 384 fins: about 110 mv on tail at 25 c, offsets averaged over 8 a side} 0 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=NM2a model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} -20 240 0 0 {name=l33 lab=ngate}
C {lab_pin.sym} 20 240 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=pgate}
C {lab_pin.sym} 20 270 0 1 {name=l36 lab=tail}
C {asap7/nfet.sym} 160 240 0 0 {name=NM2b model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 140 240 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} 180 240 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 180 210 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 180 270 0 1 {name=l40 lab=tail}
C {asap7/nfet.sym} 320 240 0 0 {name=NM2c model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 300 240 0 0 {name=l41 lab=ngate}
C {lab_pin.sym} 340 240 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 340 210 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 340 270 0 1 {name=l44 lab=tail}
C {asap7/nfet.sym} 480 240 0 0 {name=NM2d model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 460 240 0 0 {name=l45 lab=ngate}
C {lab_pin.sym} 500 240 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 500 210 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 500 270 0 1 {name=l48 lab=tail}
C {asap7/nfet.sym} 640 240 0 0 {name=NM2e model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 620 240 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 660 240 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 660 210 0 1 {name=l51 lab=pgate}
C {lab_pin.sym} 660 270 0 1 {name=l52 lab=tail}
C {asap7/nfet.sym} 800 240 0 0 {name=NM2f model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 780 240 0 0 {name=l53 lab=ngate}
C {lab_pin.sym} 820 240 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 820 210 0 1 {name=l55 lab=pgate}
C {lab_pin.sym} 820 270 0 1 {name=l56 lab=tail}
C {asap7/nfet.sym} 960 240 0 0 {name=NM2g model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 940 240 0 0 {name=l57 lab=ngate}
C {lab_pin.sym} 980 240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 980 210 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 980 270 0 1 {name=l60 lab=tail}
C {asap7/nfet.sym} 1120 240 0 0 {name=NM2h model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 1100 240 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1140 240 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1140 210 0 1 {name=l63 lab=pgate}
C {lab_pin.sym} 1140 270 0 1 {name=l64 lab=tail}
T {one instance: its offset reaches tail divided by ln k} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 480 0 0 {name=NP1 model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} -20 480 0 0 {name=l65 lab=pgate}
C {lab_pin.sym} 20 480 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l68 lab=ngate}
T {84n units at 1.25 ua, vsg 0.29 v: leaves m2 0.2 v at ss and stays near the loads' vsd} 0 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 720 0 0 {name=NP2a model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} -20 720 0 0 {name=l69 lab=pgate}
C {lab_pin.sym} 20 720 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=pgate}
C {asap7/pfet.sym} 160 720 0 0 {name=NP2b model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 140 720 0 0 {name=l73 lab=pgate}
C {lab_pin.sym} 180 720 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 180 690 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 180 750 0 1 {name=l76 lab=pgate}
C {asap7/pfet.sym} 320 720 0 0 {name=NP2c model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 300 720 0 0 {name=l77 lab=pgate}
C {lab_pin.sym} 340 720 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 340 750 0 1 {name=l80 lab=pgate}
C {asap7/pfet.sym} 480 720 0 0 {name=NP2d model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 460 720 0 0 {name=l81 lab=pgate}
C {lab_pin.sym} 500 720 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 500 690 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 500 750 0 1 {name=l84 lab=pgate}
C {asap7/pfet.sym} 640 720 0 0 {name=NPCa model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 620 720 0 0 {name=l85 lab=pmirror}
C {lab_pin.sym} 660 720 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 660 690 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 660 750 0 1 {name=l88 lab=icp}
C {asap7/pfet.sym} 800 720 0 0 {name=NPCb model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 780 720 0 0 {name=l89 lab=pmirror}
C {lab_pin.sym} 820 720 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 820 690 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 750 0 1 {name=l92 lab=icp}
C {asap7/pfet.sym} 960 720 0 0 {name=NPCc model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 940 720 0 0 {name=l93 lab=pmirror}
C {lab_pin.sym} 980 720 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 980 690 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 980 750 0 1 {name=l96 lab=icp}
C {asap7/pfet.sym} 1120 720 0 0 {name=NPCd model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1100 720 0 0 {name=l97 lab=pmirror}
C {lab_pin.sym} 1140 720 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1140 690 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1140 750 0 1 {name=l100 lab=icp}
C {asap7/pfet.sym} 1280 720 0 0 {name=NPAa model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1260 720 0 0 {name=l101 lab=pmirror}
C {lab_pin.sym} 1300 720 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1300 690 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1300 750 0 1 {name=l104 lab=iamp}
C {asap7/pfet.sym} 1440 720 0 0 {name=NPAb model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1420 720 0 0 {name=l105 lab=pmirror}
C {lab_pin.sym} 1460 720 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1460 690 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1460 750 0 1 {name=l108 lab=iamp}
C {asap7/pfet.sym} 1600 720 0 0 {name=NPAc model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1580 720 0 0 {name=l109 lab=pmirror}
C {lab_pin.sym} 1620 720 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 690 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1620 750 0 1 {name=l112 lab=iamp}
C {asap7/pfet.sym} 1760 720 0 0 {name=NPAd model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1740 720 0 0 {name=l113 lab=pmirror}
C {lab_pin.sym} 1780 720 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1780 750 0 1 {name=l116 lab=iamp}
T {i = f * csw * v(tail), 8-fin switches settle csw within a phase at ss} 0 1120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1200 0 0 {name=NMS1 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} -20 1200 0 0 {name=l125 lab=phi1}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 20 1230 0 1 {name=l128 lab=swcap}
C {asap7/nfet.sym} 160 1200 0 0 {name=NMS2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 140 1200 0 0 {name=l129 lab=phi2}
C {lab_pin.sym} 180 1200 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 180 1170 0 1 {name=l131 lab=swcap}
C {lab_pin.sym} 180 1230 0 1 {name=l132 lab=vss}
C {asap7/cap.sym} 320 1200 0 0 {name=Csw value=180f}
C {lab_pin.sym} 320 1170 0 1 {name=l133 lab=swcap}
C {lab_pin.sym} 320 1230 0 1 {name=l134 lab=vss}
T {holds tail between transfers, small enough to settle in 50 ns} 0 1360 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1440 0 0 {name=Ctail value=500f}
C {lab_pin.sym} 0 1410 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 0 1470 0 1 {name=l136 lab=vss}
T {phi2 = nor(ref, phi1), the 42n pull-up holds phi1 back until phi2 is low} 0 1600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1680 0 0 {name=NMI1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} -20 1680 0 0 {name=l137 lab=ref}
C {lab_pin.sym} 20 1680 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l139 lab=refb}
C {lab_pin.sym} 20 1710 0 1 {name=l140 lab=vss}
C {asap7/pfet.sym} 160 1680 0 0 {name=NPI1 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 140 1680 0 0 {name=l141 lab=ref}
C {lab_pin.sym} 180 1680 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 180 1650 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 180 1710 0 1 {name=l144 lab=refb}
C {asap7/nfet.sym} 320 1680 0 0 {name=NMI2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 300 1680 0 0 {name=l145 lab=refb}
C {lab_pin.sym} 340 1680 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 340 1650 0 1 {name=l147 lab=phi1}
C {lab_pin.sym} 340 1710 0 1 {name=l148 lab=vss}
C {asap7/pfet.sym} 480 1680 0 0 {name=NPI2 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 460 1680 0 0 {name=l149 lab=refb}
C {lab_pin.sym} 500 1680 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 500 1650 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 500 1710 0 1 {name=l152 lab=phi1}
C {asap7/nfet.sym} 640 1680 0 0 {name=NMN1 model=nmos_rvt l=21n nfin=3}
C {lab_pin.sym} 620 1680 0 0 {name=l153 lab=ref}
C {lab_pin.sym} 660 1680 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 660 1650 0 1 {name=l155 lab=phi2}
C {lab_pin.sym} 660 1710 0 1 {name=l156 lab=vss}
C {asap7/nfet.sym} 800 1680 0 0 {name=NMN2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 780 1680 0 0 {name=l157 lab=phi1}
C {lab_pin.sym} 820 1680 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 820 1650 0 1 {name=l159 lab=phi2}
C {lab_pin.sym} 820 1710 0 1 {name=l160 lab=vss}
C {asap7/pfet.sym} 960 1680 0 0 {name=NPN1 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 940 1680 0 0 {name=l161 lab=ref}
C {lab_pin.sym} 980 1680 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 980 1650 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 980 1710 0 1 {name=l164 lab=phi2_stack}
C {asap7/pfet.sym} 1120 1680 0 0 {name=NPN2 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1100 1680 0 0 {name=l165 lab=phi1}
C {lab_pin.sym} 1140 1680 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1140 1650 0 1 {name=l167 lab=phi2_stack}
C {lab_pin.sym} 1140 1710 0 1 {name=l168 lab=phi2}
T {6 ns filter keeps the transfer ripple off the outputs} 0 1840 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 1920 0 0 {name=Rmirror value=30k}
C {lab_pin.sym} 0 1890 0 1 {name=l169 lab=pgate}
C {lab_pin.sym} 0 1950 0 1 {name=l170 lab=pmirror}
C {asap7/cap.sym} 160 1920 0 0 {name=Cmirror value=200f}
C {lab_pin.sym} 160 1890 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 160 1950 0 1 {name=l172 lab=pmirror}
T {en low lifts pgate} 0 2080 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2160 0 0 {name=NPE model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} -20 2160 0 0 {name=l173 lab=en}
C {lab_pin.sym} 20 2160 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2190 0 1 {name=l176 lab=pgate}
T {start-up, released once the lvt detector sees ngate; 84n kick limits the surge} 0 2320 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 2400 0 0 {name=Rkick value=2000k}
C {lab_pin.sym} 0 2370 0 1 {name=l177 lab=en}
C {lab_pin.sym} 0 2430 0 1 {name=l178 lab=kick}
C {asap7/nfet.sym} 160 2400 0 0 {name=NMD model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 140 2400 0 0 {name=l179 lab=ngate}
C {lab_pin.sym} 180 2400 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 180 2370 0 1 {name=l181 lab=kick}
C {lab_pin.sym} 180 2430 0 1 {name=l182 lab=vss}
C {asap7/nfet.sym} 320 2400 0 0 {name=NMK model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 300 2400 0 0 {name=l183 lab=kick}
C {lab_pin.sym} 340 2400 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 340 2370 0 1 {name=l185 lab=pgate}
C {lab_pin.sym} 340 2430 0 1 {name=l186 lab=vss}
T {wire load} 0 2560 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 2640 0 0 {name=CW1}
C {lab_pin.sym} 0 2630 0 1 {name=l187 lab=kick}
C {lab_pin.sym} 0 2650 0 1 {name=l188 lab=vss}
C {asap7/cwire.sym} 120 2640 0 0 {name=CW2}
C {lab_pin.sym} 120 2630 0 1 {name=l189 lab=ngate}
C {lab_pin.sym} 120 2650 0 1 {name=l190 lab=vss}
C {asap7/cwire.sym} 240 2640 0 0 {name=CW3}
C {lab_pin.sym} 240 2630 0 1 {name=l191 lab=pgate}
C {lab_pin.sym} 240 2650 0 1 {name=l192 lab=vss}
C {asap7/cwire.sym} 360 2640 0 0 {name=CW4}
C {lab_pin.sym} 360 2630 0 1 {name=l193 lab=phi1}
C {lab_pin.sym} 360 2650 0 1 {name=l194 lab=vss}
C {asap7/cwire.sym} 480 2640 0 0 {name=CW5}
C {lab_pin.sym} 480 2630 0 1 {name=l195 lab=phi2}
C {lab_pin.sym} 480 2650 0 1 {name=l196 lab=vss}
C {asap7/cwire.sym} 600 2640 0 0 {name=CW6}
C {lab_pin.sym} 600 2630 0 1 {name=l197 lab=phi2_stack}
C {lab_pin.sym} 600 2650 0 1 {name=l198 lab=vss}
C {asap7/cwire.sym} 720 2640 0 0 {name=CW7}
C {lab_pin.sym} 720 2630 0 1 {name=l199 lab=pmirror}
C {lab_pin.sym} 720 2650 0 1 {name=l200 lab=vss}
C {asap7/cwire.sym} 840 2640 0 0 {name=CW8}
C {lab_pin.sym} 840 2630 0 1 {name=l201 lab=refb}
C {lab_pin.sym} 840 2650 0 1 {name=l202 lab=vss}
C {asap7/cwire.sym} 960 2640 0 0 {name=CW9}
C {lab_pin.sym} 960 2630 0 1 {name=l203 lab=swcap}
C {lab_pin.sym} 960 2650 0 1 {name=l204 lab=vss}
C {asap7/cwire.sym} 1080 2640 0 0 {name=CW10}
C {lab_pin.sym} 1080 2630 0 1 {name=l205 lab=tail}
C {lab_pin.sym} 1080 2650 0 1 {name=l206 lab=vss}
T {delay-line tail feed, six units (7.5 ua at 25 c)} 0 2890 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3000 0 0 {name=NPLa model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l208 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 20 3030 0 1 {name=l209 sig_type=std_logic lab=iline}
C {lab_pin.sym} 20 3000 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 3000 0 0 {name=NPLb model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 180 2970 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 3000 0 0 {name=l212 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 180 3030 0 1 {name=l213 sig_type=std_logic lab=iline}
C {lab_pin.sym} 180 3000 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 3000 0 0 {name=NPLc model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 340 2970 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 3000 0 0 {name=l216 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 340 3030 0 1 {name=l217 sig_type=std_logic lab=iline}
C {lab_pin.sym} 340 3000 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 3000 0 0 {name=NPLd model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 500 2970 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 3000 0 0 {name=l220 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 500 3030 0 1 {name=l221 sig_type=std_logic lab=iline}
C {lab_pin.sym} 500 3000 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 640 3000 0 0 {name=NPLe model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 660 2970 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l224 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 660 3030 0 1 {name=l225 sig_type=std_logic lab=iline}
C {lab_pin.sym} 660 3000 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 3000 0 0 {name=NPLf model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 820 2970 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l228 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 820 3030 0 1 {name=l229 sig_type=std_logic lab=iline}
C {lab_pin.sym} 820 3000 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {preset level, 4/7 of the supply: a ratio with no process or temperature
term. 3.4 k thevenin presets c_int within the 48-cycle preset} 0 3130 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 3240 0 0 {name=Rtop value=6k}
C {lab_pin.sym} 0 3210 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3270 0 1 {name=l232 sig_type=std_logic lab=vpre}
C {asap7/res.sym} 160 3240 0 0 {name=Rbot value=8k}
C {lab_pin.sym} 160 3210 0 1 {name=l233 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 160 3270 0 1 {name=l234 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 320 3240 0 0 {name=CWL}
C {lab_pin.sym} 320 3230 0 0 {name=l235 sig_type=std_logic lab=iline}
C {lab_pin.sym} 320 3250 0 0 {name=l236 sig_type=std_logic lab=vss}
