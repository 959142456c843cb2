# ----------------------------------------------------------------------------------------------
# report.tcl  Slack and antennas of the routed kaus2d_seq
# ----------------------------------------------------------------------------------------------

# One corner a session, with the flow's extracted parasitics
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# The port budgets count from the built tree, as in the flow after clock tree synthesis
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------------------------
# Constraint and extraction checks
# ----------------------------------------------------------------------------------------------
puts "begin check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "end check_setup"

report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts "result open_output [get_full_name $pin]"
  }
}

# ----------------------------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------------------------
# Recovery is timed within the bound on en, so the setup figure holds it too
puts "result setup_slack_ns [format %.4f [worst_slack -max]]"
puts "result hold_slack_ns [format %.4f [worst_slack -min]]"
set path [find_timing_paths -from [get_ports en] -path_delay max]
puts "result enable_slack_ns [format %.4f [sta::time_sta_ui [$path slack]]]"

report_checks -path_delay max -format end -group_path_count 20
report_checks -path_delay min -format end -group_path_count 20
report_checks -path_delay min_max

# ----------------------------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------------------------
if {$::env(FLOW_ANTENNAS)} {
  puts "result antenna_nets [check_antennas]"
}
