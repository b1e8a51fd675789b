#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build sa_offset_test]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

# planted shifts must land within 1 mV, while a factor of 2 or a swapped sign misses by 10 mV or more
set tolerance 1.0
# a planted lag of 0.3 ns must reappear within 20 ps on its own edge
set lag 0.3
set lag_tolerance 0.02

file delete -force $work
file mkdir $work
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
}
close $init

# models and supply ahead of the case body, with its includes made absolute
proc write_deck {name source params} {
    global work kit
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle

    set deck [file join $work $name.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".param vdd=1.2"
    foreach {key value} $params {
        puts $out ".param $key=$value"
    }
    puts $out ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt"
    puts $out ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    puts $out ".temp 27"
    # ngspice 45 on KLU ends some of these runs after alterparam and reset with "incomplete
    # CKTunsetup()", and only when the deck holds the lossless line that lags DOUT, so the test
    # decks run on Sparse while the bench, which has no such line, keeps KLU
    puts $out ".option reltol=1e-3 sparse"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $source] $path]]"
        }
        puts $out $line
    }
    close $out
    return $deck
}

# returns {ok figures} with figures as a dict by name, or {failed message} with the search's error
proc run_case {name source params} {
    global work
    set deck [write_deck $name $source $params]
    set log [file join $work $name.log]
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here

    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name {offset_mv offset_magnitude_mv decision_ns decision_fall_ns decision_rise_ns} {
        if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {!$failed && [dict size $figures] == 5} {
        return [list ok $figures]
    }
    set message ""
    if {![regexp -line {^error: .*$} $text message]} {
        regexp -line {^.*(?:Error|error).*$} $text message
    }
    return [list failed $message]
}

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

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set planted [file join $cases sa_offset_planted.sp]
set straight [list reach 0.35n shape 0 lag ${lag}n]

# the amplifier as it is, for the base of the shifts and edges below
lassign [run_case planted_zero $planted [concat {plant 0} $straight]] status base
if {$status ne "ok"} {
    report planted_zero 0 "no figures printed ($base)"
    exit 1
}
set base_offset [dict get $base offset_mv]
set base_fall [dict get $base decision_fall_ns]
set base_rise [dict get $base decision_rise_ns]
report planted_zero [expr {[near [dict get $base offset_magnitude_mv] [expr {abs($base_offset)}] 0.001]
        && [near [dict get $base decision_ns] [expr {max($base_fall, $base_rise)}] 0.001]}] \
    "offset $base_offset mV, fall $base_fall ns, rise $base_rise ns"

# +20 mV on BL moves the flip to -20 mV with DOUT rising late, the reverse with it falling late,
# so each edge in turn is the slower one
foreach {name plant shape late} {planted_plus 0.02 1 rise planted_minus -0.02 2 fall} {
    lassign [run_case $name $planted [list plant $plant reach 0.35n shape $shape lag ${lag}n]] status figures
    if {$status ne "ok"} {
        report $name 0 "no figures printed ($figures)"
        continue
    }
    set offset [dict get $figures offset_mv]
    set shift [expr {$offset - $base_offset}]
    set expected [expr {-1000.0 * $plant}]
    report ${name}_shift [expr {[near $shift $expected $tolerance]
            && [near [dict get $figures offset_magnitude_mv] [expr {abs($offset)}] 0.001]}] \
        "shift [format %.3f $shift] mV, expected [format %.1f $expected] mV, magnitude [dict get $figures offset_magnitude_mv] mV"

    set fall [dict get $figures decision_fall_ns]
    set rise [dict get $figures decision_rise_ns]
    if {$late eq "rise"} {
        set expected_fall $base_fall
        set expected_rise [expr {$base_rise + $lag}]
    } else {
        set expected_fall [expr {$base_fall + $lag}]
        set expected_rise $base_rise
    }
    report ${name}_decision [expr {[near $fall $expected_fall $lag_tolerance]
            && [near $rise $expected_rise $lag_tolerance]
            && [near [dict get $figures decision_ns] [expr {[set base_$late] + $lag}] $lag_tolerance]}] \
        "fall $fall ns, rise $rise ns, decision [dict get $figures decision_ns] ns, $late expected late by $lag ns"
}

# cases that must fail, each with its own message: a flip beyond a short range, SAE never rising,
# DOUT never moving
foreach {name source params expected} [list \
        planted_beyond_range $planted [list plant 0.2 reach 0.1n shape 0 lag ${lag}n] "no 0 at the low end" \
        no_sae [file join $cases sa_offset_no_sae.sp] {} "SAE never rises" \
        stuck_dout $planted [list plant 0 reach 0.35n shape 3 lag ${lag}n] "DOUT has no edge"] {
    lassign [run_case $name $source $params] status result
    if {$status eq "ok"} {
        report $name 0 "printed offset [dict get $result offset_mv] mV"
    } else {
        report $name [expr {[string first $expected $result] >= 0}] "failed with '$result'"
    }
}

exit [expr {$failures > 0}]
