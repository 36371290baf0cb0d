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
C {asap7/pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=21n nfin=4}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
N 20 30 20 40 {lab=s1}
N 20 40 20 50 {lab=s1}
N 20 40 50 40 {lab=s1}
C {lab_pin.sym} 50 40 0 1 {name=l4 lab=s1}
C {asap7/nfet.sym} 0 80 0 0 {name=Nn1 model=nmos_lvt l=21n nfin=3}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=x}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=Np2 model=pmos_lvt l=21n nfin=13}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
N 320 30 320 40 {lab=s2}
N 320 40 320 50 {lab=s2}
N 320 40 350 40 {lab=s2}
C {lab_pin.sym} 350 40 0 1 {name=l11 lab=s2}
C {asap7/nfet.sym} 300 80 0 0 {name=Nn2 model=nmos_lvt l=21n nfin=10}
C {lab_pin.sym} 280 80 0 0 {name=l12 lab=s1}
C {lab_pin.sym} 320 80 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 110 0 1 {name=l14 lab=vss}
C {asap7/pfet.sym} 600 0 0 0 {name=Np3 model=pmos_lvt l=21n nfin=42}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
N 620 30 620 40 {lab=s3}
N 620 40 620 50 {lab=s3}
N 620 40 650 40 {lab=s3}
C {lab_pin.sym} 650 40 0 1 {name=l18 lab=s3}
C {asap7/nfet.sym} 600 80 0 0 {name=Nn3 model=nmos_lvt l=21n nfin=32}
C {lab_pin.sym} 580 80 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 620 80 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l21 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=Np4 model=pmos_lvt l=21n nfin=145}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=s3}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l24 lab=vdd}
N 920 30 920 40 {lab=clk_out}
N 920 40 920 50 {lab=clk_out}
N 920 40 950 40 {lab=clk_out}
C {lab_pin.sym} 950 40 0 1 {name=l25 lab=clk_out}
C {asap7/nfet.sym} 900 80 0 0 {name=Nn4 model=nmos_lvt l=21n nfin=110}
C {lab_pin.sym} 880 80 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 920 80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 110 0 1 {name=l28 lab=vss}
C {asap7/cwire.sym} 140 260 0 0 {name=CWs1}
C {lab_pin.sym} 140 250 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 140 270 0 0 {name=l30 lab=vss}
C {asap7/cwire.sym} 440 260 0 0 {name=CWs2}
C {lab_pin.sym} 440 250 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 440 270 0 0 {name=l32 lab=vss}
C {asap7/cwire.sym} 740 260 0 0 {name=CWs3}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 740 270 0 0 {name=l34 lab=vss}
T {3n/4p: light load on ring node x} -40 160 0 0 0.2 0.2 {}
T {taper about 3.3} 260 160 0 0 0.2 0.2 {}
T {p/n 1.3 sets 50 % duty at the far end} 260 190 0 0 0.2 0.2 {}
T {drives the spine pi load} 860 160 0 0 0.2 0.2 {}
T {(100 fF, 100 ohm, 100 fF)} 860 190 0 0 0.2 0.2 {}
T {lvt: with rvt the far end} -40 220 0 0 0.2 0.2 {}
T {loses its swing at ss 125 C} -40 250 0 0 0.2 0.2 {}
