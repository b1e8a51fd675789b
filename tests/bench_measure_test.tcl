#!/usr/bin/env tclsh
# known-answer tests of the measurements in the generated top-level testbenches
# each case runs a generated deck against a stand-in fag9t_top whose outputs and probed
# nodes are voltage sources with known waveforms

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests printed_figures.tcl]
set write_benches 0
source [file join $root benches gen_benches.tcl]
set work [empty_work [file join $root build tests measure]]

proc level {value} { return [expr {$value ? 1.2 : 0}] }

# waveform of a node that moves to each value at its time, with 50 ps edges
proc wave {start changes} {
    set points [list 0 $start]
    set now $start
    foreach change $changes {
        lassign $change time value
        if {$value == $now} continue
        lappend points [ns $time] $now [ns [expr {$time + 0.05}]] $value
        set now $value
    }
    return "pwl([join $points])"
}

# stand-in top: DOUT and READY driven, inner nodes of the macro as sources
proc stand_in {douts inner} {
    global bits
    set ports {CLK EN WE A0 A1 A2 A3}
    for {set b 0} {$b < $bits} {incr b} { lappend ports DIN$b }
    for {set b 0} {$b < $bits} {incr b} { lappend ports DOUT$b }
    lappend ports SLEEP RST_N READY VDD VSS
    set text ".subckt fag9t_top [join $ports]\n"
    for {set b 0} {$b < $bits} {incr b} {
        append text "v_dout$b dout${b}_s 0 [lindex $douts $b]\nr_dout$b dout${b}_s DOUT$b 10\n"
    }
    append text "r_ready READY VDD 1k\nxmacro stand_in_macro\n.ends fag9t_top\n"
    append text [stand_in_level stand_in_macro $inner]
    return $text
}

# nodes named by their path below the macro, such as sae or xarray.xr6c3.q
proc stand_in_level {name inner} {
    set text ""
    set local ""
    set children {}
    foreach {path source} $inner {
        set parts [split $path .]
        if {[llength $parts] == 1} {
            append local "v_$path $path 0 $source\nr_$path $path 0 100k\n"
        } else {
            dict lappend children [lindex $parts 0] [join [lrange $parts 1 end] .] $source
        }
    }
    set body ""
    dict for {child nodes} $children {
        append body "$child ${name}_$child\n"
        append text [stand_in_level ${name}_$child $nodes]
    }
    return "$text.subckt $name\n$local$body.ends $name\n"
}

# runs a generated deck against a stand-in, returns the figures it printed, or "void"
# when ngspice failed, a measure failed or an error was reported
proc run_bench {name deck top {may_fail {}}} {
    global work
    set handle [open [file join $work $name.top.sp] w]
    puts $handle $top
    close $handle
    set lines [split $deck \n]
    set text "[lindex $lines 0]\n.param vdd=1.2\n"
    foreach line [lrange $lines 1 end] {
        if {[string match ".include ../spice/fag9t_top.sp" $line]} { set line ".include $name.top.sp" }
        if {[string match "xload_*" $line] || [string match ".ic *" $line]} continue
        append text $line\n
    }
    set handle [open [file join $work $name.sp] w]
    puts $handle $text
    close $handle
    return [run_deck $work $name $may_fail]
}

set failures 0
proc expect {case figures figure wanted tolerance} {
    global failures
    if {$figures eq "void" || ![dict exists $figures $figure]} {
        puts "FAIL $case: no $figure"
        incr failures
        return
    }
    set value [dict get $figures $figure]
    if {abs($value - $wanted) > $tolerance} {
        puts "FAIL $case: $figure = $value, expected $wanted"
        incr failures
    } else {
        puts "PASS $case: $figure = $value"
    }
}
proc expect_void {case figures} {
    global failures
    if {$figures eq "void"} {
        puts "PASS $case: no figure"
    } else {
        puts "FAIL $case: printed $figures"
        incr failures
    }
}

