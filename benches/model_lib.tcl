# arithmetic of the model bench, kept apart so that tests/model_bench_test.tcl can reach it

# figures printed by ngspice or Icarus on lines of their own as "name = value"; every wanted name
# must be there once, as a finite number
proc printed_figures {log wanted} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $log] {
        if {$name ni $wanted} continue
        if {[dict exists $figures $name]} { error "$name is printed twice" }
        dict set figures $name $value
    }
    set found {}
    foreach name $wanted {
        if {![dict exists $figures $name]} { error "$name is not printed" }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "$name is not a number: $value"
        }
        dict set found $name $value
    }
    return $found
}

# activation energy in eV from the leakage at two temperatures in C
proc arrhenius_ev {current_cold temp_cold current_hot temp_hot} {
    if {$current_cold <= 0 || $current_hot <= 0} { error "leakage must be positive" }
    if {$temp_hot <= $temp_cold} { error "the second temperature must be the hotter one" }
    set boltzmann 8.617333e-5
    set inverse_cold [expr {1.0 / ($temp_cold + 273.15)}]
    set inverse_hot [expr {1.0 / ($temp_hot + 273.15)}]
    return [expr {$boltzmann * log($current_hot / $current_cold) / ($inverse_cold - $inverse_hot)}]
}

# alpha-power law t(V) ~ V / (V - vt)^alpha through delays at 0.9, 1.0 and 1.1 of the supply
proc alpha_power_fit {supply delay_low delay_nominal delay_high} {
    foreach delay [list $delay_low $delay_nominal $delay_high] {
        if {$delay <= 0} { error "delays must be positive" }
    }
    set ratio_low [expr {$delay_low / $delay_nominal}]
    set ratio_high [expr {$delay_high / $delay_nominal}]
    if {$ratio_low <= 1.0 || $ratio_high >= 1.0} {
        error "the delay must fall with the supply"
    }
    set best {}
    set best_error inf
    for {set step 0} {$step < 800} {incr step} {
        set vt [expr {$step * 0.001}]
        if {0.9 * $supply - $vt <= 0.05} break
        set swing_low [expr {log((0.9 * $supply - $vt) / ($supply - $vt))}]
        set alpha [expr {(log(0.9) - log($ratio_low)) / $swing_low}]
        set predicted [expr {1.1 * pow(($supply - $vt) / (1.1 * $supply - $vt), $alpha)}]
        set error [expr {abs($predicted - $ratio_high)}]
        if {$error < $best_error} {
            set best_error $error
            set best [list $vt $alpha]
        }
    }
    if {$best eq "" || $best_error > 0.01} { error "no alpha-power law fits the three delays" }
    return $best
}

# model against transistors, in per cent of the transistors' figure
proc error_pct {model macro} {
    if {$macro <= 0 || $model <= 0} { error "access times must be positive" }
    return [expr {100.0 * abs($model - $macro) / $macro}]
}

# capacitance in fF of a line that a constant current in A pulls down by drop V in seconds
proc line_capacitance_ff {current seconds drop} {
    if {$drop <= 0.02} { error "the line does not fall under the sink" }
    return [expr {$current * $seconds / $drop * 1e15}]
}

# StrongARM timing in ns from four decisions {sae latch dout}: 0 and 1 at the reference split,
# then 0 and 1 at a quarter of it. The slower polarity counts; regeneration is logarithmic in
# the split, so tau follows from the two splits.
proc sense_timing {decisions} {
    if {[llength $decisions] != 4} { error "four decisions are needed" }
    foreach decision $decisions {
        lassign $decision sae latch dout
        if {$latch < $sae || $latch > $sae + 2e-9 || $dout < $latch} {
            error "a decision is missing, late or out of order"
        }
    }
    lassign $decisions zero one small_zero small_one
    set t_sense [expr {max([lindex $zero 1] - [lindex $zero 0], [lindex $one 1] - [lindex $one 0]) * 1e9}]
    set t_small [expr {max([lindex $small_zero 1] - [lindex $small_zero 0],
                           [lindex $small_one 1] - [lindex $small_one 0]) * 1e9}]
    set t_out [expr {max([lindex $zero 2] - [lindex $zero 1], [lindex $one 2] - [lindex $one 1]) * 1e9}]
    return [list $t_sense [expr {($t_small - $t_sense) / log(4.0)}] $t_out]
}
