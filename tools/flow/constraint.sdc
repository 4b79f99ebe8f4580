# --------------------------------------------------------------------------------------------------
# constraint.sdc: timing constraints of the Gurtick logic
# --------------------------------------------------------------------------------------------------
current_design gurtick_logic

# CLK at the shortest period the specification allows (3.5 ns); the platform's 4.7 ns then has
# 1.2 ns more.
set clk_period 3.5
create_clock -name clk -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on-chip variation on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a buf_4, loaded with 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Synchronous platform inputs: 30% of the period outside, changing no earlier than the clock edge.
set sync_in [get_ports {START TRIM CODE_WR}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $sync_in
set_input_delay -clock clk -min 0.0 $sync_in

# Outputs registered on CLK: 30% of the period outside, no hold time needed outside.
set sync_out [get_ports {RST CLR DONE OVF ERR LOAD TRIM_OK TRIM_ERR TSEL COUNT[*] TRIAL[*]}]
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $sync_out
set_output_delay -clock clk -min 0.0 $sync_out

# Asynchronous inputs: FIRED, PASS and DONE_RAW from the analog side enter 2-flop synchronisers
# (DONE_RAW also clocks the watchdog flop and wakes the clock gate; FIRED clears the watchdog and
# first-pass flops), RST_N from the power switch enters the reset synchroniser. An arrival at the
# clock edge makes their endpoints constrained ones; each is bound to one period with the clock
# latency ignored, with no hold check.
set async_in [get_ports {RST_N FIRED PASS DONE_RAW}]
set_input_delay -clock clk 0.0 $async_in
set_max_delay $clk_period -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# Flip-flops on no clock: the ripple counter (PASS and its own bits clock it), the watchdog flop
# (DONE_RAW) and the first-pass flop (PASSED). Their outputs cross into synchronisers, the clock
# gate's enable and the COUNT register, which loads them only once the ring has stopped. Bound to
# one period through their outputs, with no hold check. OpenSTA takes no -from on them (STA-1554:
# not a valid start point).
set async_q [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dfrbpq*" \
  {u_front.* u_ctrl.u_back.* u_ctrl.expired* u_ctrl.passed_after_fired*}] -filter "direction == output"]
if {[llength $async_q] != 13} {
  error "constraint.sdc: [llength $async_q] outputs of flops on no clock, expected 13"
}
set_max_delay $clk_period -ignore_clock_latency -through $async_q
set_false_path -hold -through $async_q

# Synchroniser first stages: one period from whatever drives them, clock latency ignored (the
# -datapath_only of other tools, which OpenSTA rejects).
set sync_d [get_pins -of_objects [get_cells {u_ctrl.fired_s1* u_ctrl.pass_s1* u_ctrl.passed_s1* \
  u_ctrl.watchdog_s1* u_ctrl.ge320_s1*}] -filter "direction == input && name == D"]
if {[llength $sync_d] != 5} {
  error "constraint.sdc: [llength $sync_d] synchroniser inputs, expected 5"
}
set_max_delay $clk_period -ignore_clock_latency -to $sync_d
set_false_path -hold -to $sync_d
