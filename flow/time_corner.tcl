# one corner of the routed controller in OpenROAD, named by the environment:
# TIMING_LIBERTY, TIMING_ODB, TIMING_SDC, TIMING_RULES and TIMING_REPORTS (a folder)

foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_RULES TIMING_REPORTS} {
    if {![info exists ::env($name)]} {
        puts stderr "time_corner: $name is not set"
        exit 1
    }
}
foreach name {TIMING_LIBERTY TIMING_ODB TIMING_SDC TIMING_RULES} {
    if {![file readable $::env($name)]} {
        puts stderr "time_corner: $::env($name) cannot be read"
        exit 1
    }
}
set reports $::env(TIMING_REPORTS)
file mkdir $reports

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# 5% derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef [file join $reports routed.spef]
read_spef [file join $reports routed.spef]

# reports
# the release of RST_N is timed as well
set sta_recovery_removal_checks_enabled 1
check_setup -verbose > [file join $reports check_setup.rpt]
report_checks -path_delay max -group_path_count 10 -fields {slew cap input_pins} -digits 4 \
    > [file join $reports setup.rpt]
report_checks -path_delay min -group_path_count 10 -fields {slew cap input_pins} -digits 4 \
    > [file join $reports hold.rpt]
report_worst_slack -max -digits 4 > [file join $reports worst_slack.rpt]
report_worst_slack -min -digits 4 >> [file join $reports worst_slack.rpt]