# pattern: 3 bits wrong in two reads, so 509 of 512
proc pattern_douts {errors} {
    global pattern_reads bits
    set douts {}
    for {set b 0} {$b < $bits} {incr b} {
        set changes {}
        set index 0
        foreach read $pattern_reads {
            lassign $read cycle word
            if {[dict exists $errors $index]} { set word [expr {$word ^ [dict get $errors $index]}] }
            lappend changes [list [expr {[edge_time $cycle] + 2.0}] [level [bit $word $b]]]
            incr index
        }
        lappend douts [wave 0 $changes]
    }
    return $douts
}
set figures [run_bench pattern_errors $bench_text(pattern.sp) [stand_in [pattern_douts {3 0x0011 20 0x8000}] {}]]
expect pattern_errors $figures correct_bits 509 0.1
set figures [run_bench pattern_clean $bench_text(pattern.sp) [stand_in [pattern_douts {}] {}]]
expect pattern_clean $figures correct_bits 512 0.1

# read: DOUT edges of each read spread over 0.75 ns in either order, the last 1.75 ns after
# its clock edge in one read and 1.9 ns in the other; splits of 300 mV but one of 150 mV.
# D8 rises 5 ns after the write's edge and the first read's, and falls at the given times after
# them; a time of 0 leaves it high.
proc read_case {name order worst_read narrow_read narrow_bit stuck {wrong_bit -1} {flag_clears {7.0 7.0}} {sae_reads {}} {frozen 0}} {
    global bits bench_text read_word read_cycles
    set douts {}
    set sae {}
    foreach {cycle expected} $read_cycles {
        if {[llength $sae_reads] && $cycle ni $sae_reads} continue
        lappend sae [list [expr {[edge_time $cycle] + 1.2 - 0.025}] 1.2] [list [expr {[edge_time $cycle] + 2.5}] 0]
    }
    set d8 {}
    foreach cycle {0 1} clear $flag_clears {
        lappend d8 [list [expr {[edge_time $cycle] + 5}] 1.2]
        if {$clear > 0} { lappend d8 [list [expr {[edge_time $cycle] + $clear - 0.025}] 0] }
    }
    set inner [list sae [wave 0 $sae] d8 [wave 0 $d8]]
    for {set b 0} {$b < $bits} {incr b} {
        set changes {}
        set bl {}
        set blb {}
        foreach {cycle expected} $read_cycles {
            set clock [edge_time $cycle]
            set step [expr {$order eq "rising" ? $b : $bits - 1 - $b}]
            set last [expr {$cycle == $worst_read ? 1.75 : 1.5}]
            set time [expr {$clock + $last - 0.75 + 0.05 * $step - 0.025}]
            if {$b == $stuck && $cycle == $worst_read} { set time [expr {$clock + 20}] }
            lappend changes [list $time [level [bit $expected $b]]]
            set split [expr {$b == $narrow_bit && $cycle == $narrow_read ? 0.15 : 0.3}]
            set falling [expr {[bit $expected $b] ? "blb" : "bl"}]
            if {$b == $wrong_bit && $cycle == $narrow_read} {
                set split 0.1
                set falling [expr {$falling eq "bl" ? "blb" : "bl"}]
            }
            foreach line {bl blb} {
                set level [expr {$line eq $falling ? 1.2 - $split : 1.2}]
                lappend $line [list [expr {$clock + 0.8}] $level] [list [expr {$clock + 3}] 1.2]
            }
        }
        if {$frozen} { set changes {} }
        lappend douts [wave [level [bit $read_word $b]] $changes]
        lappend inner bl$b [wave 1.2 $bl] blb$b [wave 1.2 $blb]
    }
    return [run_bench $name $bench_text(read.sp) [stand_in $douts $inner] {sense1 sense2}]
}
lassign $read_cycles first - second
set figures [read_case read_rising rising $first $first 3 -1]
expect read_rising $figures access_ns 1.75 0.02
expect read_rising $figures split_mv 150 2
set figures [read_case read_falling falling $second $second 12 -1]
expect read_falling $figures access_ns 1.75 0.02
expect read_falling $figures split_mv 150 2
set figures [read_case read_wrong_way rising $first $second 3 -1 5]
expect read_wrong_way $figures split_mv -100 2
set figures [read_case read_stuck rising $second $first 3 5]
expect read_stuck $figures access_ns 10 0.01
expect read_stuck $figures wrong_bits 1 0.1
expect read_rising [read_case read_rising rising $first $first 3 -1] wrong_bits 0 0.1

