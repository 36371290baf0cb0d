* line and mux
.param line_delay=28.2p line_gain=10.4 line_centre=0.40 band_step=0.022
.param mux_delay=5p mux_width=20m stage_cap=1f stage_width=100m rail_knee=100m

* pfd and pump
.param logic_width=10m pfd_cap=1p pfd_pulse=5p latch_time=0.5p keeper_time=5p reset_delay=25.5p
.param pump_current=40u preset_conductance=10m

* counter and window
.param logic_delay=1p flop_delay=3p level_slew=3p

* inputs are sensed against ground rather than vss, which halves the cost of every source
.func high(v) {0.5*(1+tanh((v-vdd/2)/logic_width))}
.func soft(v) {0.5*(1+tanh((v-vdd/2)/stage_width))}
.func muxin(v) {0.5*(1+tanh((v-vdd/2)/mux_width))}
.func slew(in, out) {(1-in)*tanh((vdd-out)/rail_knee) - in*tanh(out/rail_knee)}

* ring stages switch over a wide input range and round off at the rails, because sharp
* corners let the time step move every edge by up to 1 ps. Their 1 fF nodes hold less
* charge than chgtol, so the step stays at the maximum and repeats from period to period.
.subckt dline_b x line t1 t2 t3 vctrl band0 band1 band2 band3 vdd vss
* bank as a capacitance ratio, 1 at band 8
bcode code vss v = high(v(band0)) + 2*high(v(band1)) + 4*high(v(band2)) + 8*high(v(band3))
bdrive drive vss v = stage_cap*vdd/2/line_delay*exp(line_gain*(v(vctrl)-line_centre))/(1+band_step*(v(code)-8))
b1 vss t1 i = v(drive)*slew(soft(v(x)), v(t1))
b2 vss t2 i = v(drive)*slew(soft(v(t1)), v(t2))
b3 vss t3 i = v(drive)*slew(soft(v(t2)), v(t3))
b4 vss line i = v(drive)*slew(soft(v(t3)), v(line))
c1 t1 vss {stage_cap}
c2 t2 vss {stage_cap}
c3 t3 vss {stage_cap}
c4 line vss {stage_cap}
.ends

* the mux switches over a narrower range so that its delay from the 20 ps reference edge
* and from the slower line edge agree to about 0.5 ps
.subckt injmux_b line ref sel selb x vdd vss
bx vss x i = stage_cap*vdd/2/mux_delay*slew(muxin(v(sel))*muxin(v(ref)) + (1-muxin(v(sel)))*muxin(v(line)), v(x))
cx x vss {stage_cap}
.ends

.subckt selcnt_b t1 t2 t3 line mult0 mult1 inj_en sel selb fb vdd vss
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={logic_delay} fall_delay={logic_delay})
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={level_slew} t_fall={level_slew})
.model flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay} rise_delay={logic_delay} fall_delay={logic_delay})
.model and_gate d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model nand_gate d_nand(rise_delay={logic_delay} fall_delay={logic_delay})
.model or_gate d_or(rise_delay={logic_delay} fall_delay={logic_delay})
.model xor_gate d_xor(rise_delay={logic_delay} fall_delay={logic_delay})
.model inverter d_inverter(rise_delay={logic_delay} fall_delay={logic_delay})

abits [t2 mult0 mult1 inj_en] [tick m0 m1 enable] tobit
atock tick tock inverter
ahold enable hold inverter

* counting starts at the t2 fall of the restart, however early inj_en rose
* inj_en can rise while the ring still settles from the falling ref edge, and a t2 rise
* counted in that gap would drop sel before the restart
arun enable tock NULL hold run NULL flop
aidle run idle inverter

* count of t2 rises, cleared on the terminal count
ac1 [q0 q1] c1 and_gate
ac2 [c1 q2] c2 and_gate
ac3 [c2 q3] c3 and_gate
ax1 [q1 q0] x1 xor_gate
ax2 [q2 c1] x2 xor_gate
ax3 [q3 c2] x3 xor_gate
ax4 [q4 c3] x4 xor_gate
ad0 [last nq0] d0 and_gate
ad1 [last x1] d1 and_gate
ad2 [last x2] d2 and_gate
ad3 [last x3] d3 and_gate
ad4 [last x4] d4 and_gate
aq0 d0 tick NULL idle q0 nq0 flop
aq1 d1 tick NULL idle q1 NULL flop
aq2 d2 tick NULL idle q2 NULL flop
aq3 d3 tick NULL idle q3 NULL flop
aq4 d4 tick NULL idle q4 NULL flop

* terminal count 13, 15 or 17, first reached with these bits set
am0 m0 nm0 inverter
am1 m1 nm1 inverter
aw1 [q1 nm0] w1 or_gate
aw16 [q2 q3 w1 nm1] w16 and_gate
aw18 [q4 m1] w18 and_gate
aw [w16 w18] w or_gate
atc [q0 w] tc and_gate
alast tc last inverter

* sel from the n-th t2 rise to the next t2 fall, fben from that rise to the next
* sel is held high until the t2 fall of the restart
aopen tc tick idle NULL open NULL flop
aclose open tock NULL hold NULL shut flop
afben tc tick NULL idle gate NULL flop
asel [open shut] window and_gate
aselb [open shut] windowb nand_gate
* outputs
aout [window windowb gate] [sel selb fben] tolevel
bfb fb vss v = vdd*high(v(fben))*soft(v(line))
.ends

* edges are found against an rc-delayed copy of each input, which keeps the pulse
* widths continuous in time instead of tied to the time step of a digital bridge
* the pfd nodes are 1 pF so that truncation-error control shortens the step around
* each pulse, which holds the static error near 0.1 ps
.subckt pfd_b ref fb en up upb dn dnb vdd vss
rref ref refd {pfd_pulse/pfd_cap}
rfb fb fbd {pfd_pulse/pfd_cap}
cref refd vss {pfd_cap}
cfb fbd vss {pfd_cap}
bup vss up i = pfd_cap/latch_time*(high(v(ref))*(1-high(v(refd)))*high(v(en))*(vdd-v(up)) - (1-(1-high(v(both)))*high(v(en)))*v(up)) + pfd_cap/keeper_time*(vdd*high(v(up)) - v(up))
bdn vss dn i = pfd_cap/latch_time*(high(v(fb))*(1-high(v(fbd)))*high(v(en))*(vdd-v(dn)) - (1-(1-high(v(both)))*high(v(en)))*v(dn)) + pfd_cap/keeper_time*(vdd*high(v(dn)) - v(dn))
cup up vss {pfd_cap}
cdn dn vss {pfd_cap}
bboth vss both i = pfd_cap/reset_delay*(vdd*high(v(up))*high(v(dn)) - v(both))
cboth both vss {pfd_cap}
bupb upb vss v = vdd - v(up)
bdnb dnb vss v = vdd - v(dn)
.ends

.subckt cp_b up upb dn dnb acq_up acq_dn preset vpre vctrl vdd vss
bpump vss vctrl i = pump_current*(high(v(up)) - high(v(dn)) + (high(v(acq_up)) - high(v(acq_dn)))/128) + preset_conductance*high(v(preset))*(v(vpre) - v(vctrl))
.ends
