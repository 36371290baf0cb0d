v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 1 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 1 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {ipin.sym} -300 120 0 1 {name=p4 lab=ibias}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {ibias diode and tail, 2 x 1 fin 84n each: a looser gm/id keeps the tail within about 20 %} 0 -90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nbiasa model=nmos_lvt l=84n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 160 0 0 0 {name=Nbiasb model=nmos_lvt l=84n nfin=1}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 320 0 0 0 {name=Ntaila model=nmos_lvt l=84n nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=Ntailb model=nmos_lvt l=84n nfin=1}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 500 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=vss}
T {input pair, 16 x 1 fin a side, lvt 42n weakly inverted so the tail keeps 70 mv at 0.3 v in} 0 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Ninpa model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 160 200 0 0 {name=Ninpb model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 180 170 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 140 200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 180 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 180 200 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 320 200 0 0 {name=Ninpc model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 340 170 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 340 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 340 200 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 480 200 0 0 {name=Ninpd model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 500 170 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 500 230 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 500 200 0 1 {name=l32 lab=vss}
C {asap7/nfet.sym} 640 200 0 0 {name=Ninpe model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 660 170 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=vss}
C {asap7/nfet.sym} 800 200 0 0 {name=Ninpf model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=mirror}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
C {asap7/nfet.sym} 960 200 0 0 {name=Ninpg model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 980 170 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 980 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 980 200 0 1 {name=l44 lab=vss}
C {asap7/nfet.sym} 1120 200 0 0 {name=Ninph model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1140 170 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 1100 200 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1140 230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1140 200 0 1 {name=l48 lab=vss}
C {asap7/nfet.sym} 1280 200 0 0 {name=Ninpi model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1300 170 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 1260 200 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1300 230 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1300 200 0 1 {name=l52 lab=vss}
C {asap7/nfet.sym} 1440 200 0 0 {name=Ninpj model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1460 170 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} 1420 200 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 1460 230 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1460 200 0 1 {name=l56 lab=vss}
C {asap7/nfet.sym} 1600 200 0 0 {name=Ninpk model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1620 170 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1620 230 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1620 200 0 1 {name=l60 lab=vss}
C {asap7/nfet.sym} 1760 200 0 0 {name=Ninpl model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1780 170 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1740 200 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 1780 230 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1780 200 0 1 {name=l64 lab=vss}
C {asap7/nfet.sym} 1920 200 0 0 {name=Ninpm model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 1940 170 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 1900 200 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 1940 230 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1940 200 0 1 {name=l68 lab=vss}
C {asap7/nfet.sym} 2080 200 0 0 {name=Ninpn model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2100 170 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 2060 200 0 0 {name=l70 lab=inp}
C {lab_pin.sym} 2100 230 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 2100 200 0 1 {name=l72 lab=vss}
C {asap7/nfet.sym} 2240 200 0 0 {name=Ninpo model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2260 170 0 1 {name=l73 lab=mirror}
C {lab_pin.sym} 2220 200 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 2260 230 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 2260 200 0 1 {name=l76 lab=vss}
C {asap7/nfet.sym} 2400 200 0 0 {name=Ninpp model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2420 170 0 1 {name=l77 lab=mirror}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 2420 230 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 2420 200 0 1 {name=l80 lab=vss}
C {asap7/nfet.sym} 2560 200 0 0 {name=Ninna model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2580 170 0 1 {name=l81 lab=out}
C {lab_pin.sym} 2540 200 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 2580 230 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 2580 200 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 2720 200 0 0 {name=Ninnb model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2740 170 0 1 {name=l85 lab=out}
C {lab_pin.sym} 2700 200 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 2740 230 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 2740 200 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 2880 200 0 0 {name=Ninnc model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 2900 170 0 1 {name=l89 lab=out}
C {lab_pin.sym} 2860 200 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 2900 230 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 2900 200 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 3040 200 0 0 {name=Ninnd model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3060 170 0 1 {name=l93 lab=out}
C {lab_pin.sym} 3020 200 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 3060 230 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 3060 200 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 3200 200 0 0 {name=Ninne model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3220 170 0 1 {name=l97 lab=out}
C {lab_pin.sym} 3180 200 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 3220 230 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 3220 200 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 3360 200 0 0 {name=Ninnf model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3380 170 0 1 {name=l101 lab=out}
C {lab_pin.sym} 3340 200 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 3380 230 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 3380 200 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 3520 200 0 0 {name=Ninng model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3540 170 0 1 {name=l105 lab=out}
C {lab_pin.sym} 3500 200 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 3540 230 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 3540 200 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 3680 200 0 0 {name=Ninnh model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3700 170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 3660 200 0 0 {name=l110 lab=inn}
C {lab_pin.sym} 3700 230 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 3700 200 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 3840 200 0 0 {name=Ninni model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 3860 170 0 1 {name=l113 lab=out}
C {lab_pin.sym} 3820 200 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 3860 230 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 3860 200 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 4000 200 0 0 {name=Ninnj model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4020 170 0 1 {name=l117 lab=out}
C {lab_pin.sym} 3980 200 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 4020 230 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 4020 200 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 4160 200 0 0 {name=Ninnk model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4180 170 0 1 {name=l121 lab=out}
C {lab_pin.sym} 4140 200 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 4180 230 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 4180 200 0 1 {name=l124 lab=vss}
C {asap7/nfet.sym} 4320 200 0 0 {name=Ninnl model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4340 170 0 1 {name=l125 lab=out}
C {lab_pin.sym} 4300 200 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 4340 230 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 4340 200 0 1 {name=l128 lab=vss}
C {asap7/nfet.sym} 4480 200 0 0 {name=Ninnm model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4500 170 0 1 {name=l129 lab=out}
C {lab_pin.sym} 4460 200 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 4500 230 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 4500 200 0 1 {name=l132 lab=vss}
C {asap7/nfet.sym} 4640 200 0 0 {name=Ninnn model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4660 170 0 1 {name=l133 lab=out}
C {lab_pin.sym} 4620 200 0 0 {name=l134 lab=inn}
C {lab_pin.sym} 4660 230 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 4660 200 0 1 {name=l136 lab=vss}
C {asap7/nfet.sym} 4800 200 0 0 {name=Ninno model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4820 170 0 1 {name=l137 lab=out}
C {lab_pin.sym} 4780 200 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 4820 230 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 4820 200 0 1 {name=l140 lab=vss}
C {asap7/nfet.sym} 4960 200 0 0 {name=Ninnp model=nmos_lvt l=42n nfin=1}
C {lab_pin.sym} 4980 170 0 1 {name=l141 lab=out}
C {lab_pin.sym} 4940 200 0 0 {name=l142 lab=inn}
C {lab_pin.sym} 4980 230 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 4980 200 0 1 {name=l144 lab=vss}
T {loads, 4 x 1 slvt fin a side on 21k, which puts the mirror near the vpg that the pump needs, so both drains sit alike} 0 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=Nmirrora model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l145 lab=smirror}
C {lab_pin.sym} -20 400 0 0 {name=l146 lab=mirror}
C {lab_pin.sym} 20 430 0 1 {name=l147 lab=mirror}
C {lab_pin.sym} 20 400 0 1 {name=l148 lab=vdd}
C {asap7/pfet.sym} 160 400 0 0 {name=Nmirrorb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 180 370 0 1 {name=l149 lab=smirror}
C {lab_pin.sym} 140 400 0 0 {name=l150 lab=mirror}
C {lab_pin.sym} 180 430 0 1 {name=l151 lab=mirror}
C {lab_pin.sym} 180 400 0 1 {name=l152 lab=vdd}
C {asap7/pfet.sym} 320 400 0 0 {name=Nmirrorc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 340 370 0 1 {name=l153 lab=smirror}
C {lab_pin.sym} 300 400 0 0 {name=l154 lab=mirror}
C {lab_pin.sym} 340 430 0 1 {name=l155 lab=mirror}
C {lab_pin.sym} 340 400 0 1 {name=l156 lab=vdd}
C {asap7/pfet.sym} 480 400 0 0 {name=Nmirrord model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 500 370 0 1 {name=l157 lab=smirror}
C {lab_pin.sym} 460 400 0 0 {name=l158 lab=mirror}
C {lab_pin.sym} 500 430 0 1 {name=l159 lab=mirror}
C {lab_pin.sym} 500 400 0 1 {name=l160 lab=vdd}
C {asap7/res.sym} 640 400 0 0 {name=Rmirror value=21k}
C {lab_pin.sym} 640 370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 640 430 0 0 {name=l162 lab=smirror}
C {asap7/pfet.sym} 800 400 0 0 {name=Nloada model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l163 lab=sout}
C {lab_pin.sym} 780 400 0 0 {name=l164 lab=mirror}
C {lab_pin.sym} 820 430 0 1 {name=l165 lab=out}
C {lab_pin.sym} 820 400 0 1 {name=l166 lab=vdd}
C {asap7/pfet.sym} 960 400 0 0 {name=Nloadb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 980 370 0 1 {name=l167 lab=sout}
C {lab_pin.sym} 940 400 0 0 {name=l168 lab=mirror}
C {lab_pin.sym} 980 430 0 1 {name=l169 lab=out}
C {lab_pin.sym} 980 400 0 1 {name=l170 lab=vdd}
C {asap7/pfet.sym} 1120 400 0 0 {name=Nloadc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1140 370 0 1 {name=l171 lab=sout}
C {lab_pin.sym} 1100 400 0 0 {name=l172 lab=mirror}
C {lab_pin.sym} 1140 430 0 1 {name=l173 lab=out}
C {lab_pin.sym} 1140 400 0 1 {name=l174 lab=vdd}
C {asap7/pfet.sym} 1280 400 0 0 {name=Nloadd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1300 370 0 1 {name=l175 lab=sout}
C {lab_pin.sym} 1260 400 0 0 {name=l176 lab=mirror}
C {lab_pin.sym} 1300 430 0 1 {name=l177 lab=out}
C {lab_pin.sym} 1300 400 0 1 {name=l178 lab=vdd}
C {asap7/res.sym} 1440 400 0 0 {name=Rout value=21k}
C {lab_pin.sym} 1440 370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1440 430 0 0 {name=l180 lab=sout}
T {wire load} 0 510 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 600 0 0 {name=CW1}
C {lab_pin.sym} 0 590 0 0 {name=l181 lab=mirror}
C {lab_pin.sym} 0 610 0 0 {name=l182 lab=vss}
C {asap7/cwire.sym} 80 600 0 0 {name=CW2}
C {lab_pin.sym} 80 590 0 0 {name=l183 lab=smirror}
C {lab_pin.sym} 80 610 0 0 {name=l184 lab=vss}
C {asap7/cwire.sym} 160 600 0 0 {name=CW3}
C {lab_pin.sym} 160 590 0 0 {name=l185 lab=sout}
C {lab_pin.sym} 160 610 0 0 {name=l186 lab=vss}
C {asap7/cwire.sym} 240 600 0 0 {name=CW4}
C {lab_pin.sym} 240 590 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 240 610 0 0 {name=l188 lab=vss}
