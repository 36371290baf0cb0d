v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 1 {name=p0 lab=x}
C {opin.sym} -200 -560 0 0 {name=p1 lab=line}
C {opin.sym} -200 -520 0 0 {name=p2 lab=t1}
C {opin.sym} -200 -480 0 0 {name=p3 lab=t2}
C {opin.sym} -200 -440 0 0 {name=p4 lab=t3}
C {ipin.sym} -200 -400 0 1 {name=p5 lab=vctrl}
C {ipin.sym} -200 -360 0 1 {name=p6 lab=band0}
C {ipin.sym} -200 -320 0 1 {name=p7 lab=band1}
C {ipin.sym} -200 -280 0 1 {name=p8 lab=band2}
C {ipin.sym} -200 -240 0 1 {name=p9 lab=band3}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p11 lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=Nrp0 model=pmos_slvt l=42n nfin=2}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 -480 0 0 {name=Nrn0 model=nmos_slvt l=42n nfin=1}
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 -480 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -450 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 120 -600 0 0 {name=Nrp1 model=pmos_slvt l=42n nfin=2}
C {lab_pin.sym} 140 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l10 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 -570 0 1 {name=l11 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 120 -480 0 0 {name=Nrn1 model=nmos_slvt l=42n nfin=1}
C {lab_pin.sym} 140 -510 0 1 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 100 -480 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 140 -450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -480 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 -600 0 0 {name=Nrp2 model=pmos_slvt l=42n nfin=2}
C {lab_pin.sym} 260 -630 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -600 0 0 {name=l18 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 -570 0 1 {name=l19 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 -480 0 0 {name=Nrn2 model=nmos_slvt l=42n nfin=1}
C {lab_pin.sym} 260 -510 0 1 {name=l21 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 -480 0 0 {name=l22 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 -450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 360 -600 0 0 {name=Nrp3 model=pmos_slvt l=42n nfin=2}
C {lab_pin.sym} 380 -630 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 -570 0 1 {name=l27 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 360 -480 0 0 {name=Nrn3 model=nmos_slvt l=42n nfin=1}
C {lab_pin.sym} 380 -510 0 1 {name=l29 sig_type=std_logic lab=vp}
C {lab_pin.sym} 340 -480 0 0 {name=l30 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 -450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -480 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 480 -540 0 0 {name=CW1}
C {lab_pin.sym} 480 -550 0 0 {name=l33 sig_type=std_logic lab=vp}
C {lab_pin.sym} 480 -530 0 0 {name=l34 sig_type=std_logic lab=vss}
T {replica, 4 + 4 for matching. a third of one starver
per instance keeps its static current low} 0 -690 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Np1a model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l36 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 230 0 1 {name=l37 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 200 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 380 0 0 {name=Nn1a model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 20 350 0 1 {name=l39 sig_type=std_logic lab=sn1}
C {lab_pin.sym} -20 380 0 0 {name=l40 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l42 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 120 200 0 0 {name=Np1b model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 140 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l44 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 230 0 1 {name=l45 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 140 200 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 120 380 0 0 {name=Nn1b model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 140 350 0 1 {name=l47 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 100 380 0 0 {name=l48 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 140 410 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 380 0 1 {name=l50 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 200 0 0 {name=Np1c model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 260 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l52 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 230 0 1 {name=l53 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 260 200 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 380 0 0 {name=Nn1c model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 260 350 0 1 {name=l55 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 220 380 0 0 {name=l56 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 410 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 380 0 1 {name=l58 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 360 200 0 0 {name=Np1d model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 380 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l60 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 230 0 1 {name=l61 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 380 200 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 360 380 0 0 {name=Nn1d model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 380 350 0 1 {name=l63 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 340 380 0 0 {name=l64 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 410 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=l66 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 200 0 0 {name=Np1e model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 500 170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l68 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 230 0 1 {name=l69 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 500 200 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 380 0 0 {name=Nn1e model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 500 350 0 1 {name=l71 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 460 380 0 0 {name=l72 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 410 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 380 0 1 {name=l74 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=Np1f model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 620 170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l76 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 230 0 1 {name=l77 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 620 200 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 380 0 0 {name=Nn1f model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 620 350 0 1 {name=l79 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 580 380 0 0 {name=l80 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 410 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l82 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 200 0 0 {name=Np1g model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 740 170 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l84 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 230 0 1 {name=l85 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 740 200 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 380 0 0 {name=Nn1g model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 740 350 0 1 {name=l87 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 700 380 0 0 {name=l88 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 410 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 380 0 1 {name=l90 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 840 200 0 0 {name=Np1h model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 860 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l92 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 230 0 1 {name=l93 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 860 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 840 380 0 0 {name=Nn1h model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 860 350 0 1 {name=l95 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 820 380 0 0 {name=l96 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 410 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 380 0 1 {name=l98 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 260 0 0 {name=Ni1p model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 230 0 1 {name=l99 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1000 260 0 0 {name=l100 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 290 0 1 {name=l101 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1040 260 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 340 0 0 {name=Ni1n model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 310 0 1 {name=l103 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 340 0 0 {name=l104 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 370 0 1 {name=l105 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1040 340 0 1 {name=l106 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 220 0 0 {name=CW2}
C {lab_pin.sym} 1120 210 0 0 {name=l107 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1120 230 0 0 {name=l108 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 360 0 0 {name=CW3}
C {lab_pin.sym} 1120 350 0 0 {name=l109 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1120 370 0 0 {name=l110 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1240 230 0 0 {name=C10 value=1.55f}
C {lab_pin.sym} 1240 200 0 0 {name=l111 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 260 0 0 {name=l112 sig_type=std_logic lab=cb10}
C {asap7/nfet.sym} 1220 320 0 0 {name=Ns10 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 290 0 1 {name=l113 sig_type=std_logic lab=cb10}
C {lab_pin.sym} 1200 320 0 0 {name=l114 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1240 350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 320 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1290 290 0 0 {name=CW4}
C {lab_pin.sym} 1290 280 0 0 {name=l117 sig_type=std_logic lab=cb10}
C {lab_pin.sym} 1290 300 0 0 {name=l118 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1380 230 0 0 {name=C11 value=3.1f}
C {lab_pin.sym} 1380 200 0 0 {name=l119 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1380 260 0 0 {name=l120 sig_type=std_logic lab=cb11}
C {asap7/nfet.sym} 1360 320 0 0 {name=Ns11 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 290 0 1 {name=l121 sig_type=std_logic lab=cb11}
C {lab_pin.sym} 1340 320 0 0 {name=l122 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1380 350 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 320 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1430 290 0 0 {name=CW5}
C {lab_pin.sym} 1430 280 0 0 {name=l125 sig_type=std_logic lab=cb11}
C {lab_pin.sym} 1430 300 0 0 {name=l126 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1520 230 0 0 {name=C12 value=6.2f}
C {lab_pin.sym} 1520 200 0 0 {name=l127 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1520 260 0 0 {name=l128 sig_type=std_logic lab=cb12}
C {asap7/nfet.sym} 1500 320 0 0 {name=Ns12 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1520 290 0 1 {name=l129 sig_type=std_logic lab=cb12}
C {lab_pin.sym} 1480 320 0 0 {name=l130 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1520 350 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1570 290 0 0 {name=CW6}
C {lab_pin.sym} 1570 280 0 0 {name=l133 sig_type=std_logic lab=cb12}
C {lab_pin.sym} 1570 300 0 0 {name=l134 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1660 230 0 0 {name=C13 value=12.4f}
C {lab_pin.sym} 1660 200 0 0 {name=l135 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1660 260 0 0 {name=l136 sig_type=std_logic lab=cb13}
C {asap7/nfet.sym} 1640 320 0 0 {name=Ns13 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1660 290 0 1 {name=l137 sig_type=std_logic lab=cb13}
C {lab_pin.sym} 1620 320 0 0 {name=l138 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1660 350 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1710 290 0 0 {name=CW7}
C {lab_pin.sym} 1710 280 0 0 {name=l141 sig_type=std_logic lab=cb13}
C {lab_pin.sym} 1710 300 0 0 {name=l142 sig_type=std_logic lab=vss}
T {starvers split 8 ways against mismatch. slvt at twice
the minimum length starves lightly with less flicker} 0 120 0 0 0.2 0.2 {}
T {inverter about 3x the starvers' current
at 0.40 V, at minimum length for speed} 980 160 0 0 0.2 0.2 {}
T {binary bank switched at the bottom plate, so a closed
bit loads both edges alike and an open plate leaks
only to vss. switch fins scale with the cap} 1220 110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 600 0 0 {name=Np2a model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 20 570 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l144 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 630 0 1 {name=l145 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 20 600 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 780 0 0 {name=Nn2a model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 20 750 0 1 {name=l147 sig_type=std_logic lab=sn2}
C {lab_pin.sym} -20 780 0 0 {name=l148 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 810 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l150 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 120 600 0 0 {name=Np2b model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 140 570 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 600 0 0 {name=l152 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 630 0 1 {name=l153 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 140 600 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 120 780 0 0 {name=Nn2b model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 140 750 0 1 {name=l155 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 100 780 0 0 {name=l156 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 140 810 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 780 0 1 {name=l158 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 600 0 0 {name=Np2c model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 260 570 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l160 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 630 0 1 {name=l161 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 260 600 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 780 0 0 {name=Nn2c model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 260 750 0 1 {name=l163 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 220 780 0 0 {name=l164 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 810 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 780 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 360 600 0 0 {name=Np2d model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 380 570 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 600 0 0 {name=l168 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 630 0 1 {name=l169 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 380 600 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 360 780 0 0 {name=Nn2d model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 380 750 0 1 {name=l171 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 340 780 0 0 {name=l172 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 810 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l174 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 600 0 0 {name=Np2e model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 500 570 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=l176 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 630 0 1 {name=l177 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 500 600 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 780 0 0 {name=Nn2e model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 500 750 0 1 {name=l179 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 460 780 0 0 {name=l180 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 810 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 780 0 1 {name=l182 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 600 0 0 {name=Np2f model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 620 570 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l184 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 630 0 1 {name=l185 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 620 600 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 780 0 0 {name=Nn2f model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 620 750 0 1 {name=l187 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 580 780 0 0 {name=l188 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 810 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 0 1 {name=l190 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 600 0 0 {name=Np2g model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 740 570 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l192 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 630 0 1 {name=l193 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 740 600 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 780 0 0 {name=Nn2g model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 740 750 0 1 {name=l195 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 700 780 0 0 {name=l196 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 810 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l198 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 840 600 0 0 {name=Np2h model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 860 570 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l200 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 630 0 1 {name=l201 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 860 600 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 840 780 0 0 {name=Nn2h model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 860 750 0 1 {name=l203 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 820 780 0 0 {name=l204 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 810 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l206 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 660 0 0 {name=Ni2p model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 630 0 1 {name=l207 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1000 660 0 0 {name=l208 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1040 690 0 1 {name=l209 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1040 660 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 740 0 0 {name=Ni2n model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 710 0 1 {name=l211 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1000 740 0 0 {name=l212 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1040 770 0 1 {name=l213 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1040 740 0 1 {name=l214 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 620 0 0 {name=CW8}
C {lab_pin.sym} 1120 610 0 0 {name=l215 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1120 630 0 0 {name=l216 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 760 0 0 {name=CW9}
C {lab_pin.sym} 1120 750 0 0 {name=l217 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1120 770 0 0 {name=l218 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1240 630 0 0 {name=C20 value=1.55f}
C {lab_pin.sym} 1240 600 0 0 {name=l219 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1240 660 0 0 {name=l220 sig_type=std_logic lab=cb20}
C {asap7/nfet.sym} 1220 720 0 0 {name=Ns20 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 690 0 1 {name=l221 sig_type=std_logic lab=cb20}
C {lab_pin.sym} 1200 720 0 0 {name=l222 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1240 750 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 720 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1290 690 0 0 {name=CW10}
C {lab_pin.sym} 1290 680 0 0 {name=l225 sig_type=std_logic lab=cb20}
C {lab_pin.sym} 1290 700 0 0 {name=l226 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1380 630 0 0 {name=C21 value=3.1f}
C {lab_pin.sym} 1380 600 0 0 {name=l227 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1380 660 0 0 {name=l228 sig_type=std_logic lab=cb21}
C {asap7/nfet.sym} 1360 720 0 0 {name=Ns21 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 690 0 1 {name=l229 sig_type=std_logic lab=cb21}
C {lab_pin.sym} 1340 720 0 0 {name=l230 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1380 750 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 720 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1430 690 0 0 {name=CW11}
C {lab_pin.sym} 1430 680 0 0 {name=l233 sig_type=std_logic lab=cb21}
C {lab_pin.sym} 1430 700 0 0 {name=l234 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1520 630 0 0 {name=C22 value=6.2f}
C {lab_pin.sym} 1520 600 0 0 {name=l235 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1520 660 0 0 {name=l236 sig_type=std_logic lab=cb22}
C {asap7/nfet.sym} 1500 720 0 0 {name=Ns22 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1520 690 0 1 {name=l237 sig_type=std_logic lab=cb22}
C {lab_pin.sym} 1480 720 0 0 {name=l238 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1520 750 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 720 0 1 {name=l240 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1570 690 0 0 {name=CW12}
C {lab_pin.sym} 1570 680 0 0 {name=l241 sig_type=std_logic lab=cb22}
C {lab_pin.sym} 1570 700 0 0 {name=l242 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1660 630 0 0 {name=C23 value=12.4f}
C {lab_pin.sym} 1660 600 0 0 {name=l243 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1660 660 0 0 {name=l244 sig_type=std_logic lab=cb23}
C {asap7/nfet.sym} 1640 720 0 0 {name=Ns23 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1660 690 0 1 {name=l245 sig_type=std_logic lab=cb23}
C {lab_pin.sym} 1620 720 0 0 {name=l246 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1660 750 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 720 0 1 {name=l248 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1710 690 0 0 {name=CW13}
C {lab_pin.sym} 1710 680 0 0 {name=l249 sig_type=std_logic lab=cb23}
C {lab_pin.sym} 1710 700 0 0 {name=l250 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1000 0 0 {name=Np3a model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 20 970 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l252 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1030 0 1 {name=l253 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 20 1000 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 1180 0 0 {name=Nn3a model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 20 1150 0 1 {name=l255 sig_type=std_logic lab=sn3}
C {lab_pin.sym} -20 1180 0 0 {name=l256 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1210 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l258 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 120 1000 0 0 {name=Np3b model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 140 970 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1000 0 0 {name=l260 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 1030 0 1 {name=l261 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 140 1000 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 120 1180 0 0 {name=Nn3b model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 140 1150 0 1 {name=l263 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 100 1180 0 0 {name=l264 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 140 1210 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1180 0 1 {name=l266 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 1000 0 0 {name=Np3c model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 260 970 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l268 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 1030 0 1 {name=l269 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 260 1000 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 1180 0 0 {name=Nn3c model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 260 1150 0 1 {name=l271 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 220 1180 0 0 {name=l272 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 1210 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1180 0 1 {name=l274 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 360 1000 0 0 {name=Np3d model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 380 970 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1000 0 0 {name=l276 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 1030 0 1 {name=l277 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 380 1000 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 360 1180 0 0 {name=Nn3d model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 380 1150 0 1 {name=l279 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 340 1180 0 0 {name=l280 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 1210 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1180 0 1 {name=l282 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 1000 0 0 {name=Np3e model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 500 970 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1000 0 0 {name=l284 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 1030 0 1 {name=l285 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 500 1000 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 1180 0 0 {name=Nn3e model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 500 1150 0 1 {name=l287 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 460 1180 0 0 {name=l288 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 1210 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1180 0 1 {name=l290 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 1000 0 0 {name=Np3f model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 620 970 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l292 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 1030 0 1 {name=l293 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 620 1000 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 1180 0 0 {name=Nn3f model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 620 1150 0 1 {name=l295 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 580 1180 0 0 {name=l296 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 1210 0 1 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1180 0 1 {name=l298 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 1000 0 0 {name=Np3g model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 740 970 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l300 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 1030 0 1 {name=l301 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 740 1000 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 1180 0 0 {name=Nn3g model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 740 1150 0 1 {name=l303 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 700 1180 0 0 {name=l304 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 1210 0 1 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1180 0 1 {name=l306 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 840 1000 0 0 {name=Np3h model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 860 970 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l308 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 1030 0 1 {name=l309 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 860 1000 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 840 1180 0 0 {name=Nn3h model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 860 1150 0 1 {name=l311 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 820 1180 0 0 {name=l312 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 1210 0 1 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1180 0 1 {name=l314 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 1060 0 0 {name=Ni3p model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 1030 0 1 {name=l315 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1000 1060 0 0 {name=l316 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1040 1090 0 1 {name=l317 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1040 1060 0 1 {name=l318 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 1140 0 0 {name=Ni3n model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 1110 0 1 {name=l319 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1000 1140 0 0 {name=l320 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1040 1170 0 1 {name=l321 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1040 1140 0 1 {name=l322 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 1020 0 0 {name=CW14}
C {lab_pin.sym} 1120 1010 0 0 {name=l323 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1120 1030 0 0 {name=l324 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 1160 0 0 {name=CW15}
C {lab_pin.sym} 1120 1150 0 0 {name=l325 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1120 1170 0 0 {name=l326 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1240 1030 0 0 {name=C30 value=1.55f}
C {lab_pin.sym} 1240 1000 0 0 {name=l327 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1240 1060 0 0 {name=l328 sig_type=std_logic lab=cb30}
C {asap7/nfet.sym} 1220 1120 0 0 {name=Ns30 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1090 0 1 {name=l329 sig_type=std_logic lab=cb30}
C {lab_pin.sym} 1200 1120 0 0 {name=l330 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1240 1150 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1120 0 1 {name=l332 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1290 1090 0 0 {name=CW16}
C {lab_pin.sym} 1290 1080 0 0 {name=l333 sig_type=std_logic lab=cb30}
C {lab_pin.sym} 1290 1100 0 0 {name=l334 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1380 1030 0 0 {name=C31 value=3.1f}
C {lab_pin.sym} 1380 1000 0 0 {name=l335 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1380 1060 0 0 {name=l336 sig_type=std_logic lab=cb31}
C {asap7/nfet.sym} 1360 1120 0 0 {name=Ns31 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 1090 0 1 {name=l337 sig_type=std_logic lab=cb31}
C {lab_pin.sym} 1340 1120 0 0 {name=l338 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1380 1150 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1120 0 1 {name=l340 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1430 1090 0 0 {name=CW17}
C {lab_pin.sym} 1430 1080 0 0 {name=l341 sig_type=std_logic lab=cb31}
C {lab_pin.sym} 1430 1100 0 0 {name=l342 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1520 1030 0 0 {name=C32 value=6.2f}
C {lab_pin.sym} 1520 1000 0 0 {name=l343 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1520 1060 0 0 {name=l344 sig_type=std_logic lab=cb32}
C {asap7/nfet.sym} 1500 1120 0 0 {name=Ns32 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1520 1090 0 1 {name=l345 sig_type=std_logic lab=cb32}
C {lab_pin.sym} 1480 1120 0 0 {name=l346 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1520 1150 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1120 0 1 {name=l348 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1570 1090 0 0 {name=CW18}
C {lab_pin.sym} 1570 1080 0 0 {name=l349 sig_type=std_logic lab=cb32}
C {lab_pin.sym} 1570 1100 0 0 {name=l350 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1660 1030 0 0 {name=C33 value=12.4f}
C {lab_pin.sym} 1660 1000 0 0 {name=l351 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1660 1060 0 0 {name=l352 sig_type=std_logic lab=cb33}
C {asap7/nfet.sym} 1640 1120 0 0 {name=Ns33 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1660 1090 0 1 {name=l353 sig_type=std_logic lab=cb33}
C {lab_pin.sym} 1620 1120 0 0 {name=l354 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1660 1150 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1120 0 1 {name=l356 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1710 1090 0 0 {name=CW19}
C {lab_pin.sym} 1710 1080 0 0 {name=l357 sig_type=std_logic lab=cb33}
C {lab_pin.sym} 1710 1100 0 0 {name=l358 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 0 1400 0 0 {name=Np4a model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 20 1370 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l360 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1430 0 1 {name=l361 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 20 1400 0 1 {name=l362 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 1580 0 0 {name=Nn4a model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 20 1550 0 1 {name=l363 sig_type=std_logic lab=sn4}
C {lab_pin.sym} -20 1580 0 0 {name=l364 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1610 0 1 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1580 0 1 {name=l366 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 120 1400 0 0 {name=Np4b model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 140 1370 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1400 0 0 {name=l368 sig_type=std_logic lab=vp}
C {lab_pin.sym} 140 1430 0 1 {name=l369 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 140 1400 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 120 1580 0 0 {name=Nn4b model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 140 1550 0 1 {name=l371 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 100 1580 0 0 {name=l372 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 140 1610 0 1 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1580 0 1 {name=l374 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 240 1400 0 0 {name=Np4c model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 260 1370 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l376 sig_type=std_logic lab=vp}
C {lab_pin.sym} 260 1430 0 1 {name=l377 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 260 1400 0 1 {name=l378 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 1580 0 0 {name=Nn4c model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 260 1550 0 1 {name=l379 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 220 1580 0 0 {name=l380 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 1610 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1580 0 1 {name=l382 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 360 1400 0 0 {name=Np4d model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 380 1370 0 1 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1400 0 0 {name=l384 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 1430 0 1 {name=l385 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 380 1400 0 1 {name=l386 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 360 1580 0 0 {name=Nn4d model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 380 1550 0 1 {name=l387 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 340 1580 0 0 {name=l388 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 1610 0 1 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1580 0 1 {name=l390 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 480 1400 0 0 {name=Np4e model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 500 1370 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1400 0 0 {name=l392 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 1430 0 1 {name=l393 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 500 1400 0 1 {name=l394 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 1580 0 0 {name=Nn4e model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 500 1550 0 1 {name=l395 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 460 1580 0 0 {name=l396 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 1610 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1580 0 1 {name=l398 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 600 1400 0 0 {name=Np4f model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 620 1370 0 1 {name=l399 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l400 sig_type=std_logic lab=vp}
C {lab_pin.sym} 620 1430 0 1 {name=l401 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 620 1400 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 600 1580 0 0 {name=Nn4f model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 620 1550 0 1 {name=l403 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 580 1580 0 0 {name=l404 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 1610 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1580 0 1 {name=l406 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 1400 0 0 {name=Np4g model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 740 1370 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1400 0 0 {name=l408 sig_type=std_logic lab=vp}
C {lab_pin.sym} 740 1430 0 1 {name=l409 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 740 1400 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 1580 0 0 {name=Nn4g model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 740 1550 0 1 {name=l411 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 700 1580 0 0 {name=l412 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 740 1610 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1580 0 1 {name=l414 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 840 1400 0 0 {name=Np4h model=pmos_slvt l=42n nfin=6}
C {lab_pin.sym} 860 1370 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l416 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 1430 0 1 {name=l417 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 860 1400 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 840 1580 0 0 {name=Nn4h model=nmos_slvt l=42n nfin=3}
C {lab_pin.sym} 860 1550 0 1 {name=l419 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 820 1580 0 0 {name=l420 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 1610 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1580 0 1 {name=l422 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 1460 0 0 {name=Ni4p model=pmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 1430 0 1 {name=l423 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1000 1460 0 0 {name=l424 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1040 1490 0 1 {name=l425 sig_type=std_logic lab=line}
C {lab_pin.sym} 1040 1460 0 1 {name=l426 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 1540 0 0 {name=Ni4n model=nmos_lvt l=21n nfin=24}
C {lab_pin.sym} 1040 1510 0 1 {name=l427 sig_type=std_logic lab=line}
C {lab_pin.sym} 1000 1540 0 0 {name=l428 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1040 1570 0 1 {name=l429 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 1040 1540 0 1 {name=l430 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 1420 0 0 {name=CW20}
C {lab_pin.sym} 1120 1410 0 0 {name=l431 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 1120 1430 0 0 {name=l432 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1120 1560 0 0 {name=CW21}
C {lab_pin.sym} 1120 1550 0 0 {name=l433 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 1120 1570 0 0 {name=l434 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1240 1430 0 0 {name=C40 value=1.55f}
C {lab_pin.sym} 1240 1400 0 0 {name=l435 sig_type=std_logic lab=line}
C {lab_pin.sym} 1240 1460 0 0 {name=l436 sig_type=std_logic lab=cb40}
C {asap7/nfet.sym} 1220 1520 0 0 {name=Ns40 model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 1490 0 1 {name=l437 sig_type=std_logic lab=cb40}
C {lab_pin.sym} 1200 1520 0 0 {name=l438 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1240 1550 0 1 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1520 0 1 {name=l440 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1290 1490 0 0 {name=CW22}
C {lab_pin.sym} 1290 1480 0 0 {name=l441 sig_type=std_logic lab=cb40}
C {lab_pin.sym} 1290 1500 0 0 {name=l442 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1380 1430 0 0 {name=C41 value=3.1f}
C {lab_pin.sym} 1380 1400 0 0 {name=l443 sig_type=std_logic lab=line}
C {lab_pin.sym} 1380 1460 0 0 {name=l444 sig_type=std_logic lab=cb41}
C {asap7/nfet.sym} 1360 1520 0 0 {name=Ns41 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1380 1490 0 1 {name=l445 sig_type=std_logic lab=cb41}
C {lab_pin.sym} 1340 1520 0 0 {name=l446 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1380 1550 0 1 {name=l447 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1520 0 1 {name=l448 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1430 1490 0 0 {name=CW23}
C {lab_pin.sym} 1430 1480 0 0 {name=l449 sig_type=std_logic lab=cb41}
C {lab_pin.sym} 1430 1500 0 0 {name=l450 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1520 1430 0 0 {name=C42 value=6.2f}
C {lab_pin.sym} 1520 1400 0 0 {name=l451 sig_type=std_logic lab=line}
C {lab_pin.sym} 1520 1460 0 0 {name=l452 sig_type=std_logic lab=cb42}
C {asap7/nfet.sym} 1500 1520 0 0 {name=Ns42 model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1520 1490 0 1 {name=l453 sig_type=std_logic lab=cb42}
C {lab_pin.sym} 1480 1520 0 0 {name=l454 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1520 1550 0 1 {name=l455 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1520 0 1 {name=l456 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1570 1490 0 0 {name=CW24}
C {lab_pin.sym} 1570 1480 0 0 {name=l457 sig_type=std_logic lab=cb42}
C {lab_pin.sym} 1570 1500 0 0 {name=l458 sig_type=std_logic lab=vss}
C {asap7/cap.sym} 1660 1430 0 0 {name=C43 value=12.4f}
C {lab_pin.sym} 1660 1400 0 0 {name=l459 sig_type=std_logic lab=line}
C {lab_pin.sym} 1660 1460 0 0 {name=l460 sig_type=std_logic lab=cb43}
C {asap7/nfet.sym} 1640 1520 0 0 {name=Ns43 model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1660 1490 0 1 {name=l461 sig_type=std_logic lab=cb43}
C {lab_pin.sym} 1620 1520 0 0 {name=l462 sig_type=std_logic lab=band3}
C {lab_pin.sym} 1660 1550 0 1 {name=l463 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1520 0 1 {name=l464 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 1710 1490 0 0 {name=CW25}
C {lab_pin.sym} 1710 1480 0 0 {name=l465 sig_type=std_logic lab=cb43}
C {lab_pin.sym} 1710 1500 0 0 {name=l466 sig_type=std_logic lab=vss}
