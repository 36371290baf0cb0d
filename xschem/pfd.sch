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
T {up arm, 5-fin slvt reset pull-down, rvt pull-ups hold a low while ref is high} -40 -120 0 0 0.2 0.2 {}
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
C {asap7/nfet.sym} 0 200 0 0 {name=NNarm_rst_up model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=a_up}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NNarm_rst_up as five 1-fin units: it set 0.72 ps of the up edge per 15 mV, the largest share of the pfd's static error} 0 740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NNarm_rst_upb model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l187 sig_type=std_logic lab=a_up}
C {lab_pin.sym} -20 800 0 0 {name=l188 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 830 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l190 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 160 800 0 0 {name=NNarm_rst_upc model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 180 770 0 1 {name=l191 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 140 800 0 0 {name=l192 sig_type=std_logic lab=rst}
C {lab_pin.sym} 180 830 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 800 0 1 {name=l194 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 320 800 0 0 {name=NNarm_rst_upd model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 340 770 0 1 {name=l195 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 300 800 0 0 {name=l196 sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 830 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l198 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 480 800 0 0 {name=NNarm_rst_upe model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 500 770 0 1 {name=l199 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 460 800 0 0 {name=l200 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 830 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 800 0 1 {name=l202 sig_type=std_logic lab=vss}
T {up evaluate, 5-fin slvt pull-up in the reset loop, rvt clock device keeps b high between edges} 300 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 340 0 0 0 {name=NPeval_up model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 360 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 360 30 0 1 {name=l15 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 360 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 2000 0 0 {name=NPeval_upb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l324 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 20 2030 0 1 {name=l325 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 20 2000 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 2000 0 0 {name=NPeval_upc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 180 1970 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2000 0 0 {name=l328 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 180 2030 0 1 {name=l329 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 180 2000 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 2000 0 0 {name=NPeval_upd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 340 1970 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 2000 0 0 {name=l332 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 340 2030 0 1 {name=l333 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 340 2000 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 480 2000 0 0 {name=NPeval_upe model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 500 1970 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 2000 0 0 {name=l336 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 500 2030 0 1 {name=l337 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 500 2000 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 340 100 0 0 {name=NNeval_clk_up model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 360 70 0 1 {name=l17 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 320 100 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 130 0 1 {name=l19 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 360 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NNeval_clk_up as three 1-fin units: 0.51 ps of the up edge per 15 mV} 340 940 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 340 1000 0 0 {name=NNeval_clk_upb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 360 970 0 1 {name=l203 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 320 1000 0 0 {name=l204 sig_type=std_logic lab=ref}
C {lab_pin.sym} 360 1030 0 1 {name=l205 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 360 1000 0 1 {name=l206 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 500 1000 0 0 {name=NNeval_clk_upc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 520 970 0 1 {name=l207 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 480 1000 0 0 {name=l208 sig_type=std_logic lab=ref}
C {lab_pin.sym} 520 1030 0 1 {name=l209 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 520 1000 0 1 {name=l210 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 340 200 0 0 {name=NNeval_arm_up model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 360 170 0 1 {name=l21 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 320 200 0 0 {name=l22 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 360 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {up q, 4 fins into the mid inverter and pass gate} 640 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 680 0 0 0 {name=NPq_up model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 700 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l26 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 700 30 0 1 {name=l27 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 700 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 1200 0 0 {name=NPq_upb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l236 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 20 1230 0 1 {name=l237 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 20 1200 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1200 0 0 {name=NPq_upc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 180 1170 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1200 0 0 {name=l240 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 180 1230 0 1 {name=l241 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 180 1200 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 1200 0 0 {name=NPq_upd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 340 1170 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1200 0 0 {name=l244 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 340 1230 0 1 {name=l245 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 340 1200 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 680 100 0 0 {name=NNq_up model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 700 70 0 1 {name=l29 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 660 100 0 0 {name=l30 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 700 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 1400 0 0 {name=NNq_upb model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l259 sig_type=std_logic lab=q_up}
C {lab_pin.sym} -20 1400 0 0 {name=l260 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 20 1430 0 1 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l262 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 160 1400 0 0 {name=NNq_upc model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 180 1370 0 1 {name=l263 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 140 1400 0 0 {name=l264 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 180 1430 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1400 0 1 {name=l266 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 320 1400 0 0 {name=NNq_upd model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 340 1370 0 1 {name=l267 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 300 1400 0 0 {name=l268 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 340 1430 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1400 0 1 {name=l270 sig_type=std_logic lab=vss}
T {up mid inverter against 2-fin pass gate so up and upb switch together} 980 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1020 0 0 0 {name=NPmid_up model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l34 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1040 30 0 1 {name=l35 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 1040 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 0 1600 0 0 {name=NPmid_upb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l284 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 20 1630 0 1 {name=l285 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 20 1600 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 160 1600 0 0 {name=NPmid_upc model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 180 1570 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1600 0 0 {name=l288 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 180 1630 0 1 {name=l289 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 180 1600 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 320 1600 0 0 {name=NPmid_upd model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 340 1570 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1600 0 0 {name=l292 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 340 1630 0 1 {name=l293 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 340 1600 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1020 100 0 0 {name=NNmid_up model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1040 70 0 1 {name=l37 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 1000 100 0 0 {name=l38 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1040 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 0 1800 0 0 {name=NNmid_upb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l307 sig_type=std_logic lab=m_up}
C {lab_pin.sym} -20 1800 0 0 {name=l308 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 20 1830 0 1 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l310 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 160 1800 0 0 {name=NNmid_upc model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 180 1770 0 1 {name=l311 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 140 1800 0 0 {name=l312 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 180 1830 0 1 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1800 0 1 {name=l314 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1020 200 0 0 {name=NNpass_up model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1040 170 0 1 {name=l41 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1000 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 230 0 1 {name=l43 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 1040 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1020 300 0 0 {name=NPpass_up model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1040 270 0 1 {name=l45 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 1000 300 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 330 0 1 {name=l47 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 1040 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {up drivers into the pump switches and the lock window} 1320 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 0 0 0 {name=NPout_up model=pmos_lvt l=21n nfin=6}
C {lab_pin.sym} 1380 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l50 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 1380 30 0 1 {name=l51 sig_type=std_logic lab=up}
C {lab_pin.sym} 1380 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1360 100 0 0 {name=NNout_up model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 1380 70 0 1 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 1340 100 0 0 {name=l54 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 1380 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 1360 200 0 0 {name=NPoutb_up model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 1380 170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l58 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 1380 230 0 1 {name=l59 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1380 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1360 300 0 0 {name=NNoutb_up model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 1380 270 0 1 {name=l61 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1340 300 0 0 {name=l62 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 1380 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {dn arm, 5-fin slvt reset pull-down, rvt pull-ups hold a low while fb is high} 1660 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=NParm_clk_dn model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l66 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1720 30 0 1 {name=l67 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 1720 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1700 100 0 0 {name=NParm_rst_dn model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 1720 70 0 1 {name=l69 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 1680 100 0 0 {name=l70 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 130 0 1 {name=l71 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1720 100 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 1700 200 0 0 {name=NNarm_rst_dn model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 170 0 1 {name=l73 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1680 200 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {NNarm_rst_dn as five 1-fin units, as on the up side} 1700 740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 800 0 0 {name=NNarm_rst_dnb model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 770 0 1 {name=l211 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1680 800 0 0 {name=l212 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 830 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 800 0 1 {name=l214 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1860 800 0 0 {name=NNarm_rst_dnc model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1880 770 0 1 {name=l215 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1840 800 0 0 {name=l216 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 830 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 800 0 1 {name=l218 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2020 800 0 0 {name=NNarm_rst_dnd model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2040 770 0 1 {name=l219 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2000 800 0 0 {name=l220 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2040 830 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 800 0 1 {name=l222 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2180 800 0 0 {name=NNarm_rst_dne model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2200 770 0 1 {name=l223 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2160 800 0 0 {name=l224 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2200 830 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 800 0 1 {name=l226 sig_type=std_logic lab=vss}
T {dn evaluate, 5-fin slvt pull-up in the reset loop, rvt clock device keeps b high between edges} 2000 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2040 0 0 0 {name=NPeval_dn model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2060 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l78 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2060 30 0 1 {name=l79 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2060 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1700 2000 0 0 {name=NPeval_dnb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 1970 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 2000 0 0 {name=l340 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1720 2030 0 1 {name=l341 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1720 2000 0 1 {name=l342 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1860 2000 0 0 {name=NPeval_dnc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1880 1970 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 2000 0 0 {name=l344 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 1880 2030 0 1 {name=l345 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1880 2000 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2020 2000 0 0 {name=NPeval_dnd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2040 1970 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 2000 0 0 {name=l348 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2040 2030 0 1 {name=l349 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2040 2000 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2180 2000 0 0 {name=NPeval_dne model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2200 1970 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 2000 0 0 {name=l352 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2200 2030 0 1 {name=l353 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2200 2000 0 1 {name=l354 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2040 100 0 0 {name=NNeval_clk_dn model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2060 70 0 1 {name=l81 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2020 100 0 0 {name=l82 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2060 130 0 1 {name=l83 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 2060 100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {NNeval_clk_dn as three 1-fin units, as on the up side} 2040 940 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2040 1000 0 0 {name=NNeval_clk_dnb model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2060 970 0 1 {name=l227 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2020 1000 0 0 {name=l228 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2060 1030 0 1 {name=l229 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 2060 1000 0 1 {name=l230 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2200 1000 0 0 {name=NNeval_clk_dnc model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 2220 970 0 1 {name=l231 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2180 1000 0 0 {name=l232 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2220 1030 0 1 {name=l233 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 2220 1000 0 1 {name=l234 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2040 200 0 0 {name=NNeval_arm_dn model=nmos_slvt l=21n nfin=3}
C {lab_pin.sym} 2060 170 0 1 {name=l85 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 2020 200 0 0 {name=l86 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 2060 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {dn q, 4 fins into the mid inverter and pass gate} 2340 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2380 0 0 0 {name=NPq_dn model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l90 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2400 30 0 1 {name=l91 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2400 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1700 1200 0 0 {name=NPq_dnb model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 1170 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1200 0 0 {name=l248 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1720 1230 0 1 {name=l249 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1720 1200 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1860 1200 0 0 {name=NPq_dnc model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1880 1170 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1200 0 0 {name=l252 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1880 1230 0 1 {name=l253 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1880 1200 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2020 1200 0 0 {name=NPq_dnd model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2040 1170 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1200 0 0 {name=l256 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2040 1230 0 1 {name=l257 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2040 1200 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2380 100 0 0 {name=NNq_dn model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2400 70 0 1 {name=l93 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2360 100 0 0 {name=l94 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2400 130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 100 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1700 1400 0 0 {name=NNq_dnb model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1720 1370 0 1 {name=l271 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1680 1400 0 0 {name=l272 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1720 1430 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l274 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1860 1400 0 0 {name=NNq_dnc model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 1880 1370 0 1 {name=l275 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1840 1400 0 0 {name=l276 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 1880 1430 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1400 0 1 {name=l278 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2020 1400 0 0 {name=NNq_dnd model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 2040 1370 0 1 {name=l279 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2000 1400 0 0 {name=l280 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 2040 1430 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1400 0 1 {name=l282 sig_type=std_logic lab=vss}
T {dn mid inverter against 2-fin pass gate so dn and dnb switch together} 2680 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2720 0 0 0 {name=NPmid_dn model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2740 -30 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 0 0 0 {name=l98 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2740 30 0 1 {name=l99 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2740 0 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1700 1600 0 0 {name=NPmid_dnb model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1720 1570 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 1600 0 0 {name=l296 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1720 1630 0 1 {name=l297 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1720 1600 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 1860 1600 0 0 {name=NPmid_dnc model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1880 1570 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1600 0 0 {name=l300 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1880 1630 0 1 {name=l301 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1880 1600 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 2020 1600 0 0 {name=NPmid_dnd model=pmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2040 1570 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1600 0 0 {name=l304 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2040 1630 0 1 {name=l305 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2040 1600 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 2720 100 0 0 {name=NNmid_dn model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 2740 70 0 1 {name=l101 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 2700 100 0 0 {name=l102 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2740 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1700 1800 0 0 {name=NNmid_dnb model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1720 1770 0 1 {name=l315 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1680 1800 0 0 {name=l316 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1720 1830 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1800 0 1 {name=l318 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 1860 1800 0 0 {name=NNmid_dnc model=nmos_lvt l=21n nfin=1}
C {lab_pin.sym} 1880 1770 0 1 {name=l319 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 1840 1800 0 0 {name=l320 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 1880 1830 0 1 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1800 0 1 {name=l322 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 2720 200 0 0 {name=NNpass_dn model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 2740 170 0 1 {name=l105 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2700 200 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 230 0 1 {name=l107 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 2740 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 2720 300 0 0 {name=NPpass_dn model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 2740 270 0 1 {name=l109 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 2700 300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 330 0 1 {name=l111 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 2740 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {dn drivers into the pump switches and the lock window} 3020 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3060 0 0 0 {name=NPout_dn model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 3080 -30 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 0 0 0 {name=l114 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 3080 30 0 1 {name=l115 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3080 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3060 100 0 0 {name=NNout_dn model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 3080 70 0 1 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3040 100 0 0 {name=l118 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 3080 130 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7/pfet.sym} 3060 200 0 0 {name=NPoutb_dn model=pmos_lvt l=21n nfin=5}
C {lab_pin.sym} 3080 170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 200 0 0 {name=l122 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 3080 230 0 1 {name=l123 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3080 200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3060 300 0 0 {name=NNoutb_dn model=nmos_lvt l=21n nfin=5}
C {lab_pin.sym} 3080 270 0 1 {name=l125 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3040 300 0 0 {name=l126 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 3080 330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {reset once both b are low or while en is low} 3360 -120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3400 0 0 0 {name=NPrst_up model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 3420 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l130 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 3420 30 0 1 {name=l131 sig_type=std_logic lab=rst_p}
C {lab_pin.sym} 3420 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 3400 100 0 0 {name=NPrst_dn model=pmos_slvt l=21n nfin=2}
C {lab_pin.sym} 3420 70 0 1 {name=l133 sig_type=std_logic lab=rst_p}
C {lab_pin.sym} 3380 100 0 0 {name=l134 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 3420 130 0 1 {name=l135 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3420 100 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7/pfet.sym} 3400 200 0 0 {name=NPrst_en model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 3420 170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 200 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 3420 230 0 1 {name=l139 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3420 200 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7/nfet.sym} 3400 300 0 0 {name=NNrst_up model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 3420 270 0 1 {name=l141 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3380 300 0 0 {name=l142 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 3420 330 0 1 {name=l143 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3420 300 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3400 400 0 0 {name=NNrst_dn model=nmos_slvt l=21n nfin=2}
C {lab_pin.sym} 3420 370 0 1 {name=l145 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3380 400 0 0 {name=l146 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 3420 430 0 1 {name=l147 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3420 400 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7/nfet.sym} 3400 500 0 0 {name=NNrst_en model=nmos_rvt l=21n nfin=2}
C {lab_pin.sym} 3420 470 0 1 {name=l149 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3380 500 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 3420 530 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 500 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire load on every local net} 3700 -120 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 3740 0 0 0 {name=CW1}
C {lab_pin.sym} 3740 -10 0 1 {name=l153 sig_type=std_logic lab=xa_up}
C {lab_pin.sym} 3740 10 0 1 {name=l154 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 60 0 0 {name=CW2}
C {lab_pin.sym} 3740 50 0 1 {name=l155 sig_type=std_logic lab=a_up}
C {lab_pin.sym} 3740 70 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 120 0 0 {name=CW3}
C {lab_pin.sym} 3740 110 0 1 {name=l157 sig_type=std_logic lab=b_up}
C {lab_pin.sym} 3740 130 0 1 {name=l158 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 180 0 0 {name=CW4}
C {lab_pin.sym} 3740 170 0 1 {name=l159 sig_type=std_logic lab=yb_up}
C {lab_pin.sym} 3740 190 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 240 0 0 {name=CW5}
C {lab_pin.sym} 3740 230 0 1 {name=l161 sig_type=std_logic lab=q_up}
C {lab_pin.sym} 3740 250 0 1 {name=l162 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 300 0 0 {name=CW6}
C {lab_pin.sym} 3740 290 0 1 {name=l163 sig_type=std_logic lab=m_up}
C {lab_pin.sym} 3740 310 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 360 0 0 {name=CW7}
C {lab_pin.sym} 3740 350 0 1 {name=l165 sig_type=std_logic lab=t_up}
C {lab_pin.sym} 3740 370 0 1 {name=l166 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 420 0 0 {name=CW8}
C {lab_pin.sym} 3740 410 0 1 {name=l167 sig_type=std_logic lab=xa_dn}
C {lab_pin.sym} 3740 430 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 480 0 0 {name=CW9}
C {lab_pin.sym} 3740 470 0 1 {name=l169 sig_type=std_logic lab=a_dn}
C {lab_pin.sym} 3740 490 0 1 {name=l170 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3740 540 0 0 {name=CW10}
C {lab_pin.sym} 3740 530 0 1 {name=l171 sig_type=std_logic lab=b_dn}
C {lab_pin.sym} 3740 550 0 1 {name=l172 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 0 0 0 {name=CW11}
C {lab_pin.sym} 3820 -10 0 1 {name=l173 sig_type=std_logic lab=yb_dn}
C {lab_pin.sym} 3820 10 0 1 {name=l174 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 60 0 0 {name=CW12}
C {lab_pin.sym} 3820 50 0 1 {name=l175 sig_type=std_logic lab=q_dn}
C {lab_pin.sym} 3820 70 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 120 0 0 {name=CW13}
C {lab_pin.sym} 3820 110 0 1 {name=l177 sig_type=std_logic lab=m_dn}
C {lab_pin.sym} 3820 130 0 1 {name=l178 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 180 0 0 {name=CW14}
C {lab_pin.sym} 3820 170 0 1 {name=l179 sig_type=std_logic lab=t_dn}
C {lab_pin.sym} 3820 190 0 1 {name=l180 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 240 0 0 {name=CW15}
C {lab_pin.sym} 3820 230 0 1 {name=l181 sig_type=std_logic lab=rst_p}
C {lab_pin.sym} 3820 250 0 1 {name=l182 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 300 0 0 {name=CW16}
C {lab_pin.sym} 3820 290 0 1 {name=l183 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3820 310 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3820 360 0 0 {name=CW17}
C {lab_pin.sym} 3820 350 0 1 {name=l185 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 3820 370 0 1 {name=l186 sig_type=std_logic lab=vss}
T {NPq as four 1-fin units a side: NPq_dn moved the static error by 0.61 ps per 15 mV, the most of any pfd device} 0 1140 0 0 0.2 0.2 {}
T {NNq as four 1-fin units a side: 0.43 ps per 15 mV on the dn side} 0 1340 0 0 0.2 0.2 {}
T {NPmid as four 1-fin units a side: 0.40 ps per 15 mV on the dn side} 0 1540 0 0 0.2 0.2 {}
T {NNmid as three 1-fin units a side: 0.26 ps per 15 mV on the dn side} 0 1740 0 0 0.2 0.2 {}
T {NPeval as five 1-fin units a side: 0.32 ps per 15 mV on the dn side} 0 1940 0 0 0.2 0.2 {}
T {four 1-fin slvt inverters stretch the overlap so that the pump currents settle inside it} 3360 620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3400 700 0 0 {name=NPrst_delay1 model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3380 700 0 0 {name=l400 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3420 670 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 700 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 730 0 1 {name=l403 sig_type=std_logic lab=rst_delay1}
C {asap7/nfet.sym} 3400 800 0 0 {name=NNrst_delay1 model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3380 800 0 0 {name=l404 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3420 830 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 800 0 1 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 770 0 1 {name=l407 sig_type=std_logic lab=rst_delay1}
C {asap7/pfet.sym} 3560 700 0 0 {name=NPrst_delay2 model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3540 700 0 0 {name=l408 sig_type=std_logic lab=rst_delay1}
C {lab_pin.sym} 3580 670 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 700 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 730 0 1 {name=l411 sig_type=std_logic lab=rst_delay2}
C {asap7/nfet.sym} 3560 800 0 0 {name=NNrst_delay2 model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3540 800 0 0 {name=l412 sig_type=std_logic lab=rst_delay1}
C {lab_pin.sym} 3580 830 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 800 0 1 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 770 0 1 {name=l415 sig_type=std_logic lab=rst_delay2}
C {asap7/pfet.sym} 3720 700 0 0 {name=NPrst_delay3 model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3700 700 0 0 {name=l416 sig_type=std_logic lab=rst_delay2}
C {lab_pin.sym} 3740 670 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 700 0 1 {name=l418 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3740 730 0 1 {name=l419 sig_type=std_logic lab=rst_delay3}
C {asap7/nfet.sym} 3720 800 0 0 {name=NNrst_delay3 model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3700 800 0 0 {name=l420 sig_type=std_logic lab=rst_delay2}
C {lab_pin.sym} 3740 830 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 800 0 1 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 770 0 1 {name=l423 sig_type=std_logic lab=rst_delay3}
C {asap7/pfet.sym} 3880 700 0 0 {name=NPrst_delay4 model=pmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3860 700 0 0 {name=l424 sig_type=std_logic lab=rst_delay3}
C {lab_pin.sym} 3900 670 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 700 0 1 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3900 730 0 1 {name=l427 sig_type=std_logic lab=rst}
C {asap7/nfet.sym} 3880 800 0 0 {name=NNrst_delay4 model=nmos_slvt l=21n nfin=1}
C {lab_pin.sym} 3860 800 0 0 {name=l428 sig_type=std_logic lab=rst_delay3}
C {lab_pin.sym} 3900 830 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 800 0 1 {name=l430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 770 0 1 {name=l431 sig_type=std_logic lab=rst}
C {asap7/cwire.sym} 3900 0 0 0 {name=CW18}
C {lab_pin.sym} 3900 -10 0 1 {name=l432 sig_type=std_logic lab=rst_nor}
C {lab_pin.sym} 3900 10 0 1 {name=l433 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3900 60 0 0 {name=CW19}
C {lab_pin.sym} 3900 50 0 1 {name=l434 sig_type=std_logic lab=rst_delay1}
C {lab_pin.sym} 3900 70 0 1 {name=l435 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3900 120 0 0 {name=CW20}
C {lab_pin.sym} 3900 110 0 1 {name=l436 sig_type=std_logic lab=rst_delay2}
C {lab_pin.sym} 3900 130 0 1 {name=l437 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 3900 180 0 0 {name=CW21}
C {lab_pin.sym} 3900 170 0 1 {name=l438 sig_type=std_logic lab=rst_delay3}
C {lab_pin.sym} 3900 190 0 1 {name=l439 sig_type=std_logic lab=vss}
