source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
create_clock -name div -period 8.0 [get_ports div]
create_clock -name clk_host -period 20.0 [get_ports clk_host]

# rst_n and wide can change at any time. This clock launches them for the crossing bounds below.
create_clock -name async_in -period 8.0

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk_ref div clk_host}]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# HOST PORT
# The host launches sel, we, addr and wdata and samples rdata on clk_host. The read path from
# the address to rdata is combinational and gets the 8 ns left between the two budgets.
set host_inputs [get_ports {sel we addr[*] wdata[*]}]
set host_clock [at_mean_arrival clk_host]
set_input_delay {*}$host_clock -max 6.0 $host_inputs
set_input_delay {*}$host_clock -min 0.0 $host_inputs
set_output_delay {*}$host_clock -max 6.0 [get_ports {rdata[*]}]
set_output_delay {*}$host_clock -min 0.0 [get_ports {rdata[*]}]

# ANALOG SIDE
# The enables, band and status come from clk_ref registers, and lol also from the div-side
# watchdog. The analog blocks sample none of them, so the budget only bounds clock to output at
# half a reference cycle.
set analog_outputs [get_ports {band[*] bias_en vco_en creg_en cp_en lf_preset div_rst_n pw_en locked lol settled cal_fail}]
set ref_clock [at_mean_arrival clk_ref]
set_output_delay {*}$ref_clock -max 4.0 $analog_outputs
set_output_delay {*}$ref_clock -min 0.0 $analog_outputs

# div is q1 through one inverter in div4, so q steps with div's edge at the port
set_input_delay -clock div -max 0.2 [get_ports {q[*]}]
set_input_delay -clock div -min 0.0 [get_ports {q[*]}]

set_input_delay -clock async_in 0.0 [get_ports {rst_n wide}]

# CROSSINGS
# Every crossing ends in sync2, sync_word, a Gray count or a reset synchroniser, so none has a
# hold check. Each keeps a datapath bound of one clk_ref cycle, which keeps the bits of a word
# within one cycle of the sampling clock.
foreach {from to} {clk_ref div  div clk_ref  clk_ref clk_host  clk_host clk_ref  div clk_host
                   async_in clk_ref  async_in div  async_in clk_host} {
  set_max_delay -ignore_clock_latency 8.0 -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# The Gray count must step while q still reads 11, within 2 ns of div's edge, and count_sync
# assumes so. The bound leaves 0.5 ns of that for the div tree's latency, which it does not see.
set_max_delay -ignore_clock_latency 1.5 -from [get_clocks div] \
  -to [get_cells {counter.rise_sync.meta* counter.fall_sync.meta*}]
