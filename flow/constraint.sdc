# units: ps and fF (asap7 libraries)
current_design mdll_ctrl

# clocks
# ref is the 250 MHz reference; mon_clk is the prescaler's output at the top of the band search, 6.4 GHz / 8
create_clock -name ref -period 4000 [get_ports ref]
create_clock -name mon_clk -period 1250 [get_ports mon_clk]
set_clock_uncertainty 20 [all_clocks]

# the monitor count crosses in gray code, so only the spread of its bits matters: one mon_clk period
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref]
set_max_delay 1250 -from [get_clocks mon_clk] -to [get_clocks ref]
set_false_path -from [get_clocks ref] -to [get_clocks mon_clk]

# asynchronous inputs, each into a reset synchroniser or a two-flop synchroniser
set_false_path -from [get_ports {rst_n ref_lost}]

# the lock window decides within a few gate delays of the rising reference edge
set_input_delay -max 400 -clock ref [get_ports {early late}]
set_input_delay -min 0 -clock ref [get_ports {early late}]

# register port, written from the ref domain
set_input_delay 800 -clock ref [get_ports {reg_wr reg_addr* reg_wdata*}]

# the analog blocks and the register port read these a fifth of a period after the edge
set_output_delay 800 -clock ref [get_ports {reg_rdata* bias_en preset acq_up acq_dn inj_en free_run pfd_en band* icp_trim* mult* lock cal_fail mon_err}]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