# access flag: the smaller margin to the next edge, after the write in one case and after the
# read in the other, and none when D8 stays high after the read
expect flag_after_write [read_case flag_after_write rising $first $first 3 -1 -1 {7.4 7.0}] \
    access_flag_margin_ns 2.6 0.01
expect flag_after_read [read_case flag_after_read rising $first $first 3 -1 -1 {7.0 7.6}] \
    access_flag_margin_ns 2.4 0.01
expect_void flag_stuck [read_case flag_stuck rising $first $first 3 -1 -1 {7.0 0}]

# no SAE in the second read: no split is taken there, so the smallest counts as 0, while its
# DOUT edges still give the access; and no SAE in either read
set figures [read_case sae_missing rising $first $first 3 -1 -1 {7.0 7.0} [list $first]]
expect sae_missing $figures split_mv 0 0.01
expect sae_missing $figures access_ns 1.75 0.02
set figures [read_case sae_never rising $first $first 3 -1 -1 {7.0 7.0} {none}]
expect sae_never $figures split_mv 0 0.01

# DOUT never moves: the first read leaves every bit wrong, and the second finds the word that
# DOUT started with, which no read put there
set figures [read_case dout_frozen rising $first $first 3 -1 -1 {7.0 7.0} {} 1]
expect dout_frozen $figures wrong_bits 32 0.1
expect dout_frozen $figures access_ns 10 0.01

# write: the checkerboard row and then the lone-1 row each take their inverse. Every cell settles
# some time after its word line at 50%, the worst in the write of 0 of the first write in one case
# and in the lone 1 of the second in the other; a cell that never flips in either row; bumps on
# rows beside both; WEN falling after or before WL is low, with the smaller margin in either
# write; word lines of unequal peaks; one device pair driven above the rest
proc write_case {deck name worst stuck bumps peaks releases planted} {
    global bits bench_text write_initial
    set prefix [expr {$deck eq "write_sigma" ? "sigma" : "write"}]
    foreach name {cycles neighbours stressed_nodes stop} {
        upvar #0 ${prefix}_$name write_$name
    }
    set inner {}
    foreach node $write_stressed_nodes {
        if {[regexp {^v\(xtop\.xmacro\.(.*)\)$} $node - path]} { dict set inner $path "dc 0" }
    }
    set word_lines {}
    set wen {}
    set index 0
    foreach cycle [lrange $write_cycles 1 end] peak $peaks release $releases {
        lassign $cycle - - row word
        set edge [edge_time [expr {$index + 1}]]
        set rise [expr {$edge + 1.5}]
        set fall [expr {$rise + 2.0}]
        dict lappend word_lines $row [list $rise $peak] [list $fall 0]
        lappend wen [list $edge 1.2] [list [expr {$fall + $release}] 0]
        set half_time [expr {$rise + 0.05 * 0.6 / $peak}]
        for {set c 0} {$c < $bits} {incr c} {
            set value [bit $word $c]
            set settle [expr {$value ? 0.4 : 0.6}]
            if {[list $row $c] eq [lrange $worst 0 1]} { set settle [lindex $worst 2] }
            set time [expr {$half_time + $settle - 0.045}]
            if {[list $row $c] eq $stuck} { set time [expr {$write_stop + 5}] }
            if {$index == 0 && $value && $c == 1} { set time [expr {$rise - 0.5}] }
            dict set inner xarray.xr${row}c${c}_q [wave [level [expr {!$value}]] [list [list $time [level $value]]]]
            dict set inner xarray.xr${row}c${c}_qb [wave [level $value] [list [list $time [level [expr {!$value}]]]]]
        }
        incr index
    }
    dict for {row changes} $word_lines { dict set inner wl$row [wave 0 $changes] }
    dict set inner wen [wave 0 $wen]
    foreach r $write_neighbours {
        for {set c 0} {$c < $bits} {incr c} {
            set value [bit [lindex $write_initial $r] $c]
            dict set inner xarray.xr${r}c${c}_q "dc [level $value]"
            dict set inner xarray.xr${r}c${c}_qb "dc [level [expr {!$value}]]"
        }
    }
    foreach {path from to} $bumps {
        dict set inner $path [wave $from [list [list [expr {[edge_time 1] + 2.5}] $to] [list [expr {[edge_time 1] + 3}] $from]]]
    }
    dict set inner xrowdec.xr9.mw [wave 0 {{0.3 3.0} {0.6 0}}]
    foreach {path peak} $planted {
        dict set inner $path [wave 0 [list [list [expr {[edge_time 2] + 2}] $peak] [list [expr {[edge_time 2] + 2.5}] 0]]]
    }
    return [run_bench $name $bench_text($deck.sp) [stand_in [lrepeat $bits "dc 0"] $inner]]
}
# the word line reaches 0.6 V this long after it starts to rise
proc half_of {peak} { return [expr {0.05 * 0.6 / $peak}] }
set figures [write_case write write_zero_worst {6 2 1.3} {} {xarray.xr5c2_q 1.2 1.05 xarray.xr10c8_qb 0 0.06} \
    {1.45 1.52} {0.5 0.3} {xrowdec.xr3.wlb 1.62 xrowdec.vwl 1.5}]
