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
C {asap7/pfet.sym} 0 -60 0 0 {name=Nml1 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=line}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=pl}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 40 0 0 {name=Nml2 model=pmos_lvt l=21n nfin=16}
C {lab_pin.sym} 20 10 0 1 {name=l5 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 160 0 0 {name=Nml3 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 260 0 0 {name=Nml4 model=nmos_lvt l=21n nfin=12}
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
C {asap7/pfet.sym} 300 -60 0 0 {name=Nmr1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 320 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=pr}
C {lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 300 40 0 0 {name=Nmr2 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} 320 10 0 1 {name=l25 sig_type=std_logic lab=pr}
C {lab_pin.sym} 280 40 0 0 {name=l26 sig_type=std_logic lab=selb}
C {lab_pin.sym} 320 70 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 300 160 0 0 {name=Nmr3 model=nmos_lvt l=21n nfin=12}
C {lab_pin.sym} 320 130 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 160 0 0 {name=l30 sig_type=std_logic lab=sel}
C {lab_pin.sym} 320 190 0 1 {name=l31 sig_type=std_logic lab=nr}
C {lab_pin.sym} 320 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 300 260 0 0 {name=Nmr4 model=nmos_lvt l=21n nfin=12}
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
T {two gated inverters sharing x. select devices sit on x so the
idle path never loads x. the ref path's pull-up only holds x high
until ref rises, so it has 4 fins: at 16 its inner node fed x
through the injected fall} 0 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=Nml5 model=pmos_lvt l=21n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l41 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 430 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Nml5 drains pl into x while sel is high. without it pl charged
to vdd through the window and emptied into x when sel fell, and
the next rise of x came early} 0 480 0 0 0.2 0.2 {}
