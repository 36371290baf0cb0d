v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -200 0 0 {name=p1 lab=clk_out}
C {opin.sym} 2160 -200 0 0 {name=p2 lab=mon_clk}
C {iopin.sym} -320 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -320 -120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} -200 0 0 0 {name=Npi model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} -220 0 0 0 {name=l1 lab=clk_out}
C {lab_pin.sym} -180 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -180 -30 0 1 {name=l3 lab=vdd}
N -180 30 -180 40 {lab=clkb}
N -180 40 -180 50 {lab=clkb}
N -180 40 -150 40 {lab=clkb}
C {lab_pin.sym} -150 40 0 1 {name=l4 lab=clkb}
C {asap7/nfet.sym} -200 80 0 0 {name=Nni model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} -220 80 0 0 {name=l5 lab=clk_out}
C {lab_pin.sym} -180 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -180 110 0 1 {name=l7 lab=vss}
C {asap7/pfet.sym} 100 0 0 0 {name=Np1a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=div2}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -30 0 1 {name=l10 lab=vdd}
N 120 30 120 40 {lab=pa1}
N 120 40 120 50 {lab=pa1}
N 120 40 150 40 {lab=pa1}
C {lab_pin.sym} 150 40 0 1 {name=l11 lab=pa1}
C {asap7/pfet.sym} 100 80 0 0 {name=Np1b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 80 80 0 0 {name=l12 lab=clkb}
C {lab_pin.sym} 120 80 0 1 {name=l13 lab=vdd}
N 120 110 120 120 {lab=a1}
N 120 120 120 130 {lab=a1}
N 120 120 150 120 {lab=a1}
C {lab_pin.sym} 150 120 0 1 {name=l14 lab=a1}
C {asap7/nfet.sym} 100 160 0 0 {name=Nn1a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 80 160 0 0 {name=l15 lab=div2}
C {lab_pin.sym} 120 160 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=Np1c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l20 lab=vdd}
N 320 30 320 40 {lab=b1}
N 320 40 320 50 {lab=b1}
N 320 40 350 40 {lab=b1}
C {lab_pin.sym} 350 40 0 1 {name=l21 lab=b1}
C {asap7/nfet.sym} 300 80 0 0 {name=Nn1b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 280 80 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 320 80 0 1 {name=l23 lab=vss}
N 320 110 320 120 {lab=nb1}
N 320 120 320 130 {lab=nb1}
N 320 120 350 120 {lab=nb1}
C {lab_pin.sym} 350 120 0 1 {name=l24 lab=nb1}
C {asap7/nfet.sym} 300 160 0 0 {name=Nn1c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 280 160 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 320 160 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 190 0 1 {name=l27 lab=vss}
C {asap7/pfet.sym} 500 0 0 0 {name=Np1d model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 520 0 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 -30 0 1 {name=l30 lab=vdd}
N 520 30 520 40 {lab=div2}
N 520 40 520 50 {lab=div2}
N 520 40 550 40 {lab=div2}
C {lab_pin.sym} 550 40 0 1 {name=l31 lab=div2}
C {asap7/nfet.sym} 500 80 0 0 {name=Nn1d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 480 80 0 0 {name=l32 lab=clkb}
C {lab_pin.sym} 520 80 0 1 {name=l33 lab=vss}
N 520 110 520 120 {lab=nq1}
N 520 120 520 130 {lab=nq1}
N 520 120 550 120 {lab=nq1}
C {lab_pin.sym} 550 120 0 1 {name=l34 lab=nq1}
C {asap7/nfet.sym} 500 160 0 0 {name=Nn1e model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 480 160 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 520 160 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 520 190 0 1 {name=l37 lab=vss}
C {asap7/cwire.sym} 100 300 0 0 {name=CWpa1}
C {lab_pin.sym} 100 290 0 0 {name=l38 lab=pa1}
C {lab_pin.sym} 100 310 0 0 {name=l39 lab=vss}
C {asap7/cwire.sym} 200 300 0 0 {name=CWa1}
C {lab_pin.sym} 200 290 0 0 {name=l40 lab=a1}
C {lab_pin.sym} 200 310 0 0 {name=l41 lab=vss}
C {asap7/cwire.sym} 300 300 0 0 {name=CWb1}
C {lab_pin.sym} 300 290 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 300 310 0 0 {name=l43 lab=vss}
C {asap7/cwire.sym} 400 300 0 0 {name=CWnb1}
C {lab_pin.sym} 400 290 0 0 {name=l44 lab=nb1}
C {lab_pin.sym} 400 310 0 0 {name=l45 lab=vss}
C {asap7/cwire.sym} 500 300 0 0 {name=CWnq1}
C {lab_pin.sym} 500 290 0 0 {name=l46 lab=nq1}
C {lab_pin.sym} 500 310 0 0 {name=l47 lab=vss}
C {asap7/pfet.sym} 700 0 0 0 {name=Np2a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=div4}
C {lab_pin.sym} 720 0 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l50 lab=vdd}
N 720 30 720 40 {lab=pa2}
N 720 40 720 50 {lab=pa2}
N 720 40 750 40 {lab=pa2}
C {lab_pin.sym} 750 40 0 1 {name=l51 lab=pa2}
C {asap7/pfet.sym} 700 80 0 0 {name=Np2b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 680 80 0 0 {name=l52 lab=div2}
C {lab_pin.sym} 720 80 0 1 {name=l53 lab=vdd}
N 720 110 720 120 {lab=a2}
N 720 120 720 130 {lab=a2}
N 720 120 750 120 {lab=a2}
C {lab_pin.sym} 750 120 0 1 {name=l54 lab=a2}
C {asap7/nfet.sym} 700 160 0 0 {name=Nn2a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 680 160 0 0 {name=l55 lab=div4}
C {lab_pin.sym} 720 160 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 720 190 0 1 {name=l57 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=Np2c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=div2}
C {lab_pin.sym} 920 0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l60 lab=vdd}
N 920 30 920 40 {lab=b2}
N 920 40 920 50 {lab=b2}
N 920 40 950 40 {lab=b2}
C {lab_pin.sym} 950 40 0 1 {name=l61 lab=b2}
C {asap7/nfet.sym} 900 80 0 0 {name=Nn2b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 880 80 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 920 80 0 1 {name=l63 lab=vss}
N 920 110 920 120 {lab=nb2}
N 920 120 920 130 {lab=nb2}
N 920 120 950 120 {lab=nb2}
C {lab_pin.sym} 950 120 0 1 {name=l64 lab=nb2}
C {asap7/nfet.sym} 900 160 0 0 {name=Nn2c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 880 160 0 0 {name=l65 lab=div2}
C {lab_pin.sym} 920 160 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 920 190 0 1 {name=l67 lab=vss}
C {asap7/pfet.sym} 1100 0 0 0 {name=Np2d model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1080 0 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 1120 0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1120 -30 0 1 {name=l70 lab=vdd}
N 1120 30 1120 40 {lab=div4}
N 1120 40 1120 50 {lab=div4}
N 1120 40 1150 40 {lab=div4}
C {lab_pin.sym} 1150 40 0 1 {name=l71 lab=div4}
C {asap7/nfet.sym} 1100 80 0 0 {name=Nn2d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1080 80 0 0 {name=l72 lab=div2}
C {lab_pin.sym} 1120 80 0 1 {name=l73 lab=vss}
N 1120 110 1120 120 {lab=nq2}
N 1120 120 1120 130 {lab=nq2}
N 1120 120 1150 120 {lab=nq2}
C {lab_pin.sym} 1150 120 0 1 {name=l74 lab=nq2}
C {asap7/nfet.sym} 1100 160 0 0 {name=Nn2e model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1080 160 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 1120 160 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1120 190 0 1 {name=l77 lab=vss}
C {asap7/cwire.sym} 700 300 0 0 {name=CWpa2}
C {lab_pin.sym} 700 290 0 0 {name=l78 lab=pa2}
C {lab_pin.sym} 700 310 0 0 {name=l79 lab=vss}
C {asap7/cwire.sym} 800 300 0 0 {name=CWa2}
C {lab_pin.sym} 800 290 0 0 {name=l80 lab=a2}
C {lab_pin.sym} 800 310 0 0 {name=l81 lab=vss}
C {asap7/cwire.sym} 900 300 0 0 {name=CWb2}
C {lab_pin.sym} 900 290 0 0 {name=l82 lab=b2}
C {lab_pin.sym} 900 310 0 0 {name=l83 lab=vss}
C {asap7/cwire.sym} 1000 300 0 0 {name=CWnb2}
C {lab_pin.sym} 1000 290 0 0 {name=l84 lab=nb2}
C {lab_pin.sym} 1000 310 0 0 {name=l85 lab=vss}
C {asap7/cwire.sym} 1100 300 0 0 {name=CWnq2}
C {lab_pin.sym} 1100 290 0 0 {name=l86 lab=nq2}
C {lab_pin.sym} 1100 310 0 0 {name=l87 lab=vss}
C {asap7/pfet.sym} 1300 0 0 0 {name=Np3a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1280 0 0 0 {name=l88 lab=div8}
C {lab_pin.sym} 1320 0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 -30 0 1 {name=l90 lab=vdd}
N 1320 30 1320 40 {lab=pa3}
N 1320 40 1320 50 {lab=pa3}
N 1320 40 1350 40 {lab=pa3}
C {lab_pin.sym} 1350 40 0 1 {name=l91 lab=pa3}
C {asap7/pfet.sym} 1300 80 0 0 {name=Np3b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1280 80 0 0 {name=l92 lab=div4}
C {lab_pin.sym} 1320 80 0 1 {name=l93 lab=vdd}
N 1320 110 1320 120 {lab=a3}
N 1320 120 1320 130 {lab=a3}
N 1320 120 1350 120 {lab=a3}
C {lab_pin.sym} 1350 120 0 1 {name=l94 lab=a3}
C {asap7/nfet.sym} 1300 160 0 0 {name=Nn3a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1280 160 0 0 {name=l95 lab=div8}
C {lab_pin.sym} 1320 160 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1320 190 0 1 {name=l97 lab=vss}
C {asap7/pfet.sym} 1500 0 0 0 {name=Np3c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1480 0 0 0 {name=l98 lab=div4}
C {lab_pin.sym} 1520 0 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1520 -30 0 1 {name=l100 lab=vdd}
N 1520 30 1520 40 {lab=b3}
N 1520 40 1520 50 {lab=b3}
N 1520 40 1550 40 {lab=b3}
C {lab_pin.sym} 1550 40 0 1 {name=l101 lab=b3}
C {asap7/nfet.sym} 1500 80 0 0 {name=Nn3b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1480 80 0 0 {name=l102 lab=a3}
C {lab_pin.sym} 1520 80 0 1 {name=l103 lab=vss}
N 1520 110 1520 120 {lab=nb3}
N 1520 120 1520 130 {lab=nb3}
N 1520 120 1550 120 {lab=nb3}
C {lab_pin.sym} 1550 120 0 1 {name=l104 lab=nb3}
C {asap7/nfet.sym} 1500 160 0 0 {name=Nn3c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1480 160 0 0 {name=l105 lab=div4}
C {lab_pin.sym} 1520 160 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1520 190 0 1 {name=l107 lab=vss}
C {asap7/pfet.sym} 1700 0 0 0 {name=Np3d model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1680 0 0 0 {name=l108 lab=b3}
C {lab_pin.sym} 1720 0 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1720 -30 0 1 {name=l110 lab=vdd}
N 1720 30 1720 40 {lab=div8}
N 1720 40 1720 50 {lab=div8}
N 1720 40 1750 40 {lab=div8}
C {lab_pin.sym} 1750 40 0 1 {name=l111 lab=div8}
C {asap7/nfet.sym} 1700 80 0 0 {name=Nn3d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1680 80 0 0 {name=l112 lab=div4}
C {lab_pin.sym} 1720 80 0 1 {name=l113 lab=vss}
N 1720 110 1720 120 {lab=nq3}
N 1720 120 1720 130 {lab=nq3}
N 1720 120 1750 120 {lab=nq3}
C {lab_pin.sym} 1750 120 0 1 {name=l114 lab=nq3}
C {asap7/nfet.sym} 1700 160 0 0 {name=Nn3e model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1680 160 0 0 {name=l115 lab=b3}
C {lab_pin.sym} 1720 160 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1720 190 0 1 {name=l117 lab=vss}
C {asap7/cwire.sym} 1300 300 0 0 {name=CWpa3}
C {lab_pin.sym} 1300 290 0 0 {name=l118 lab=pa3}
C {lab_pin.sym} 1300 310 0 0 {name=l119 lab=vss}
C {asap7/cwire.sym} 1400 300 0 0 {name=CWa3}
C {lab_pin.sym} 1400 290 0 0 {name=l120 lab=a3}
C {lab_pin.sym} 1400 310 0 0 {name=l121 lab=vss}
C {asap7/cwire.sym} 1500 300 0 0 {name=CWb3}
C {lab_pin.sym} 1500 290 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 1500 310 0 0 {name=l123 lab=vss}
C {asap7/cwire.sym} 1600 300 0 0 {name=CWnb3}
C {lab_pin.sym} 1600 290 0 0 {name=l124 lab=nb3}
C {lab_pin.sym} 1600 310 0 0 {name=l125 lab=vss}
C {asap7/cwire.sym} 1700 300 0 0 {name=CWnq3}
C {lab_pin.sym} 1700 290 0 0 {name=l126 lab=nq3}
C {lab_pin.sym} 1700 310 0 0 {name=l127 lab=vss}
C {asap7/pfet.sym} 1900 0 0 0 {name=Npo1 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1880 0 0 0 {name=l128 lab=div8}
C {lab_pin.sym} 1920 0 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1920 -30 0 1 {name=l130 lab=vdd}
N 1920 30 1920 40 {lab=monb}
N 1920 40 1920 50 {lab=monb}
N 1920 40 1950 40 {lab=monb}
C {lab_pin.sym} 1950 40 0 1 {name=l131 lab=monb}
C {asap7/nfet.sym} 1900 80 0 0 {name=Nno1 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 1880 80 0 0 {name=l132 lab=div8}
C {lab_pin.sym} 1920 80 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1920 110 0 1 {name=l134 lab=vss}
C {asap7/pfet.sym} 2100 0 0 0 {name=Npo2 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2080 0 0 0 {name=l135 lab=monb}
C {lab_pin.sym} 2120 0 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2120 -30 0 1 {name=l137 lab=vdd}
N 2120 30 2120 40 {lab=mon_clk}
N 2120 40 2120 50 {lab=mon_clk}
N 2120 40 2150 40 {lab=mon_clk}
C {lab_pin.sym} 2150 40 0 1 {name=l138 lab=mon_clk}
C {asap7/nfet.sym} 2100 80 0 0 {name=Nno2 model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 2080 80 0 0 {name=l139 lab=monb}
C {lab_pin.sym} 2120 80 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2120 110 0 1 {name=l141 lab=vss}
C {asap7/cwire.sym} -160 500 0 0 {name=CWclkb}
C {lab_pin.sym} -160 490 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} -160 510 0 0 {name=l143 lab=vss}
C {asap7/cwire.sym} -60 500 0 0 {name=CWdiv2}
C {lab_pin.sym} -60 490 0 0 {name=l144 lab=div2}
C {lab_pin.sym} -60 510 0 0 {name=l145 lab=vss}
C {asap7/cwire.sym} 40 500 0 0 {name=CWdiv4}
C {lab_pin.sym} 40 490 0 0 {name=l146 lab=div4}
C {lab_pin.sym} 40 510 0 0 {name=l147 lab=vss}
C {asap7/cwire.sym} 140 500 0 0 {name=CWdiv8}
C {lab_pin.sym} 140 490 0 0 {name=l148 lab=div8}
C {lab_pin.sym} 140 510 0 0 {name=l149 lab=vss}
C {asap7/cwire.sym} 240 500 0 0 {name=CWmonb}
C {lab_pin.sym} 240 490 0 0 {name=l150 lab=monb}
C {lab_pin.sym} 240 510 0 0 {name=l151 lab=vss}
T {sharpens the spine edge} -240 160 0 0 0.2 0.2 {}
T {and isolates the spine} -240 190 0 0 0.2 0.2 {}
T {tspc flop, out fed back to d: a toggle in any state} 100 260 0 0 0.2 0.2 {}
T {three toggles in ripple divide by 8 exactly} 700 260 0 0 0.2 0.2 {}
T {lvt 3n/4p: toggles past 10 GHz at ss 125 C} 1300 260 0 0 0.2 0.2 {}
T {drive the monitor counter} 1900 160 0 0 0.2 0.2 {}