expect write_zero_worst $figures write_ns 1.3 0.01
expect write_zero_worst $figures wrong_cells 0 0.1
expect write_zero_worst $figures neighbour_bump_pct 12.5 0.1
expect write_zero_worst $figures release_margin_ns [expr {0.3 - [half_of 1.52]}] 0.005
expect write_zero_worst $figures wl_peak_v 1.52 0.005
expect write_zero_worst $figures oxide_v 1.62 0.005
set figures [write_case write write_one_worst {9 15 1.1} {} {xarray.xr8c2_q 1.2 1.14 xarray.xr7c8_qb 0 0.15} \
    {1.52 1.45} {-0.2 0.3} {xrowdec.xr3.wlb 1.5 xrowdec.vwl 1.58}]
expect write_one_worst $figures write_ns 1.1 0.01
expect write_one_worst $figures neighbour_bump_pct 12.5 0.1
expect write_one_worst $figures release_margin_ns [expr {-0.2 - [half_of 1.52]}] 0.005
expect write_one_worst $figures wl_peak_v 1.52 0.005
expect write_one_worst $figures oxide_v 1.58 0.005
# a cell that never flips counts as written at the end of the window, 8 ns after the last edge
set figures [write_case write write_stuck_lone {6 2 1.3} {9 15} {} {1.45 1.45} {0.3 0.3} {}]
expect write_stuck_lone $figures wrong_cells 1 0.1
expect write_stuck_lone $figures write_ns [expr {8 - 0.05 - 1.5 - [half_of 1.45]}] 0.01
expect write_stuck_lone $figures oxide_v 1.45 0.005
set figures [write_case write write_stuck_checker {9 15 1.1} {6 4} {} {1.45 1.45} {0.3 0.3} {}]
expect write_stuck_checker $figures wrong_cells 1 0.1
expect write_stuck_checker $figures write_ns [expr {18 - 0.05 - 1.5 - [half_of 1.45]}] 0.01

