# phaser_ctrl (the decoder of correctedphaser): timing constraints. Units: ns, pF.
set clk_period 10.0
# clk, 100 MHz. Read by the flow (SDC_FILE, and again after the clock tree through POST_CTS_TCL)
# and by flow/sta.tcl on the routed block.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# ideal before the tree; propagated once ::clock_tree_built is set, and the port delays below then
# count from the clock port's edge
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.15 [get_clocks clk]
}

# Every input is driven by a buffer of the kit's (as the chip's register bank would), clk too;
# every output drives the VGA control pins of one VGA plus wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Synchronous inputs: the phase state, the trims and the mode, written by the chip's register
# bank on the same clk: at most 2 ns after the edge, at least 0.5 ns.
set sync_in [get_ports {phase[*] gain_trim[*] skew_trim[*] mode[*]}]
set_input_delay -clock clk -max 2.0 $sync_in
set_input_delay -clock clk -min 0.5 $sync_in

# Outputs: the registered weights and en_a go to the analog VGAs; 2 ns of the period is kept for
# their wiring and the analog side, and no hold requirement beyond the edge itself.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs: rst_n (from the always-on side, rst_n & pgood & en: asynchronous assertion,
# released through the two-flop synchroniser rst_q1/rst_q2) and en (the asynchronous clear of
# ena_q1/en_a, released only with rst_n's, which follows en). No clock edge bounds them; they keep
# a bound of half a period from the pin to every flop they reach (clock latency ignored), and no
# hold check.
set async_in [get_ports {rst_n en}]
set_max_delay 5.0 -from $async_in -ignore_clock_latency
set_false_path -hold -from $async_in

# Derate: 5% on every cell and net delay, late and early, as the decoder's sign-off asks; the flow
# repairs with it in place.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
