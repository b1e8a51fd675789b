#!/usr/bin/env tclsh
# the flow bench of signoff/sram.toml, which runs the flow afresh in every run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_report.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}

proc fail {message} {
    puts stderr "flow_bench: $message"
    exit 1
}

if {[catch {exec [info nameofexecutable] [file join $root flow run_flow.tcl] $work >@ stderr 2>@ stderr}]} {
    fail "the flow did not finish"
}

set design [file join ihp-sg13g2 fag9t_standby base]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set openroad [auto_execok openroad]
if {$openroad eq ""} {
    fail "openroad is not installed"
}

# timing, one corner at a time
set slack_reports {}
set check_reports {}
dict for {corner library} $libraries {
    set reports [file join $work timing $corner]
    file mkdir $reports
    set ::env(TIMING_LIBERTY) [file join $platform lib $library]
    set ::env(TIMING_ODB) [file join $work results $design 6_final.odb]
    set ::env(TIMING_SDC) [file join $root flow fag9t_standby.sdc]
    set ::env(TIMING_RULES) [file join $platform rcx_patterns.rules]
    set ::env(TIMING_REPORTS) $reports
    set log [file join $reports timing.log]
    # extraction may leave files in the working folder
    cd $reports
    if {[catch {exec {*}$openroad -no_init -no_splash -threads 1 -exit \
            [file join $root flow time_corner.tcl] >& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    cd $root
    lappend slack_reports [file join $reports worst_slack.rpt]
    lappend check_reports [file join $reports check_setup.rpt]
}

if {[catch {flow_figures $slack_reports $check_reports \
        [file join $work reports $design 5_route_drc.rpt] \
        [file join $work logs $design 5_2_route.log] \
        [file join $work reports $design 6_drc.lyrdb]} figures]} {
    fail $figures
}
foreach name {setup_slack_ns hold_slack_ns route_violations} {
    puts "$name = [dict get $figures $name]"
}