# write_sigma: the lone 1 is printed apart from the row's slowest cell, its writes of 0 at 0.6 ns
set figures [write_case write_sigma sigma_lone_slow {9 15 1.1} {} {} 1.45 0.3 {}]
expect sigma_lone_slow $figures watched_ns 1.1 0.01
expect sigma_lone_slow $figures write_ns 1.1 0.01
set figures [write_case write_sigma sigma_lone_fast {9 15 0.2} {} {} 1.45 0.3 {}]
expect sigma_lone_fast $figures watched_ns 0.2 0.01
expect sigma_lone_fast $figures write_ns 0.6 0.01
set figures [write_case write_sigma sigma_lone_stuck {9 3 1.1} {9 15} {} 1.45 0.3 {}]
expect sigma_lone_stuck $figures watched_ns [expr {8 - 0.05 - 1.5 - [half_of 1.45]}] 0.01
expect sigma_lone_stuck $figures wrong_cells 1 0.1

# wake: DOUT moves from the inverse to the word, the last bit 18.5 ns after SLEEP falls at 50%,
# with the bits in either order, one bit of the read presented with SLEEP wrong, and two cells
# changed in standby. The supply feeds 0.5 uA through a resistor and a 20 uA pulse of 1 ns once
# a period, 2.5 uA in all, and 100 uA while standby is entered and while it is left, outside the
# window.
proc wake_case {name planted {order rising} {wake 18.5} {supply {}} {stop ""}} {
    global bits rows bench_text wake_word wake_expected sleep_fall
    set word $wake_word
    set inverse_word [inverse $word]
    set sleep_half [expr {$sleep_fall + 0.05}]
    set douts {}
    for {set b 0} {$b < $bits} {incr b} {
        set early [bit $inverse_word $b]
        if {$b == 6} { set early [expr {!$early}] }
        set changes [list [list [expr {[edge_time 0] + 2.0}] [level $early]]]
        if {$b == 6} { lappend changes [list [expr {[edge_time 1] + 2.0}] [level [bit $inverse_word $b]]] }
        set step [expr {$order eq "rising" ? $b : $bits - 1 - $b}]
        lappend changes [list [expr {$sleep_half + $wake - 0.15 + 0.01 * $step - 0.025}] [level [bit $word $b]]]
        lappend douts [wave [level [expr {![bit $inverse_word $b]}]] $changes]
    }
    set inner {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $bits} {incr c} {
            set value [bit [lindex $wake_expected $r] $c]
            set q [level $value]
            set qb [level [expr {!$value}]]
            if {[dict exists $planted "$r $c q"]} { set q [level [expr {!$value}]] }
            if {[dict exists $planted "$r $c qb"]} { set qb [level $value] }
            lappend inner xarray.xr${r}c${c}_q "dc $q" xarray.xr${r}c${c}_qb "dc $qb"
        }
    }
    if {$supply eq ""} {
        set supply "r_load VDD VSS 2.4meg
i_clock VDD VSS pulse(0 20u 25.2n 50p 50p 0.95n 10n)
i_enter VDD VSS pwl(0 0 12n 0 12.05n 100u 27n 100u 27.05n 0)
i_leave VDD VSS pwl(0 0 48n 0 48.05n 100u 60n 100u 60.05n 0)"
    }
    set top [string map [list "r_ready READY VDD 1k" "r_ready READY VDD 1k\n$supply"] [stand_in $douts $inner]]
    set deck $bench_text(wake.sp)
    if {$stop ne ""} { regsub -line {^\.tran .*$} $deck ".tran 100p $stop uic" deck }
    return [run_bench $name $deck $top]
}
set figures [wake_case wake_two_lost [dict create "3 4 q" 1 "11 15 qb" 1]]
expect wake_two_lost $figures wake_ns 18.5 0.02
expect wake_two_lost $figures lost_bits 2 0.1
expect wake_two_lost $figures sleep_read_bits 15 0.1
expect wake_two_lost $figures standby_current_ua 2.5 0.02
set figures [wake_case wake_none_lost {} falling]
expect wake_none_lost $figures wake_ns 18.5 0.02
expect wake_none_lost $figures lost_bits 0 0.1
# a supply current fed back into VDD reads negative
set figures [wake_case wake_current_returned {} rising 18.5 "i_back VSS VDD dc 1.5u"]
expect wake_current_returned $figures standby_current_ua -1.5 0.02
# a first read a period late has no edge before the bench ends, and a run cut short before
# the window ends has no average
expect_void wake_read_late [wake_case wake_read_late {} rising 28.5]
expect_void wake_cut_short [wake_case wake_cut_short {} rising 18.5 {} 46n]

