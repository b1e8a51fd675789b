#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests printed_figures.tcl]
set cases [file join $root tests cases]
set generator [file join $root benches gen_hold_margin.tcl]
set work [empty_work [file join $root build tests hold_margin]]

# the latch's margins must land within 5 mV, while a factor of 2, a swapped sign or swapped
# sides misses by 150 mV or more
set tolerance 5.0
set vdd 1.2

set failures 0
proc report {name pass detail} {
    global failures
    if {$pass} {
        puts "PASS $name: $detail"
    } else {
        puts "FAIL $name: $detail"
        incr failures
    }
}

# Every failing case below expects a message from the deck, but check here as well, because
# a missing ngspice would otherwise read as a cell that never flips.
if {[auto_execok ngspice] eq ""} {
    report ngspice 0 "ngspice is not on the path"
    exit 1
}

# returns {ok ""} or {failed message}
proc generate {cell deck} {
    global generator
    if {[catch {exec [info nameofexecutable] $generator $cell $deck} message]} {
        return [list failed $message]
    }
    return [list ok ""]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc device_line {deck name} {
    regexp -line -nocase "^$name .*\$" [read_text $deck] line
    return [string tolower $line]
}

# the real cell: only the storage pair has its gates moved
set deck [file join $work hold_margin.sp]
lassign [generate [file join $root spice fag9t_cell.sp] $deck] status message
if {$status ne "ok"} {
    report fag9t_cell 0 "generator failed: $message"
    exit 1
}
set gates {}
foreach name {xp1 xn1 xp2 xn2 xn6 xn7} {
    lappend gates [lindex [device_line $deck $name] 2]
}
report fag9t_cell [expr {$gates eq {q_gate q_gate qb_gate qb_gate qb q}}] "gates of P1 N1 P2 N2 N6 N7: $gates"

# lower case, ports in another order, a split pull-down and a device written source first
set split_deck [file join $work split.sp]
lassign [generate [file join $cases hold_margin_split.sp] $split_deck] status message
if {$status ne "ok"} {
    report split 0 "generator failed: $message"
} else {
    set gates {}
    foreach name {xp1 xn1a xn1b xp2 xn2 xn7} {
        lappend gates [lindex [device_line $split_deck $name] 2]
    }
    set instance [lrange [device_line $split_deck xcell] 1 end]
    report split [expr {$gates eq {q_gate q_gate q_gate qb_gate qb_gate q}
            && $instance eq {vdd 0 bl blb wl rl vs vr q qb q_gate qb_gate fag9t_cell_opened}}] \
        "gates $gates, instance $instance"
}

# netlists that the generator must refuse, without writing a deck
foreach {name cell expected} [list \
        missing [file join $cases hold_margin_absent.sp] "cannot read" \
        truncated [file join $cases hold_margin_truncated.sp] "no complete subcircuit" \
        no_pull_down [file join $cases hold_margin_no_pull_down.sp] "QB needs a PMOS and an NMOS"] {
    set refused [file join $work $name.sp]
    lassign [generate $cell $refused] status message
    report $name [expr {$status eq "failed" && [string first $expected $message] >= 0
            && ![file exists $refused]}] "$status: $message"
}

# the measurement deck around a stand-in cell in place of the opened fag9t_cell
proc run_stand_in {name cell params} {
    global deck work vdd
    set lines [split [read_text $deck] \n]
    set text "[lindex $lines 0]\n.param vdd=$vdd\n"
    foreach {key value} $params {
        append text ".param $key=$value\n"
    }
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase ".subckt fag9t_cell_opened *" $line]} {
            set inside 1
            append text [read_text $cell]
        } elseif {$inside} {
            if {[string match -nocase ".ends*" $line]} { set inside 0 }
        } else {
            append text $line\n
        }
    }
    set handle [open [file join $work $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    return [run_deck $work $name]
}

# Ideal inverters with thresholds tq (driving Q) and tqb (driving QB) hold a 1 up to
# min(tq, VDD - tqb) and a 0 up to min(VDD - tq, tqb). The two latches put the smaller side
# first on one and then on the other, each side set once by either inverter.
set latch [file join $cases hold_margin_latch.sp]
foreach {name tq tqb} {latch_q1_smaller 0.35 0.55 latch_q0_smaller 0.80 0.60} {
    set q1 [expr {1000 * min($tq, $vdd - $tqb)}]
    set q0 [expr {1000 * min($vdd - $tq, $tqb)}]
    set expected [dict create hold_margin_q1_mv $q1 hold_margin_q0_mv $q0 hold_margin_mv [expr {min($q1, $q0)}]]
    set figures [run_stand_in $name $latch [list q_threshold $tq qb_threshold $tqb]]
    if {$figures eq "void"} {
        report $name 0 "no figures printed"
        continue
    }
    set pass 1
    set detail {}
    dict for {figure wanted} $expected {
        if {![dict exists $figures $figure]} {
            set pass 0
            lappend detail "$figure missing"
            continue
        }
        set value [dict get $figures $figure]
        if {abs($value - $wanted) > $tolerance} { set pass 0 }
        lappend detail "$figure [format %.2f $value] ([format %.0f $wanted])"
    }
    report $name $pass [join $detail {, }]
}

# a cell that never flips must print no margin and say why
set figures [run_stand_in stuck [file join $cases hold_margin_stuck.sp] {}]
set log [read_text [file join $work stuck.log]]
report stuck [expr {$figures eq "void" && ![regexp -line {^hold_margin\w* *=} $log]
        && [string first "error: the cell never flips from 1 to 0" $log] >= 0}] \
    [expr {$figures eq "void" ? "no figures" : "printed $figures"}]

exit [expr {$failures > 0}]
