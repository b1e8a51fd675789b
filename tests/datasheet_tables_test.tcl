#!/usr/bin/env tclsh
# the datasheet's tables against a values file with known figures

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
set out [file join $root build tests datasheet]
file mkdir $out
set script [file join $root doc datasheet_tables.tcl]

set failures 0
proc check {case ok} {
    global failures
    puts [expr {$ok ? "ok    $case" : "FAIL  $case"}]
    if {!$ok} { incr failures }
}

proc rows_of {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set rows {}
    foreach block [lrange [split [string map {"   * - " \x01} $text] \x01] 1 end] {
        set cells [list]
        foreach line [split $block \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[string match "- *" $line]} { set line [string range $line 2 end] }
            if {[string match "Rows held*" $line] || [string match ".. *" $line] || [string match ":*" $line]} break
            lappend cells $line
        }
        dict set rows [lindex $cells 0] [lrange $cells 1 end]
    }
    return $rows
}

set result [file join $out good.rst]
check "a good run is written" [expr {![catch {exec tclsh $script [file join $cases good] "a test run" $result}]}]
set rows [rows_of $result]
# -40 C holds the smaller value at even corners and the larger at odd ones
check "access per temperature, both orders" [expr {[dict get $rows "Read access, -40 C"] eq {ns 1.000 3.000 3.000 5.000 5.000}}]
check "split keeps its own temperature" [expr {[dict get $rows "Bitline split at SAE, 85 C"] eq {mV 200 200 400 400 600}}]
check "slowest write sample" [expr {[dict get $rows "Write from WL, slowest of 20 samples"] eq {ns -- 1.750 -- 1.750 1.750}}]
check "largest trip point" [expr {[dict get $rows "Sense trip point, largest of 40"] eq {mV 30.0 31.0 32.0 33.0 34.0}}]
check "sigma from its quoted place" [expr {[dict get $rows "Sense offset sigma, 40 samples"] eq {mV 7.00 8.00 9.00 10.00 11.00}}]
check "model figures from the log" [expr {[dict get $rows "Model read access"] eq {ns 2.460 -- -- -- --}}]
check "a garbled value fails" [catch {exec tclsh $script [file join $cases garbled] "a test run" [file join $out garbled.rst]}]
check "a missing run fails" [catch {exec tclsh $script [file join $cases nothing] "a test run" [file join $out missing.rst]}]

if {$failures} {
    puts "$failures datasheet table cases failed"
    exit 1
}
puts "all datasheet table cases passed"
