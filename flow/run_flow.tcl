#!/usr/bin/env tclsh
# usage: tclsh flow/run_flow.tcl ?WORK?
# WORK defaults to build/flow and is emptied first

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
if {$argc > 1} {
    puts stderr "usage: tclsh flow/run_flow.tcl ?WORK?"
    exit 2
}
if {$argc == 1} {
    set work [file normalize [lindex $argv 0]]
}

# tools
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    puts stderr "run_flow: FLOW_HOME does not name the kit's OpenROAD flow"
    exit 1
}
set flow_home [file normalize $::env(FLOW_HOME)]
if {[string first $flow_home/ $work/] == 0 || [string first $work/ $root/] == 0} {
    puts stderr "run_flow: $work cannot be emptied for the flow"
    exit 2
}
set platform [file join $flow_home platforms ihp-sg13g2]
set tools {}
foreach tool {make openroad sta yosys klayout} {
    set path [auto_execok $tool]
    if {$path eq ""} {
        puts stderr "run_flow: $tool is not installed"
        exit 1
    }
    dict set tools $tool [lindex $path 0]
}

# the flow's own scripts want PyYAML, which a Python kept for KLayout alone may lack
set python ""
set candidates [list [auto_execok python3]]
if {[info exists ::env(PYTHON_EXE)]} {
    set candidates [linsert $candidates 0 $::env(PYTHON_EXE)]
}
foreach candidate $candidates {
    if {$candidate ne "" && ![catch {exec {*}$candidate -c "import yaml"}]} {
        set python [lindex $candidate 0]
        break
    }
}
if {$python eq ""} {
    puts stderr "run_flow: no Python with PyYAML for the flow's scripts"
    exit 1
}

file delete -force $work
file mkdir $work
cd $work

# synthesis to the final GDS
# one core, so that the bench leaves room for the rest of the sign-off
set log [file join $work flow.log]
set command [list [dict get $tools make] -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=1 \
    OPENROAD_EXE=[dict get $tools openroad] \
    OPENSTA_EXE=[dict get $tools sta] \
    YOSYS_EXE=[dict get $tools yosys] \
    KLAYOUT_CMD=[dict get $tools klayout] \
    PYTHON_EXE=$python \
    finish]
if {[catch {exec {*}$command >& $log}]} {
    puts stderr "run_flow: the flow failed, see $log"
    exit 1
}

# the flow's DRC deck is run here without its density rules, which its drc target cannot leave
# out. They hold for a whole chip after fill, and signoff's own DRC of a block skips them too.
set design [file join ihp-sg13g2 fag9t_standby base]
set gds [file join $work results $design 6_final.gds]
set drc_report [file join $work reports $design 6_drc.lyrdb]
set drc_log [file join $work logs $design 6_drc.log]
if {![file isfile $gds]} {
    puts stderr "run_flow: the flow left no $gds"
    exit 1
}
set command [list [dict get $tools klayout] -b -r [file join $platform drc sg13g2_minimal.lydrc] \
    -rd in_gds=$gds -rd report_file=$drc_report -rd densityRules=false -rd threads=1]
if {[catch {exec {*}$command >& $drc_log}] || ![file isfile $drc_report]} {
    puts stderr "run_flow: the DRC deck failed, see $drc_log"
    exit 1
}

puts "run_flow: routed design and reports in $work"
