# --------------------------------------------------------------------------------------------------
# report.tcl: timing of the routed Gurtick logic at one corner
# --------------------------------------------------------------------------------------------------
# As sign-off reads it: one corner's Liberty loaded, parasitics extracted from the routed layout
# with the platform's RC rules, the SDC (with its 5% derate) read with the clock tree built, clocks
# propagated.
# Environment: GURTICK_ODB (the routed database), GURTICK_SDC, GURTICK_LIB (the corner's Liberty),
# GURTICK_RCX (RC rules), GURTICK_CORNER (name in the printed lines), GURTICK_SPEF (where the
# extracted parasitics are written and read back).
# Prints check_setup's warnings between "CHECK_SETUP begin" and "CHECK_SETUP end", lines
# "FIGURE setup_slack_ns X" and "FIGURE hold_slack_ns X", then the worst paths.
foreach v {GURTICK_ODB GURTICK_SDC GURTICK_LIB GURTICK_RCX GURTICK_CORNER GURTICK_SPEF} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "report.tcl: $v is not set" }
}
read_db $::env(GURTICK_ODB)
read_liberty $::env(GURTICK_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(GURTICK_RCX)
write_spef $::env(GURTICK_SPEF)
read_spef $::env(GURTICK_SPEF)
set ::clock_tree_built 1
read_sdc $::env(GURTICK_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated
# benches/flow/run.py reads what check_setup prints between these lines
puts "CHECK_SETUP begin"
check_setup -verbose
puts "CHECK_SETUP end"

# Worst slack in the user's unit (ns); a check with no constrained path has none to print.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "report.tcl: no constrained path for $name" }
  puts [format "FIGURE %s %.4f" $name $slack]
}
puts "corner $::env(GURTICK_CORNER)"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_tns
report_check_types -max_slew -max_capacitance -max_fanout -violators
