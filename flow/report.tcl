# ============================================================================
# report.tcl  -  violations and slack of the routed sequencer
# ============================================================================

# Design and corners
source $::env(SCRIPTS_DIR)/util.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
check_setup -verbose

# Parasitics
# Each corner is extracted with its own kit rules (maximum RC at slow,
# minimum at fast), rather than with the flow's single nominal set.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
define_process_corner -ext_model_index 0 rcx
foreach {corner rc} {slow max fast min} {
    extract_parasitics -ext_model_file $rules.$rc.calibre
    write_spef $::env(RESULTS_DIR)/final_$corner.spef
}
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/final_$corner.spef
}

# Routing and antenna violations
set drc_file $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_file] } {
    error "no detailed routing report $drc_file"
}
set handle [open $drc_file]
set drc_count [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set antenna_count [check_antennas]

# Slack
# Setup covers recovery and the port bounds, hold covers removal.
set setup_slack 1e30
set hold_slack  1e30
foreach corner $::env(CORNERS) {
    set setup_slack [expr { min($setup_slack, [sta::worst_slack -max -corner $corner]) }]
    set hold_slack  [expr { min($hold_slack,  [sta::worst_slack -min -corner $corner]) }]
    report_checks -corner $corner -path_delay min_max -group_path_count 5 \
        -format full_clock_expanded
}
if { $setup_slack > 1e20 || $hold_slack > 1e20 } {
    error "no timed path"
}

# Figures
set handle [open $::env(FIGURES_FILE) w]
puts $handle "violations = [expr { $drc_count + $antenna_count }]"
puts $handle [format "setup_slack_ns = %.3f" $setup_slack]
puts $handle [format "hold_slack_ns = %.3f" $hold_slack]
close $handle
