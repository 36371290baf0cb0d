v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 80 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 120 0 0 {name=p3 lab=en}
C {opin.sym} -300 160 0 0 {name=p4 lab=up}
C {opin.sym} -300 200 0 0 {name=p5 lab=upb}
C {opin.sym} -300 240 0 0 {name=p6 lab=dn}
C {opin.sym} -300 280 0 0 {name=p7 lab=dnb}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
T {up arm, rvt pull-up keeps a low while ref is high} -40 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NParm_clk_up model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xa_up}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 100 0 0 {name=NParm_rst_up model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=xa_up}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 0 200 0 0 {name=NNarm_rst_up model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=a_up}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {up evaluate, slvt for the reset loop, rvt clock device holds b} 200 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 0 0 0 {name=NPeval_up model=pmos_slvt l=21n nfin=3}
C {lab_pin.sym} 260 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 260 30 0 1 {name=l15 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 260 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 240 100 0 0 {name=NNeval_clk_up model=nmos_rvt l=21n nfin=3}
C {lab_pin.sym} 260 70 0 1 {name=l17 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 220 100 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 260 130 0 1 {name=l19 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 240 200 0 0 {name=NNeval_arm_up model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 260 170 0 1 {name=l21 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 260 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {up q, in the reset loop} 440 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 0 0 0 {name=NPq_up model=pmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 500 30 0 1 {name=l27 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 500 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 480 100 0 0 {name=NNq_up model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 500 70 0 1 {name=l29 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 460 100 0 0 {name=l30 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 500 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {up inverter and pass gate sized so up and upb switch together} 680 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 0 0 0 {name=NPmid_up model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 740 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l34 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 740 30 0 1 {name=l35 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 740 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 720 100 0 0 {name=NNmid_up model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 740 70 0 1 {name=l37 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 700 100 0 0 {name=l38 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 740 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 720 200 0 0 {name=NNpass_up model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 170 0 1 {name=l41 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 700 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 230 0 1 {name=l43 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 740 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 720 300 0 0 {name=NPpass_up model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 740 270 0 1 {name=l45 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 700 300 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 330 0 1 {name=l47 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 740 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {up drivers, pump switches and lock window on up} 920 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 0 0 0 {name=NPout_up model=pmos_rvt l=21n nfin=5}
C {lab_pin.sym} 980 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l50 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 980 30 0 1 {name=l51 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 100 0 0 {name=NNout_up model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 980 70 0 1 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 940 100 0 0 {name=l54 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 980 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 960 200 0 0 {name=NPoutb_up model=pmos_rvt l=21n nfin=4}
C {lab_pin.sym} 980 170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l58 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 980 230 0 1 {name=l59 sig_type=std_logic lab=upb}
C {lab_pin.sym} 980 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 960 300 0 0 {name=NNoutb_up model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 980 270 0 1 {name=l61 sig_type=std_logic lab=upb}
C {lab_pin.sym} 940 300 0 0 {name=l62 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 980 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {dn arm, rvt pull-up keeps a low while fb is high} 1160 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=NParm_clk_dn model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1220 30 0 1 {name=l67 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 1220 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1200 100 0 0 {name=NParm_rst_dn model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1220 70 0 1 {name=l69 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 1180 100 0 0 {name=l70 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 130 0 1 {name=l71 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1220 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1200 200 0 0 {name=NNarm_rst_dn model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1220 170 0 1 {name=l73 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {dn evaluate, slvt for the reset loop, rvt clock device holds b} 1400 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1440 0 0 0 {name=NPeval_dn model=pmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1460 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l78 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1460 30 0 1 {name=l79 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1460 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1440 100 0 0 {name=NNeval_clk_dn model=nmos_rvt l=21n nfin=3}
C {lab_pin.sym} 1460 70 0 1 {name=l81 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1420 100 0 0 {name=l82 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1460 130 0 1 {name=l83 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 1460 100 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1440 200 0 0 {name=NNeval_arm_dn model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1460 170 0 1 {name=l85 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 1420 200 0 0 {name=l86 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1460 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {dn q, in the reset loop} 1640 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1680 0 0 0 {name=NPq_dn model=pmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1700 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l90 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1700 30 0 1 {name=l91 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1700 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1680 100 0 0 {name=NNq_dn model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 1700 70 0 1 {name=l93 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1660 100 0 0 {name=l94 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1700 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {dn inverter and pass gate sized so dn and dnb switch together} 1880 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1920 0 0 0 {name=NPmid_dn model=pmos_rvt l=21n nfin=3}
C {lab_pin.sym} 1940 -30 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l98 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1940 30 0 1 {name=l99 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1940 0 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1920 100 0 0 {name=NNmid_dn model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1940 70 0 1 {name=l101 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1900 100 0 0 {name=l102 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1940 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1920 200 0 0 {name=NNpass_dn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 170 0 1 {name=l105 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1900 200 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 230 0 1 {name=l107 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 1940 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1920 300 0 0 {name=NPpass_dn model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1940 270 0 1 {name=l109 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1900 300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 330 0 1 {name=l111 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 1940 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {dn drivers, pump switches and lock window on dn} 2120 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2160 0 0 0 {name=NPout_dn model=pmos_rvt l=21n nfin=5}
C {lab_pin.sym} 2180 -30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l114 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2180 30 0 1 {name=l115 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2180 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2160 100 0 0 {name=NNout_dn model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 2180 70 0 1 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2140 100 0 0 {name=l118 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2180 130 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2160 200 0 0 {name=NPoutb_dn model=pmos_rvt l=21n nfin=4}
C {lab_pin.sym} 2180 170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 200 0 0 {name=l122 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 2180 230 0 1 {name=l123 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2180 200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2160 300 0 0 {name=NNoutb_dn model=nmos_rvt l=21n nfin=4}
C {lab_pin.sym} 2180 270 0 1 {name=l125 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2140 300 0 0 {name=l126 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 2180 330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {reset when both are set, five slvt-heavy stages give the overlap} 2360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 0 0 0 {name=NPboth_up model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2420 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l130 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 2420 30 0 1 {name=l131 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2420 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2400 100 0 0 {name=NPboth_dn model=pmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2420 70 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l134 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2420 130 0 1 {name=l135 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2420 100 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2400 200 0 0 {name=NNboth_up model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2420 170 0 1 {name=l137 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2380 200 0 0 {name=l138 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 2420 230 0 1 {name=l139 sig_type=std_logic lab=both_s}
C {lab_pin.sym} 2420 200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2400 300 0 0 {name=NNboth_dn model=nmos_slvt l=21n nfin=4}
C {lab_pin.sym} 2420 270 0 1 {name=l141 sig_type=std_logic lab=both_s}
C {lab_pin.sym} 2380 300 0 0 {name=l142 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2420 330 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l144 sig_type=std_logic lab=vss}
T {en low holds the reset} 2600 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2640 0 0 0 {name=NPrst model=pmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2660 -30 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l146 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2660 30 0 1 {name=l147 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2660 0 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2640 100 0 0 {name=NPrst_en model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2660 70 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 100 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 2660 130 0 1 {name=l151 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2660 100 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2640 200 0 0 {name=NNrst model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2660 170 0 1 {name=l153 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2620 200 0 0 {name=l154 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2660 230 0 1 {name=l155 sig_type=std_logic lab=rst_s}
C {lab_pin.sym} 2660 200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2640 300 0 0 {name=NNrst_en model=nmos_rvt l=21n nfin=3}
C {lab_pin.sym} 2660 270 0 1 {name=l157 sig_type=std_logic lab=rst_s}
C {lab_pin.sym} 2620 300 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 2660 330 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 300 0 1 {name=l160 sig_type=std_logic lab=vss}
T {wire load on every local net} 2840 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 2880 0 0 0 {name=CW1}
C {lab_pin.sym} 2880 -10 0 1 {name=l161 sig_type=std_logic lab=xa_up}
C {lab_pin.sym} 2880 10 0 1 {name=l162 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 60 0 0 {name=CW2}
C {lab_pin.sym} 2880 50 0 1 {name=l163 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 2880 70 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 120 0 0 {name=CW3}
C {lab_pin.sym} 2880 110 0 1 {name=l165 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 2880 130 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 180 0 0 {name=CW4}
C {lab_pin.sym} 2880 170 0 1 {name=l167 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 2880 190 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 240 0 0 {name=CW5}
C {lab_pin.sym} 2880 230 0 1 {name=l169 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 2880 250 0 1 {name=l170 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 300 0 0 {name=CW6}
C {lab_pin.sym} 2880 290 0 1 {name=l171 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 2880 310 0 1 {name=l172 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 360 0 0 {name=CW7}
C {lab_pin.sym} 2880 350 0 1 {name=l173 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 2880 370 0 1 {name=l174 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 420 0 0 {name=CW8}
C {lab_pin.sym} 2880 410 0 1 {name=l175 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 2880 430 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 480 0 0 {name=CW9}
C {lab_pin.sym} 2880 470 0 1 {name=l177 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2880 490 0 1 {name=l178 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2880 540 0 0 {name=CW10}
C {lab_pin.sym} 2880 530 0 1 {name=l179 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2880 550 0 1 {name=l180 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 0 0 0 {name=CW11}
C {lab_pin.sym} 2960 -10 0 1 {name=l181 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 2960 10 0 1 {name=l182 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 60 0 0 {name=CW12}
C {lab_pin.sym} 2960 50 0 1 {name=l183 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2960 70 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 120 0 0 {name=CW13}
C {lab_pin.sym} 2960 110 0 1 {name=l185 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2960 130 0 1 {name=l186 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 180 0 0 {name=CW14}
C {lab_pin.sym} 2960 170 0 1 {name=l187 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 2960 190 0 1 {name=l188 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 240 0 0 {name=CW15}
C {lab_pin.sym} 2960 230 0 1 {name=l189 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2960 250 0 1 {name=l190 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 300 0 0 {name=CW16}
C {lab_pin.sym} 2960 290 0 1 {name=l191 sig_type=std_logic lab=both_s}
C {lab_pin.sym} 2960 310 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 360 0 0 {name=CW17}
C {lab_pin.sym} 2960 350 0 1 {name=l193 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2960 370 0 1 {name=l194 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 2960 420 0 0 {name=CW18}
C {lab_pin.sym} 2960 410 0 1 {name=l195 sig_type=std_logic lab=rst_s}
C {lab_pin.sym} 2960 430 0 1 {name=l196 sig_type=std_logic lab=vss}
