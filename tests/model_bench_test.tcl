#!/usr/bin/env tclsh
# the arithmetic of the model bench against answers worked out by hand

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_lib.tcl]
source [file join $root tests check_lib.tcl]

# printed figures
set log "Circuit: test\nclock1 = 5.0e-09 targ= 5.0e-09 trig= 0\nfigure_a = 1.5e-09\n  figure_b = -2\n"
set figures [printed_figures $log {figure_a figure_b}]
check "figures read" [expr {[dict get $figures figure_a] == 1.5e-9 && [dict get $figures figure_b] == -2}]
check "a measure's line with more text is not a figure" [fails {printed_figures $log {clock1}}]
check "a missing figure fails" [fails {printed_figures "figure_a = 1\n" {figure_a figure_b}}]
check "a figure printed twice fails" [fails {printed_figures "figure_a = 1\nfigure_a = 2\n" {figure_a}}]
check "a garbled figure fails" [fails {printed_figures "figure_a = 1.2.3\n" {figure_a}}]
check "nan fails" [fails {printed_figures "figure_a = nan\n" {figure_a}}]
check "an empty log fails" [fails {printed_figures "" {figure_a}}]

# leakage of 1 nA at 27 C with 0.5 eV, at -40 and 85 C
set boltzmann 8.617333e-5
proc arrhenius {ea temp} {
    global boltzmann
    return [expr {1e-9 * exp(-$ea / $boltzmann * (1.0 / ($temp + 273.15) - 1.0 / 300.15))}]
}
set cold [arrhenius 0.5 -40]
set hot [arrhenius 0.5 85]
check "activation energy 0.5 eV" [near [arrhenius_ev $cold -40 $hot 85] 0.5 1e-6]
check "activation energy 0.25 eV" [near [arrhenius_ev [arrhenius 0.25 -40] -40 [arrhenius 0.25 85] 85] 0.25 1e-6]
check "temperatures in the wrong order fail" [fails {arrhenius_ev $hot 85 $cold -40}]
check "leakage falling with temperature gives a negative energy" [expr {[arrhenius_ev $hot -40 $cold 85] < 0}]
check "zero leakage fails" [fails {arrhenius_ev 0 -40 $hot 85}]

# alpha-power delays with vt 0.4 V and alpha 1.3 at 1.2 V, and with vt 0.3 V and alpha 2
proc delay {supply vt alpha} { return [expr {$supply / pow($supply - $vt, $alpha)}] }
foreach {vt alpha} {0.4 1.3 0.3 2.0} {
    set delays [lmap scale {0.9 1.0 1.1} {delay [expr {1.2 * $scale}] $vt $alpha}]
    lassign [alpha_power_fit 1.2 {*}$delays] fit_vt fit_alpha
    check "alpha-power fit of vt $vt and alpha $alpha" [expr {[near $fit_vt $vt 0.002] && [near $fit_alpha $alpha 0.01]}]
}
set delays [lmap scale {0.9 1.0 1.1} {delay [expr {1.2 * $scale}] 0.4 1.3}]
check "delays in the wrong order fail" [fails {alpha_power_fit 1.2 {*}[lreverse $delays]}]
check "a zero delay fails" [fails {alpha_power_fit 1.2 0 1 0.9}]

# error against the transistors, relative to the transistors' figure
check "model 10% slow" [near [error_pct 2.2 2.0] 10.0 1e-9]
check "model 10% fast" [near [error_pct 1.8 2.0] 10.0 1e-9]
check "model and macro are not swapped" [near [error_pct 2.0 2.2] 9.0909 1e-3]
check "a negative access fails" [fails {error_pct 2.0 -2.0}]

# a line of 40 fF under 10 uA falls 0.5 V in 2 ns
check "line capacitance 40 fF" [near [line_capacitance_ff 10e-6 2e-9 0.5] 40.0 1e-9]
check "line capacitance 80 fF" [near [line_capacitance_ff 10e-6 2e-9 0.25] 80.0 1e-9]
check "a line that does not fall fails" [fails {line_capacitance_ff 10e-6 2e-9 0.0}]

# decisions 0.30 and 0.25 ns at the reference split, 0.40 and 0.32 ns at a quarter of it;
# outputs 0.15 and 0.10 ns later
set decisions {{2e-9 2.30e-9 2.45e-9} {7e-9 7.25e-9 7.35e-9} {12e-9 12.40e-9 12.55e-9} {17e-9 17.32e-9 17.42e-9}}
lassign [sense_timing $decisions] t_sense tau t_out
check "sense time is the slower polarity" [near $t_sense 0.30 1e-9]
check "regeneration time constant" [near $tau [expr {0.10 / log(4.0)}] 1e-9]
check "output time is the slower polarity" [near $t_out 0.15 1e-9]
set swapped {{2e-9 2.25e-9 2.35e-9} {7e-9 7.30e-9 7.45e-9} {12e-9 12.32e-9 12.42e-9} {17e-9 17.40e-9 17.55e-9}}
lassign [sense_timing $swapped] t_sense tau t_out
check "polarities in the other order" [expr {[near $t_sense 0.30 1e-9] && [near $t_out 0.15 1e-9]}]
check "a decision after its output fails" [fails {sense_timing {{2e-9 2.3e-9 2.2e-9} {7e-9 7.25e-9 7.35e-9} {12e-9 12.4e-9 12.55e-9} {17e-9 17.32e-9 17.42e-9}}}]
check "a missing decision fails" [fails {sense_timing {{2e-9 2.3e-9 2.45e-9}}}]
check "a decision before SAE fails" [fails {sense_timing {{2e-9 1.3e-9 2.45e-9} {7e-9 7.25e-9 7.35e-9} {12e-9 12.4e-9 12.55e-9} {17e-9 17.32e-9 17.42e-9}}}]

if {$failures} {
    puts "$failures model bench cases failed"
    exit 1
}
puts "all model bench cases passed"
