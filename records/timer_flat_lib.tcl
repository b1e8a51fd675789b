# decks and reading code of the temperature-flat timer record, kept apart so that
# tests/timer_flat_test.tcl can reach it

source [file join [file dirname [info script]] records_lib.tcl]

# ngspice start-up file of every run: the kit's compiled models and one thread
proc flat_spiceinit {pdk} {
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi [file join $osdi $model.osdi]\n"
    }
    return $text
}

# kit libraries, temperature and supply of one run; a seed of 1 or more draws one sample from the
# kit's mismatch sections. The seed goes in as an option, because rndseed in the start-up
# file did not make the draws repeat.
proc flat_corner {pdk process res cap temp vdd {seed 0}} {
    if {$process ni {tt ss ff}} { error "no MOS corner $process" }
    if {$res ni {typ wcs bcs} || $cap ni {typ wcs bcs}} { error "no resistor or capacitor corner $res, $cap" }
    if {![string is double -strict $temp] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "temperature $temp and supply $vdd must be numbers"
    }
    if {![string is integer -strict $seed] || $seed < 0} { error "the seed $seed is no count" }
    set suffix [expr {$seed ? "_mismatch" : ""}]
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set text ".lib [file join $models cornerMOSlv.lib] mos_$process$suffix\n"
    append text ".lib [file join $models cornerRES.lib] res_$res$suffix\n"
    append text ".lib [file join $models cornerCAP.lib] cap_$cap$suffix\n"
    append text ".include [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".option seed=[expr {max($seed, 1)}]\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}

# the netlist with the timing resistor of fag9t_timer_flat (XR1 and XR2) replaced by the given lines
proc flat_netlist {text resistor} {
    set start [string first ".subckt fag9t_timer_flat " $text]
    set end [string first ".ends fag9t_timer_flat" $text]
    if {$start < 0 || $end < $start} { error "the netlist holds no fag9t_timer_flat" }
    set body {}
    set replaced 0
    foreach line [split [string range $text $start [expr {$end - 1}]] \n] {
        if {[regexp {^XR[12]\s} $line]} {
            if {!$replaced} { lappend body {*}[split [string trim $resistor] \n] }
            set replaced 1
            continue
        }
        lappend body $line
    }
    if {!$replaced} { error "fag9t_timer_flat has no XR1 or XR2" }
    return "[string range $text 0 [expr {$start - 1}]][join $body \n]\n[string range $text $end end]"
}

# figures of one run; an error when OUT switches more than once or one of them is missing
proc flat_figures {log} {
    set figures {}
    foreach name {t_rise_ns t_rise_again_ns t_reset_ns t_drive_ns t_ramp_ns out_rise_ns out_fall_ns
                  supply_v out_before_v out_held_v short_peak_v} {
        dict set figures $name [printed_value $log $name]
    }
    set supply [dict get $figures supply_v]
    if {[dict get $figures out_before_v] > 0.1 * $supply} { error "OUT rises early" }
    if {[dict get $figures out_held_v] < 0.9 * $supply} { error "OUT falls back after its edge" }
    if {[dict get $figures short_peak_v] > 0.1 * $supply} { error "OUT moves during the short pulse" }
    if {abs([dict get $figures t_rise_again_ns] - [dict get $figures t_rise_ns]) > 0.01} {
        error "the second delay differs from the first, so the stage is not reset"
    }
    return $figures
}

# spread of a list in percent of its smallest value
proc spread_pct {values} {
    if {[llength $values] < 2} { error "a spread needs two values or more" }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0} { error "a spread needs positive values" }
    return [expr {100.0 * ($high - $low) / $low}]
}

# mean and standard deviation (n - 1)
proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} { error "a sigma needs two values or more" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}
