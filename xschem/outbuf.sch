v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -200 0 0 {name=p1 lab=x}
C {opin.sym} 1160 -200 0 0 {name=p2 lab=clk_out}
C {iopin.sym} -120 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 -120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Np1a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=s1}
C {asap7/pfet.sym} 120 0 0 0 {name=Np1b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 100 0 0 0 {name=l5 lab=x}
C {lab_pin.sym} 140 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 140 30 0 1 {name=l8 lab=s1}
C {asap7/pfet.sym} 240 0 0 0 {name=Np1c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=x}
C {lab_pin.sym} 260 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 260 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l12 lab=s1}
C {asap7/pfet.sym} 360 0 0 0 {name=Np1d model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 0 0 0 {name=l13 lab=x}
C {lab_pin.sym} 380 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l16 lab=s1}
C {asap7/nfet.sym} 0 160 0 0 {name=Nn1a model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=x}
C {lab_pin.sym} 20 130 0 1 {name=l18 lab=s1}
C {lab_pin.sym} 20 160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 120 160 0 0 {name=Nn1b model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 100 160 0 0 {name=l21 lab=x}
C {lab_pin.sym} 140 130 0 1 {name=l22 lab=s1}
C {lab_pin.sym} 140 160 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 140 190 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 240 160 0 0 {name=Nn1c model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 160 0 0 {name=l25 lab=x}
C {lab_pin.sym} 260 130 0 1 {name=l26 lab=s1}
C {lab_pin.sym} 260 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 260 190 0 1 {name=l28 lab=vss}
C {asap7/pfet.sym} 0 400 0 0 {name=Np2a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 20 370 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l32 lab=s2}
C {asap7/pfet.sym} 120 400 0 0 {name=Np2b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 100 400 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 140 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 140 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 140 430 0 1 {name=l36 lab=s2}
C {asap7/pfet.sym} 240 400 0 0 {name=Np2c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 220 400 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 260 370 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 260 400 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 260 430 0 1 {name=l40 lab=s2}
C {asap7/pfet.sym} 360 400 0 0 {name=Np2d model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 400 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 380 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 380 430 0 1 {name=l44 lab=s2}
C {asap7/pfet.sym} 480 400 0 0 {name=Np2e model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 460 400 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 500 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 500 400 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 500 430 0 1 {name=l48 lab=s2}
C {asap7/pfet.sym} 600 400 0 0 {name=Np2f model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 620 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l52 lab=s2}
C {asap7/pfet.sym} 720 400 0 0 {name=Np2g model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 700 400 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 740 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 740 430 0 1 {name=l56 lab=s2}
C {asap7/pfet.sym} 840 400 0 0 {name=Np2h model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 400 0 0 {name=l57 lab=s1}
C {lab_pin.sym} 860 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 860 400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 430 0 1 {name=l60 lab=s2}
C {asap7/pfet.sym} 960 400 0 0 {name=Np2i model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 940 400 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 980 370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 980 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 980 430 0 1 {name=l64 lab=s2}
C {asap7/pfet.sym} 1080 400 0 0 {name=Np2j model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1060 400 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 1100 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1100 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1100 430 0 1 {name=l68 lab=s2}
C {asap7/pfet.sym} 1200 400 0 0 {name=Np2k model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1180 400 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 1220 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l72 lab=s2}
C {asap7/pfet.sym} 1320 400 0 0 {name=Np2l model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1300 400 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 1340 370 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1340 400 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1340 430 0 1 {name=l76 lab=s2}
C {asap7/pfet.sym} 1440 400 0 0 {name=Np2m model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1420 400 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 1460 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1460 400 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1460 430 0 1 {name=l80 lab=s2}
C {asap7/nfet.sym} 0 560 0 0 {name=Nn2a model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} -20 560 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 20 530 0 1 {name=l82 lab=s2}
C {lab_pin.sym} 20 560 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 590 0 1 {name=l84 lab=vss}
C {asap7/nfet.sym} 120 560 0 0 {name=Nn2b model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 100 560 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 140 530 0 1 {name=l86 lab=s2}
C {lab_pin.sym} 140 560 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 140 590 0 1 {name=l88 lab=vss}
C {asap7/nfet.sym} 240 560 0 0 {name=Nn2c model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 220 560 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 260 530 0 1 {name=l90 lab=s2}
C {lab_pin.sym} 260 560 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 260 590 0 1 {name=l92 lab=vss}
C {asap7/nfet.sym} 360 560 0 0 {name=Nn2d model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 340 560 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 380 530 0 1 {name=l94 lab=s2}
C {lab_pin.sym} 380 560 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 380 590 0 1 {name=l96 lab=vss}
C {asap7/nfet.sym} 480 560 0 0 {name=Nn2e model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 460 560 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 500 530 0 1 {name=l98 lab=s2}
C {lab_pin.sym} 500 560 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 500 590 0 1 {name=l100 lab=vss}
C {asap7/nfet.sym} 600 560 0 0 {name=Nn2f model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 580 560 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 620 530 0 1 {name=l102 lab=s2}
C {lab_pin.sym} 620 560 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 590 0 1 {name=l104 lab=vss}
C {asap7/nfet.sym} 720 560 0 0 {name=Nn2g model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 700 560 0 0 {name=l105 lab=s1}
C {lab_pin.sym} 740 530 0 1 {name=l106 lab=s2}
C {lab_pin.sym} 740 560 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 740 590 0 1 {name=l108 lab=vss}
C {asap7/nfet.sym} 840 560 0 0 {name=Nn2h model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 820 560 0 0 {name=l109 lab=s1}
C {lab_pin.sym} 860 530 0 1 {name=l110 lab=s2}
C {lab_pin.sym} 860 560 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 860 590 0 1 {name=l112 lab=vss}
C {asap7/nfet.sym} 960 560 0 0 {name=Nn2i model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 940 560 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 980 530 0 1 {name=l114 lab=s2}
C {lab_pin.sym} 980 560 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 980 590 0 1 {name=l116 lab=vss}
C {asap7/nfet.sym} 1080 560 0 0 {name=Nn2j model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1060 560 0 0 {name=l117 lab=s1}
C {lab_pin.sym} 1100 530 0 1 {name=l118 lab=s2}
C {lab_pin.sym} 1100 560 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1100 590 0 1 {name=l120 lab=vss}
C {asap7/nfet.sym} 1200 560 0 0 {name=Nn2k model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1180 560 0 0 {name=l121 lab=s1}
C {lab_pin.sym} 1220 530 0 1 {name=l122 lab=s2}
C {lab_pin.sym} 1220 560 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 590 0 1 {name=l124 lab=vss}
C {asap7/nfet.sym} 1320 560 0 0 {name=Nn2l model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1300 560 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 1340 530 0 1 {name=l126 lab=s2}
C {lab_pin.sym} 1340 560 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1340 590 0 1 {name=l128 lab=vss}
C {asap7/pfet.sym} 0 800 0 0 {name=Np3a model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} -20 800 0 0 {name=l129 lab=s2}
C {lab_pin.sym} 20 770 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l132 lab=s3}
C {asap7/pfet.sym} 120 800 0 0 {name=Np3b model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 100 800 0 0 {name=l133 lab=s2}
C {lab_pin.sym} 140 770 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 140 800 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 140 830 0 1 {name=l136 lab=s3}
C {asap7/pfet.sym} 240 800 0 0 {name=Np3c model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 220 800 0 0 {name=l137 lab=s2}
C {lab_pin.sym} 260 770 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 260 800 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 260 830 0 1 {name=l140 lab=s3}
C {asap7/pfet.sym} 360 800 0 0 {name=Np3d model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 340 800 0 0 {name=l141 lab=s2}
C {lab_pin.sym} 380 770 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 380 800 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 380 830 0 1 {name=l144 lab=s3}
C {asap7/pfet.sym} 480 800 0 0 {name=Np3e model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 460 800 0 0 {name=l145 lab=s2}
C {lab_pin.sym} 500 770 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 500 800 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 500 830 0 1 {name=l148 lab=s3}
C {asap7/pfet.sym} 600 800 0 0 {name=Np3f model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 580 800 0 0 {name=l149 lab=s2}
C {lab_pin.sym} 620 770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l152 lab=s3}
C {asap7/pfet.sym} 720 800 0 0 {name=Np3g model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 700 800 0 0 {name=l153 lab=s2}
C {lab_pin.sym} 740 770 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 740 830 0 1 {name=l156 lab=s3}
C {asap7/pfet.sym} 840 800 0 0 {name=Np3h model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 820 800 0 0 {name=l157 lab=s2}
C {lab_pin.sym} 860 770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 860 830 0 1 {name=l160 lab=s3}
C {asap7/pfet.sym} 960 800 0 0 {name=Np3i model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 940 800 0 0 {name=l161 lab=s2}
C {lab_pin.sym} 980 770 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 980 800 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 980 830 0 1 {name=l164 lab=s3}
C {asap7/nfet.sym} 0 960 0 0 {name=Nn3a model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} -20 960 0 0 {name=l165 lab=s2}
C {lab_pin.sym} 20 930 0 1 {name=l166 lab=s3}
C {lab_pin.sym} 20 960 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l168 lab=vss}
C {asap7/nfet.sym} 120 960 0 0 {name=Nn3b model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 100 960 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 140 930 0 1 {name=l170 lab=s3}
C {lab_pin.sym} 140 960 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 140 990 0 1 {name=l172 lab=vss}
C {asap7/nfet.sym} 240 960 0 0 {name=Nn3c model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 220 960 0 0 {name=l173 lab=s2}
C {lab_pin.sym} 260 930 0 1 {name=l174 lab=s3}
C {lab_pin.sym} 260 960 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 260 990 0 1 {name=l176 lab=vss}
C {asap7/nfet.sym} 360 960 0 0 {name=Nn3d model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 340 960 0 0 {name=l177 lab=s2}
C {lab_pin.sym} 380 930 0 1 {name=l178 lab=s3}
C {lab_pin.sym} 380 960 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 380 990 0 1 {name=l180 lab=vss}
C {asap7/nfet.sym} 480 960 0 0 {name=Nn3e model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 460 960 0 0 {name=l181 lab=s2}
C {lab_pin.sym} 500 930 0 1 {name=l182 lab=s3}
C {lab_pin.sym} 500 960 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 500 990 0 1 {name=l184 lab=vss}
C {asap7/nfet.sym} 600 960 0 0 {name=Nn3f model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 580 960 0 0 {name=l185 lab=s2}
C {lab_pin.sym} 620 930 0 1 {name=l186 lab=s3}
C {lab_pin.sym} 620 960 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 620 990 0 1 {name=l188 lab=vss}
C {asap7/nfet.sym} 720 960 0 0 {name=Nn3g model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 700 960 0 0 {name=l189 lab=s2}
C {lab_pin.sym} 740 930 0 1 {name=l190 lab=s3}
C {lab_pin.sym} 740 960 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 740 990 0 1 {name=l192 lab=vss}
C {asap7/nfet.sym} 840 960 0 0 {name=Nn3h model=nmos_lvt l=21n nfin=2}
C {lab_pin.sym} 820 960 0 0 {name=l193 lab=s2}
C {lab_pin.sym} 860 930 0 1 {name=l194 lab=s3}
C {lab_pin.sym} 860 960 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 860 990 0 1 {name=l196 lab=vss}
C {asap7/pfet.sym} 0 1200 0 0 {name=Np4a model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} -20 1200 0 0 {name=l197 lab=s3}
C {lab_pin.sym} 20 1170 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l200 lab=clk_out}
C {asap7/pfet.sym} 120 1200 0 0 {name=Np4b model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 100 1200 0 0 {name=l201 lab=s3}
C {lab_pin.sym} 140 1170 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 140 1200 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 140 1230 0 1 {name=l204 lab=clk_out}
C {asap7/pfet.sym} 240 1200 0 0 {name=Np4c model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 220 1200 0 0 {name=l205 lab=s3}
C {lab_pin.sym} 260 1170 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 260 1200 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 260 1230 0 1 {name=l208 lab=clk_out}
C {asap7/pfet.sym} 360 1200 0 0 {name=Np4d model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 340 1200 0 0 {name=l209 lab=s3}
C {lab_pin.sym} 380 1170 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 380 1230 0 1 {name=l212 lab=clk_out}
C {asap7/pfet.sym} 480 1200 0 0 {name=Np4e model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 460 1200 0 0 {name=l213 lab=s3}
C {lab_pin.sym} 500 1170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 500 1200 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 500 1230 0 1 {name=l216 lab=clk_out}
C {asap7/pfet.sym} 600 1200 0 0 {name=Np4f model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 580 1200 0 0 {name=l217 lab=s3}
C {lab_pin.sym} 620 1170 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l220 lab=clk_out}
C {asap7/pfet.sym} 720 1200 0 0 {name=Np4g model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 700 1200 0 0 {name=l221 lab=s3}
C {lab_pin.sym} 740 1170 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 740 1230 0 1 {name=l224 lab=clk_out}
C {asap7/pfet.sym} 840 1200 0 0 {name=Np4h model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 820 1200 0 0 {name=l225 lab=s3}
C {lab_pin.sym} 860 1170 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 860 1230 0 1 {name=l228 lab=clk_out}
C {asap7/pfet.sym} 960 1200 0 0 {name=Np4i model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 940 1200 0 0 {name=l229 lab=s3}
C {lab_pin.sym} 980 1170 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 980 1200 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 980 1230 0 1 {name=l232 lab=clk_out}
C {asap7/pfet.sym} 1080 1200 0 0 {name=Np4j model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1060 1200 0 0 {name=l233 lab=s3}
C {lab_pin.sym} 1100 1170 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1100 1200 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1100 1230 0 1 {name=l236 lab=clk_out}
C {asap7/pfet.sym} 1200 1200 0 0 {name=Np4k model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1180 1200 0 0 {name=l237 lab=s3}
C {lab_pin.sym} 1220 1170 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l240 lab=clk_out}
C {asap7/pfet.sym} 1320 1200 0 0 {name=Np4l model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1300 1200 0 0 {name=l241 lab=s3}
C {lab_pin.sym} 1340 1170 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1340 1200 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1340 1230 0 1 {name=l244 lab=clk_out}
C {asap7/pfet.sym} 1440 1200 0 0 {name=Np4m model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1420 1200 0 0 {name=l245 lab=s3}
C {lab_pin.sym} 1460 1170 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 1460 1200 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1460 1230 0 1 {name=l248 lab=clk_out}
C {asap7/pfet.sym} 1560 1200 0 0 {name=Np4n model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1540 1200 0 0 {name=l249 lab=s3}
C {lab_pin.sym} 1580 1170 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1580 1230 0 1 {name=l252 lab=clk_out}
C {asap7/pfet.sym} 1680 1200 0 0 {name=Np4o model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1660 1200 0 0 {name=l253 lab=s3}
C {lab_pin.sym} 1700 1170 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1700 1200 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1700 1230 0 1 {name=l256 lab=clk_out}
C {asap7/pfet.sym} 1800 1200 0 0 {name=Np4p model=pmos_rvt l=21n nfin=12}
C {lab_pin.sym} 1780 1200 0 0 {name=l257 lab=s3}
C {lab_pin.sym} 1820 1170 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l260 lab=clk_out}
C {asap7/nfet.sym} 0 1360 0 0 {name=Nn4a model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} -20 1360 0 0 {name=l261 lab=s3}
C {lab_pin.sym} 20 1330 0 1 {name=l262 lab=clk_out}
C {lab_pin.sym} 20 1360 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 1390 0 1 {name=l264 lab=vss}
C {asap7/nfet.sym} 120 1360 0 0 {name=Nn4b model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 100 1360 0 0 {name=l265 lab=s3}
C {lab_pin.sym} 140 1330 0 1 {name=l266 lab=clk_out}
C {lab_pin.sym} 140 1360 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 140 1390 0 1 {name=l268 lab=vss}
C {asap7/nfet.sym} 240 1360 0 0 {name=Nn4c model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 220 1360 0 0 {name=l269 lab=s3}
C {lab_pin.sym} 260 1330 0 1 {name=l270 lab=clk_out}
C {lab_pin.sym} 260 1360 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 260 1390 0 1 {name=l272 lab=vss}
C {asap7/nfet.sym} 360 1360 0 0 {name=Nn4d model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 340 1360 0 0 {name=l273 lab=s3}
C {lab_pin.sym} 380 1330 0 1 {name=l274 lab=clk_out}
C {lab_pin.sym} 380 1360 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 380 1390 0 1 {name=l276 lab=vss}
C {asap7/nfet.sym} 480 1360 0 0 {name=Nn4e model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 460 1360 0 0 {name=l277 lab=s3}
C {lab_pin.sym} 500 1330 0 1 {name=l278 lab=clk_out}
C {lab_pin.sym} 500 1360 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 500 1390 0 1 {name=l280 lab=vss}
C {asap7/nfet.sym} 600 1360 0 0 {name=Nn4f model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 580 1360 0 0 {name=l281 lab=s3}
C {lab_pin.sym} 620 1330 0 1 {name=l282 lab=clk_out}
C {lab_pin.sym} 620 1360 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 620 1390 0 1 {name=l284 lab=vss}
C {asap7/nfet.sym} 720 1360 0 0 {name=Nn4g model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 700 1360 0 0 {name=l285 lab=s3}
C {lab_pin.sym} 740 1330 0 1 {name=l286 lab=clk_out}
C {lab_pin.sym} 740 1360 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 740 1390 0 1 {name=l288 lab=vss}
C {asap7/nfet.sym} 840 1360 0 0 {name=Nn4h model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 820 1360 0 0 {name=l289 lab=s3}
C {lab_pin.sym} 860 1330 0 1 {name=l290 lab=clk_out}
C {lab_pin.sym} 860 1360 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 860 1390 0 1 {name=l292 lab=vss}
C {asap7/nfet.sym} 960 1360 0 0 {name=Nn4i model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 940 1360 0 0 {name=l293 lab=s3}
C {lab_pin.sym} 980 1330 0 1 {name=l294 lab=clk_out}
C {lab_pin.sym} 980 1360 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 980 1390 0 1 {name=l296 lab=vss}
C {asap7/nfet.sym} 1080 1360 0 0 {name=Nn4j model=nmos_lvt l=21n nfin=7}
C {lab_pin.sym} 1060 1360 0 0 {name=l297 lab=s3}
C {lab_pin.sym} 1100 1330 0 1 {name=l298 lab=clk_out}
C {lab_pin.sym} 1100 1360 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1100 1390 0 1 {name=l300 lab=vss}
C {asap7/nfet.sym} 1200 1360 0 0 {name=Nn4k model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1180 1360 0 0 {name=l301 lab=s3}
C {lab_pin.sym} 1220 1330 0 1 {name=l302 lab=clk_out}
C {lab_pin.sym} 1220 1360 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1220 1390 0 1 {name=l304 lab=vss}
C {asap7/nfet.sym} 1320 1360 0 0 {name=Nn4l model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1300 1360 0 0 {name=l305 lab=s3}
C {lab_pin.sym} 1340 1330 0 1 {name=l306 lab=clk_out}
C {lab_pin.sym} 1340 1360 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1340 1390 0 1 {name=l308 lab=vss}
C {asap7/nfet.sym} 1440 1360 0 0 {name=Nn4m model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1420 1360 0 0 {name=l309 lab=s3}
C {lab_pin.sym} 1460 1330 0 1 {name=l310 lab=clk_out}
C {lab_pin.sym} 1460 1360 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1460 1390 0 1 {name=l312 lab=vss}
C {asap7/nfet.sym} 1560 1360 0 0 {name=Nn4n model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1540 1360 0 0 {name=l313 lab=s3}
C {lab_pin.sym} 1580 1330 0 1 {name=l314 lab=clk_out}
C {lab_pin.sym} 1580 1360 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1580 1390 0 1 {name=l316 lab=vss}
C {asap7/nfet.sym} 1680 1360 0 0 {name=Nn4o model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1660 1360 0 0 {name=l317 lab=s3}
C {lab_pin.sym} 1700 1330 0 1 {name=l318 lab=clk_out}
C {lab_pin.sym} 1700 1360 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1700 1390 0 1 {name=l320 lab=vss}
C {asap7/nfet.sym} 1800 1360 0 0 {name=Nn4p model=nmos_lvt l=21n nfin=8}
C {lab_pin.sym} 1780 1360 0 0 {name=l321 lab=s3}
C {lab_pin.sym} 1820 1330 0 1 {name=l322 lab=clk_out}
C {lab_pin.sym} 1820 1360 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1820 1390 0 1 {name=l324 lab=vss}
C {asap7/cwire.sym} -300 80 0 0 {name=CWs1}
C {lab_pin.sym} -300 70 0 0 {name=l325 lab=s1}
C {lab_pin.sym} -300 90 0 0 {name=l326 lab=vss}
C {asap7/cwire.sym} -300 480 0 0 {name=CWs2}
C {lab_pin.sym} -300 470 0 0 {name=l327 lab=s2}
C {lab_pin.sym} -300 490 0 0 {name=l328 lab=vss}
C {asap7/cwire.sym} -300 880 0 0 {name=CWs3}
C {lab_pin.sym} -300 870 0 0 {name=l329 lab=s3}
C {lab_pin.sym} -300 890 0 0 {name=l330 lab=vss}
T {1-fin units: 4p/3n keeps the light load on ring node x, and 7 offsets average} -360 -100 0 0 0.2 0.2 {}
T {1-fin units, taper about 3.6: 25 offsets average} -360 300 0 0 0.2 0.2 {}
T {rvt pull-down raises the duty more at ss than at ff} -360 330 0 0 0.2 0.2 {}
T {smaller than the old 42p/32n, taper about 1.7: the slower s3 edge cuts the drift of the duty over temperature} -360 700 0 0 0.2 0.2 {}
T {rvt pull-up lowers the duty at ff} -360 730 0 0 0.2 0.2 {}
T {16 units a side into the spine pi load (100 ff, 100 ohm, 100 ff)} -360 1100 0 0 0.2 0.2 {}
T {rvt pull-up against the lvt pull-down cuts the drift further} -360 1130 0 0 0.2 0.2 {}
T {118 n fins against 192 p centre the far-end duty over the corners} -360 1160 0 0 0.2 0.2 {}