# power: a 4.8 kohm load across the supply of the stand-in, 300 uW at 1.2 V, and a run cut
# short before the averaging window ends
proc power_case {name stop} {
    global bits bench_text
    set top [stand_in [lrepeat $bits "dc 0"] {}]
    set top [string map [list "r_ready READY VDD 1k" "r_ready READY VDD 1k\nr_load VDD VSS 4.8k"] $top]
    set deck $bench_text(power.sp)
    if {$stop ne ""} { regsub -line {^\.tran .*$} $deck ".tran 100p $stop uic" deck }
    return [run_bench $name $deck $top]
}
expect power_load [power_case power_load ""] power_uw 300 0.5
expect_void power_cut_short [power_case power_cut_short 50n]

# leakage: a 2.4 Mohm path from the supply to the array's ground, 0.5 uA at 1.2 V, and the
# same path returning through the common ground instead, which the array's figure must not
# see. The macro draws 1 uA through 1.2 Mohm, 50 uA more until 19 ns and 5 uA more until
# 900 ns, which its window must leave out.
proc leakage_case {name ground {edit ""} {stop ""}} {
    global bench_text work
    set text ""
    foreach {cell count} {fag9t_rowdec 74 fag9t_colio 52 fag9t_array 98 fag9t_macro 45} {
        set ports {}
        for {set i 0} {$i < $count} {incr i} { lappend ports p$i }
        append text ".subckt $cell [join $ports]\n"
        foreach port $ports { append text "r_$port $port 0 1g\n" }
        if {$cell eq "fag9t_array"} { append text "r_leak p96 [expr {$ground ? "p97" : 0}] 2.4meg\n" }
        if {$cell eq "fag9t_macro"} {
            append text "r_leak p43 p44 1.2meg\ni_start p43 p44 pwl(0 50u 19n 50u 19.05n 5u 900n 5u 900.05n 0)\n"
        }
        append text ".ends $cell\n"
    }
    set deck $bench_text(leakage.sp)
    regsub -all -line {^xbuf_.*$} $deck "" deck
    regsub -line {^\.include \.\./spice/fag9t_macro\.sp$} $deck ".include $name.top.sp" deck
    if {$edit ne ""} { regsub -all -line $edit $deck "" deck }
    if {$stop ne ""} { regsub -line {^\.tran .*$} $deck ".tran 100p $stop uic" deck }
    return [run_bench $name $deck $text]
}
set figures [leakage_case leakage_path 1]
expect leakage_path $figures array_leakage_ua 0.5 0.005
expect leakage_path $figures standby_current_ua 1.0 0.01
expect leakage_elsewhere [leakage_case leakage_elsewhere 0] array_leakage_ua 0 0.001
# runs cut short before either window ends, and a deck whose macro has no supply source
expect_void leakage_cut_short [leakage_case leakage_cut_short 1 "" 25n]
expect_void leakage_cut_before_macro [leakage_case leakage_cut_before_macro 1 "" 995n]
expect_void leakage_no_macro_supply [leakage_case leakage_no_macro_supply 1 {^v_macro .*$}]

puts "[expr {$failures ? "FAIL" : "PASS"}] bench measurements, $failures failed"
exit [expr {$failures ? 1 : 0}]
