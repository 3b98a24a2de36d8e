set corner $::env(HOWVANE_CORNER)
set results $::env(HOWVANE_RESULTS)

# LIBRARY AND LAYOUT
read_liberty $::env(HOWVANE_LIBERTY)
read_db $results/6_final.odb

# PARASITICS
# Each corner is extracted and timed in a session of its own, so no clock latency mixes two corners.
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(HOWVANE_RCX_RULES)
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(HOWVANE_SDC)

# An unclocked register or an unconstrained endpoint leaves paths out of the slack. The forwarded
# clock's own port is the one output with no delay, since it is the bus's reference.
set setup_report $results/check_setup_$corner.rpt
check_setup -verbose -no_input_delay -multiple_clock -no_clock -loops -generated_clocks > $setup_report
check_setup -verbose -no_output_delay -unconstrained_endpoints >> $setup_report
set stream [open $setup_report]
set unchecked {}
foreach line [split [read $stream] "\n"] {
  set line [string trim $line]
  if {$line in {"" clk_logic}} continue
  if {[regexp {output port.* missing set_output_delay|unconstrained endpoint} $line]} continue
  lappend unchecked $line
}
close $stream
if {[llength $unchecked]} { error "unchecked at $corner: $unchecked" }

# SLACK
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
foreach side {max min} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-6} { error "no $side path timed at $corner" }
  puts [format "%s_slack_%s_ns = %.4f" [expr {$side eq "max" ? "setup" : "hold"}] $corner [expr {$slack * 1e9}]]
}
