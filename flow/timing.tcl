# Routed timing at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_RCX_RULES FLOW_RES_FACTOR FLOW_CAP_FACTOR FLOW_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
# Scale the nominal extraction to the corner, because the flow's rules hold one model.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set cap $::env(FLOW_CAP_FACTOR)
adjust_rc -res_factor $::env(FLOW_RES_FACTOR) -cc_factor $cap -gndc_factor $cap
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Check the constraints
set check_file "$::env(FLOW_SPEF).check_setup"
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops > $check_file
set handle [open $check_file]
set problems [string trim [read $handle]]
close $handle
if {$problems ne ""} {
    puts $problems
    error "timing: check_setup reports problems at $::env(FLOW_CORNER)"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

puts [format "corner %s setup_slack_ns %.4f" $::env(FLOW_CORNER) [worst_slack -max]]
puts [format "corner %s hold_slack_ns %.4f" $::env(FLOW_CORNER) [worst_slack -min]]
