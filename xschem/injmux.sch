v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 1 {name=p0 lab=line}
C {ipin.sym} -200 -60 0 1 {name=p1 lab=ref}
C {ipin.sym} -200 -20 0 1 {name=p2 lab=sel}
C {ipin.sym} -200 20 0 1 {name=p3 lab=selb}
C {opin.sym} -200 60 0 0 {name=p4 lab=x}
C {iopin.sym} -200 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=Nml1a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=pl}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 40 0 0 {name=Nml2a model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 20 10 0 1 {name=l5 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 160 0 0 {name=Nml3a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 260 0 0 {name=Nml4a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=nl}
C {lab_pin.sym} -20 260 0 0 {name=l14 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 -10 0 0 {name=CW1}
C {lab_pin.sym} 100 -20 0 0 {name=l17 sig_type=std_logic lab=pl}
C {lab_pin.sym} 100 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 100 210 0 0 {name=CW2}
C {lab_pin.sym} 100 200 0 0 {name=l19 sig_type=std_logic lab=nl}
C {lab_pin.sym} 100 220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 300 -60 0 0 {name=Nmr1a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=pr}
C {lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 300 40 0 0 {name=Nmr2a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 320 10 0 1 {name=l25 sig_type=std_logic lab=pr}
C {lab_pin.sym} 280 40 0 0 {name=l26 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 70 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 300 160 0 0 {name=Nmr3a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 320 130 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 160 0 0 {name=l30 sig_type=std_logic lab=sel}
C {lab_pin.sym} 320 190 0 1 {name=l31 sig_type=std_logic lab=nr}
C {lab_pin.sym} 320 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 260 0 0 {name=Nmr4a model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 320 230 0 1 {name=l33 sig_type=std_logic lab=nr}
C {lab_pin.sym} 280 260 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 -10 0 0 {name=CW3}
C {lab_pin.sym} 400 -20 0 0 {name=l37 sig_type=std_logic lab=pr}
C {lab_pin.sym} 400 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 400 210 0 0 {name=CW4}
C {lab_pin.sym} 400 200 0 0 {name=l39 sig_type=std_logic lab=nr}
C {lab_pin.sym} 400 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {two gated inverters sharing x, each device in 4 units against
mismatch, one unit the size of the copies ahead of the pfd.
select devices sit on x so the
idle path never loads x. the ref path's pull-up only holds x high
until ref rises, so it has 4 fins: at 16 its inner node fed x
through the injected fall} 0 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=Nml5a model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Nml5 drains pl into x while sel is high. without it pl charged
to vdd through the window and emptied into x when sel fell, and
the next rise of x came early} 0 480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 -60 0 0 {name=Nml1b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 -90 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l46 sig_type=std_logic lab=line}
C {lab_pin.sym} 820 -30 0 1 {name=l47 sig_type=std_logic lab=pl}
C {lab_pin.sym} 820 -60 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 920 -60 0 0 {name=Nml1c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 940 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -60 0 0 {name=l50 sig_type=std_logic lab=line}
C {lab_pin.sym} 940 -30 0 1 {name=l51 sig_type=std_logic lab=pl}
C {lab_pin.sym} 940 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1040 -60 0 0 {name=Nml1d model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1060 -90 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -60 0 0 {name=l54 sig_type=std_logic lab=line}
C {lab_pin.sym} 1060 -30 0 1 {name=l55 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1060 -60 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 800 40 0 0 {name=Nml2b model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 820 10 0 1 {name=l57 sig_type=std_logic lab=pl}
C {lab_pin.sym} 780 40 0 0 {name=l58 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 70 0 1 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 40 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 920 40 0 0 {name=Nml2c model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 940 10 0 1 {name=l61 sig_type=std_logic lab=pl}
C {lab_pin.sym} 900 40 0 0 {name=l62 sig_type=std_logic lab=sel}
C {lab_pin.sym} 940 70 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 940 40 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1040 40 0 0 {name=Nml2d model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 1060 10 0 1 {name=l65 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1020 40 0 0 {name=l66 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1060 70 0 1 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 40 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 800 160 0 0 {name=Nml3b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 130 0 1 {name=l69 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 160 0 0 {name=l70 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 190 0 1 {name=l71 sig_type=std_logic lab=nl}
C {lab_pin.sym} 820 160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 920 160 0 0 {name=Nml3c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 940 130 0 1 {name=l73 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 160 0 0 {name=l74 sig_type=std_logic lab=selb}
C {lab_pin.sym} 940 190 0 1 {name=l75 sig_type=std_logic lab=nl}
C {lab_pin.sym} 940 160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 160 0 0 {name=Nml3d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1060 130 0 1 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 160 0 0 {name=l78 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1060 190 0 1 {name=l79 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1060 160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 800 260 0 0 {name=Nml4b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 820 230 0 1 {name=l81 sig_type=std_logic lab=nl}
C {lab_pin.sym} 780 260 0 0 {name=l82 sig_type=std_logic lab=line}
C {lab_pin.sym} 820 290 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 920 260 0 0 {name=Nml4c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 940 230 0 1 {name=l85 sig_type=std_logic lab=nl}
C {lab_pin.sym} 900 260 0 0 {name=l86 sig_type=std_logic lab=line}
C {lab_pin.sym} 940 290 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1040 260 0 0 {name=Nml4d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1060 230 0 1 {name=l89 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1020 260 0 0 {name=l90 sig_type=std_logic lab=line}
C {lab_pin.sym} 1060 290 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1100 -60 0 0 {name=Nmr1b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 -90 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l94 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1120 -30 0 1 {name=l95 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1120 -60 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1220 -60 0 0 {name=Nmr1c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 -90 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -60 0 0 {name=l98 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1240 -30 0 1 {name=l99 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1240 -60 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1340 -60 0 0 {name=Nmr1d model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1360 -90 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=l102 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1360 -30 0 1 {name=l103 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1360 -60 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1100 40 0 0 {name=Nmr2b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1120 10 0 1 {name=l105 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1080 40 0 0 {name=l106 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1120 70 0 1 {name=l107 sig_type=std_logic lab=x}
C {lab_pin.sym} 1120 40 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1220 40 0 0 {name=Nmr2c model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1240 10 0 1 {name=l109 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1200 40 0 0 {name=l110 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1240 70 0 1 {name=l111 sig_type=std_logic lab=x}
C {lab_pin.sym} 1240 40 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1340 40 0 0 {name=Nmr2d model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1360 10 0 1 {name=l113 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1320 40 0 0 {name=l114 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1360 70 0 1 {name=l115 sig_type=std_logic lab=x}
C {lab_pin.sym} 1360 40 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1100 160 0 0 {name=Nmr3b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1120 130 0 1 {name=l117 sig_type=std_logic lab=x}
C {lab_pin.sym} 1080 160 0 0 {name=l118 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1120 190 0 1 {name=l119 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1120 160 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1220 160 0 0 {name=Nmr3c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 130 0 1 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 1200 160 0 0 {name=l122 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1240 190 0 1 {name=l123 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1240 160 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1340 160 0 0 {name=Nmr3d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1360 130 0 1 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 160 0 0 {name=l126 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1360 190 0 1 {name=l127 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1360 160 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1100 260 0 0 {name=Nmr4b model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1120 230 0 1 {name=l129 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1080 260 0 0 {name=l130 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1120 290 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l132 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1220 260 0 0 {name=Nmr4c model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1240 230 0 1 {name=l133 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1200 260 0 0 {name=l134 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1240 290 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 260 0 1 {name=l136 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1340 260 0 0 {name=Nmr4d model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} 1360 230 0 1 {name=l137 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1320 260 0 0 {name=l138 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1360 290 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 260 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 800 400 0 0 {name=Nml5b model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l141 sig_type=std_logic lab=pl}
C {lab_pin.sym} 780 400 0 0 {name=l142 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 430 0 1 {name=l143 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 400 0 1 {name=l144 sig_type=std_logic lab=vdd}
