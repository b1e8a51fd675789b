#!/usr/bin/env tclsh
# known-answer tests of benches/spice_lib.tcl, the ngspice runs of the command benches

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_lib.tcl]
source [file join $root benches spice_lib.tcl]

set failures 0
proc check {case ok {detail ""}} {
    global failures
    if {$ok} {
        puts "ok    $case"
    } else {
        puts "FAIL  $case $detail"
        incr failures
    }
}
proc fails {script pattern} {
    set failed [catch {uplevel 1 $script} message]
    return [expr {$failed && [string match $pattern $message]}]
}

set work [file join $root build tests spice_lib]
file delete -force $work
file mkdir $work [file join $work init]
if {[info exists env(SPICE_USERINIT_DIR)]} { set saved $env(SPICE_USERINIT_DIR) }

# the run folder needs signoff's start-up file
unset -nocomplain env(SPICE_USERINIT_DIR)
check folder_unset [fails {spice_run_folder $work $root} "*SPICE_USERINIT_DIR is not set*"]
set env(SPICE_USERINIT_DIR) [file join $work init]
check folder_no_init [fails {spice_run_folder $work $root} "*.spiceinit cannot be read"]
set handle [open [file join $work init .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
check folder_ready [expr {![catch {spice_run_folder $work $root}]}]
check folder_link [expr {[file readlink [file join $work {$root}]] eq $root}]
check folder_again [expr {![catch {spice_run_folder $work $root}]}]
unset env(SPICE_USERINIT_DIR)

# a divider of 1 kohm over 3 kohm from 1 V: 0.75 V, not half of it or twice
set divider "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\nprint out\n.endc\n.end"
if {[catch {spice_run $work divider $divider} log]} {
    check divider_runs 0 $log
} else {
    set out [dict get [printed_figures $log out] out]
    check divider_value [expr {abs($out - 0.75) < 1e-6}] $out
}
check divider_deck_kept [file exists [file join $work divider.sp]]

# a failed measure, an unreadable deck and a missing folder fail
set measure "* measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a 0 1k\n.tran 0.1n 10n\n.control\nrun\nmeas tran never when v(a)=2 rise=1\n.endc\n.end"
check measure_failed [fails {spice_run $work measure $measure} "measure.sp: *"]
check garbled_deck [fails {spice_run $work garbled "* garbled\nq1 a b\n.control\nop\n.endc\n.end"} "*garbled*"]
check missing_folder [fails {spice_run [file join $work none] x "* x\n.end"} *]

if {[info exists saved]} { set env(SPICE_USERINIT_DIR) $saved }
if {$failures} {
    puts "spice_lib_test: $failures failed"
    exit 1
}
puts "spice_lib_test: all passed"
