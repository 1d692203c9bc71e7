# Timing of the routed decoder at one Liberty corner, for the decoder_flow bench (flow/sta.sh).
foreach v {STA_CORNER STA_LIB FLOW_RESULTS} {
  if {![info exists ::env($v)]} { puts "sta.tcl: $v is not set"; exit 1 }
}
set c $::env(STA_CORNER)            ;# the corner's name, which prefixes each figure
set res $::env(FLOW_RESULTS)        ;# the ORFS results folder
read_liberty $::env(STA_LIB)        ;# the corner's Liberty
read_db $res/6_final.odb            ;# the flow's routed, filled block
read_spef $res/6_final.spef         ;# with the parasitics that the flow extracted
set ::clock_tree_built 1            ;# the committed SDC with clocks propagated
source [file join [file dirname [info script]] phaser_ctrl.sdc]

# a 5% derate, late and early, on every cell and net delay
proc derate_on {} {
  set_timing_derate -late 1.05
  set_timing_derate -early 0.95
}
derate_on

# STA_POWER=1: the routed block's power at this corner instead of its timing, clk at the SDC's
# 100 MHz (two transitions a period), en and rst_n high, normal mode (00), the trims held (duty
# 0.5). power_CORNER_uw: the phase held too, the clock running (what an enabled decoder draws
# between updates). power_CORNER_busy_uw: a new random phase every period (each bit toggles with
# probability 1/2: activity 0.5 a period, duty 0.5), an upper bound: OpenSTA carries the input
# activities through the logic by probability, a gate's inputs taken as independent, and through
# the multipliers' XOR trees that adds up far beyond what a simulation toggles.
if {[info exists ::env(STA_POWER)] && $::env(STA_POWER)} {
  proc power_figures {what} {
    set p [sta::design_power [sta::cmd_scene]]
    if {[llength $p] < 4} { puts "sta.tcl: report of the design's power unread"; exit 1 }
    lassign $p internal switching leakage total
    if {!($total > 0)} { puts "sta.tcl: no power at $::env(STA_CORNER)"; exit 1 }
    foreach {n v} [list "" $total _internal $internal _switching $switching _leakage $leakage] {
      puts [format "power_%s%s%s_uw = %.3f" $::env(STA_CORNER) $what $n [expr {$v * 1e6}]]
    }
  }
  proc held_inputs {} {
    set_power_activity -input_ports [get_ports {gain_trim[*] skew_trim[*]}] -activity 0 -duty 0.5
    set_power_activity -input_ports [get_ports {mode[*]}] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports {en rst_n}] -activity 0 -duty 1
  }
  set_power_activity -input_ports [get_ports {phase[*]}] -activity 0 -duty 0.5
  held_inputs
  report_power -digits 6 > $::env(STA_OUT)/power_$::env(STA_CORNER).rpt
  power_figures ""
  set_power_activity -input_ports [get_ports {phase[*]}] -activity 0.5 -duty 0.5
  held_inputs
  report_power -digits 6 > $::env(STA_OUT)/power_$::env(STA_CORNER)_busy.rpt
  power_figures "_busy"
  exit 0
}


# worst of every check: setup, recovery and clock gating; hold, removal and clock gating
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(STA_OUT)/sta_${c}_max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(STA_OUT)/sta_${c}_min.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $::env(STA_OUT)/sta_${c}_drv.rpt

# The data path delay of the worst register-to-register path of a kind (max or min): the arrival at
# its end less the arrival at its first point (the launching register's clock pin). Returned with
# the two pins at once (a later search frees the path objects).
proc reg_path {kind {from ""} {to ""}} {
  if {$from eq ""} {
    set pes [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
               -path_delay $kind -group_path_count 1]
  } else {
    set pes [find_timing_paths -from [get_pins $from] -to [get_pins $to] -path_delay $kind]
  }
  if {[llength $pes] == 0} { puts "sta.tcl: no register-to-register $kind path"; exit 1 }
  set pts [get_property [lindex $pes 0] points]
  set p0 [lindex $pts 0]
  set p1 [lindex $pts end]
  return [list [get_full_name [get_property $p0 pin]] [get_full_name [get_property $p1 pin]] \
            [expr {[get_property $p1 arrival] - [get_property $p0 arrival]}]]
}
# the worst setup path between registers, timed late and early between the same two pins; the
# derate read back from the timer is its data path delay with and without the derate
lassign [reg_path max] start_max end_max d_late
set start_min $start_max
set end_min $end_max
set d_early [lindex [reg_path min $start_min $end_min] 2]
unset_timing_derate
set d_late0  [lindex [reg_path max $start_max $end_max] 2]
set d_early0 [lindex [reg_path min $start_min $end_min] 2]
derate_on
if {$d_late0 <= 0 || $d_early0 <= 0} { puts "sta.tcl: no delay on the reference paths"; exit 1 }
set late_pct  [expr {100.0 * ($d_late / $d_late0 - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $d_early / $d_early0)}]
# the slacks again, with the derate back in place: they must not have moved
if {abs([sta::worst_slack_cmd max] - $setup) > 1e-15 || abs([sta::worst_slack_cmd min] - $hold) > 1e-15} {
  puts "sta.tcl: the slacks moved when the derate was set again"; exit 1
}
puts "sta.tcl: derate read back on $start_max -> $end_max (late) and $start_min -> $end_min (early)"
puts [format "%s_setup_slack_ns = %.4f" $c [expr {$setup * 1e9}]]
puts [format "%s_hold_slack_ns = %.4f" $c [expr {$hold * 1e9}]]
puts [format "%s_derate_late_pct = %.3f" $c $late_pct]
puts [format "%s_derate_early_pct = %.3f" $c $early_pct]
