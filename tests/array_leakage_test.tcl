#!/usr/bin/env tclsh
# known-answer tests of the array's standby bench, run against a stand-in fag9t_array

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests printed_figures.tcl]
set work [empty_work [file join $root build tests array_leakage]]

set handle [open [file join $root benches array_leakage.sp]]
set bench [read $handle]
close $handle

# stand-in cells
# a held cell keeps its initial charge, a stuck one is pulled to Q high, a flat one to mid-rail
set cells {
.subckt held_cell
c_q q 0 10f
c_qb qb 0 10f
c_rb rb 0 1f
c_rbb rbb 0 1f
.ends held_cell
.subckt stuck_cell
v_q q_s 0 1.2
r_q q_s q 1k
r_qb qb 0 1k
c_rb rb 0 1f
c_rbb rbb 0 1f
.ends stuck_cell
.subckt flat_cell
v_q mid 0 0.6
r_q mid q 1k
r_qb mid qb 1k
c_rb rb 0 1f
c_rbb rbb 0 1f
.ends flat_cell
}

# 98 ports in the bench's order, the supply at p96 and ground at p97
proc stand_in {leak planted} {
    global cells
    set ports {}
    for {set i 0} {$i < 98} {incr i} { lappend ports p$i }
    set text "$cells.subckt fag9t_array [join $ports]\n"
    if {$leak ne ""} { append text "r_leak $leak 2.4meg\n" }
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            set kind held_cell
            if {[dict exists $planted r${row}c$column]} { set kind [dict get $planted r${row}c$column] }
            append text "xr${row}c$column $kind\n"
        }
    }
    return "$text.ends fag9t_array\n"
}

# returns the printed figures as a dict, or "void" when ngspice or a measure failed
proc run_case {name leak planted {stop ""}} {
    global work bench
    set deck $bench
    if {$stop ne ""} { regsub -line {^\.tran .*$} $deck ".tran 100p $stop uic" deck }
    set lines [split $deck \n]
    set text "[lindex $lines 0]\n.param vdd=1.2\n[stand_in $leak $planted]"
    append text [join [lrange $lines 1 end] \n]
    set handle [open [file join $work $name.sp] w]
    puts $handle $text
    close $handle
    return [run_deck $work $name]
}

set failures 0
proc expect {case figures wanted} {
    global failures
    set pass 1
    set seen {}
    if {$figures eq "void"} {
        set pass 0
        set seen void
    } else {
        foreach {figure value tolerance} $wanted {
            if {![dict exists $figures $figure]} {
                set pass 0
                lappend seen "$figure missing"
                continue
            }
            set got [dict get $figures $figure]
            lappend seen "$figure $got"
            if {abs($got - $value) > $tolerance} { set pass 0 }
        }
    }
    puts "[expr {$pass ? "PASS" : "FAIL"}] $case: [join $seen {, }]"
    if {!$pass} { incr failures }
}

proc expect_void {case figures} {
    global failures
    set pass [expr {$figures eq "void"}]
    puts "[expr {$pass ? "PASS" : "FAIL"}] $case: [expr {$pass ? "failed as it must" : "gave $figures"}]"
    if {!$pass} { incr failures }
}

# 2.4 Mohm at 1.2 V is 0.5 uA, from the supply or from a bitline, whose 200 ohm feed shares
# the measured source; a path from a word line (held low) draws nothing from it
expect supply_leak [run_case supply_leak "p96 p97" {}] {array_leakage_ua 0.5 0.005 held_bits 256 0}
expect bitline_leak [run_case bitline_leak "p3 p97" {}] {array_leakage_ua 0.5 0.005 held_bits 256 0}
expect word_line_leak [run_case word_line_leak "p32 p97" {}] {array_leakage_ua 0 0.001 held_bits 256 0}

# r0c0 stores 0, so a cell stuck at 1 there is lost, while at r0c1, which stores 1, it is held;
# a mid-rail cell is lost whatever it stores
expect stuck_on_zero [run_case stuck_on_zero "" {r0c0 stuck_cell}] {held_bits 255 0}
expect stuck_on_one [run_case stuck_on_one "" {r0c1 stuck_cell}] {held_bits 256 0}
expect two_lost [run_case two_lost "" {r0c0 stuck_cell r9c14 flat_cell}] {held_bits 254 0}

# a run that ends before the averaging window does, and an array that is not there
expect_void cut_short [run_case cut_short "p96 p97" {} 25n]
set saved $bench
regsub -line {^xarray .*$} $bench "" bench
expect_void no_array [run_case no_array "p96 p97" {}]
set bench $saved

puts "[expr {$failures ? "FAIL" : "PASS"}] array leakage measurements, $failures failed"
exit [expr {$failures ? 1 : 0}]
