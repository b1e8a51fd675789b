#!/usr/bin/env tclsh
# the reading code of the records and the model's standby bench against known answers

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root records records_lib.tcl]
source [file join $root tests check_lib.tcl]

# printed values
set log "i_vdd_ua = 2.5e-02\nclock1 = 5.0e-09 targ= 5.0e-09 trig= 0\n  access_ns = 3.9565e+00\n"
check "value read" [expr {[printed_value $log i_vdd_ua] == 0.025}]
check "indented value read" [expr {[printed_value $log access_ns] == 3.9565}]
check "a measure's line with more text is no value" [fails {printed_value $log clock1}]
check "a missing value fails" [fails {printed_value $log split_mv}]
check "a value printed twice fails" [fails {printed_value "a = 1\na = 1\n" a}]
check "a garbled value fails" [fails {printed_value "a = 1.2.3\n" a}]
check "nan fails" [fails {printed_value "a = nan\n" a}]
check "an empty log fails" [fails {printed_value "" a}]

# output of signoff sim
check "rows met, exit 0" [expr {[signoff_missed [case_text records_signoff_met.log] 0] eq ""}]
check "a missed row, exit 1" \
    [expr {[signoff_missed [case_text records_signoff_missed.log] 1] eq "write_time_slow_hot"}]
check "a missed row with exit 0 fails" [fails {signoff_missed [case_text records_signoff_missed.log] 0}]
check "exit 1 with every row met fails" [fails {signoff_missed [case_text records_signoff_met.log] 1}]
check "a row without a value fails" [fails {signoff_missed [case_text records_signoff_not_measured.log] 1}]
check "output without rows fails" [fails {signoff_missed [case_text records_signoff_garbled.log] 0}]
check "exit 2 fails" [fails {signoff_missed [case_text records_signoff_met.log] 2}]

# grids
set temperatures [grid -40 85 5 0]
check "26 temperatures from -40 to 85 C" \
    [expr {[llength $temperatures] == 26 && [lindex $temperatures 0] == -40 && [lindex $temperatures end] == 85}]
set supplies [grid 1.00 1.32 0.02]
check "17 supplies from 1.00 to 1.32 V" \
    [expr {[llength $supplies] == 17 && [lindex $supplies 4] eq "1.08" && [lindex $supplies end] eq "1.32"}]
check "a range that is no whole number of steps fails" [fails {grid 1.00 1.33 0.02}]
check "a reversed range fails" [fails {grid 1.32 1.00 0.02}]

# waveforms: SAE ramps from 0.4 V at 2 ns to 1.2 V at 3 ns and falls from 4 to 5 ns, BL0 falls by
# 0.1 V a nanosecond from 1 to 4 ns, BLB0 stays at 1.2 V
set waves [read_columns [file join $cases records_waves.txt] {v(sae) v(bl0) v(blb0)}]
set times [dict get $waves time]
set sense [crossing $times [dict get $waves v(sae)] 0.6 rise]
check "SAE rises through 0.6 V at 2.25 ns" [near $sense 2.25e-9 1e-15]
check "SAE falls through 0.6 V at 4.5 ns" [near [crossing $times [dict get $waves v(sae)] 0.6 fall] 4.5e-9 1e-15]
check "crossings after a start time" [near [crossing $times [dict get $waves v(bl0)] 1.15 fall 1.2e-9] 1.5e-9 1e-15]
lassign [split_at_sense $times [dict get $waves v(bl0)] [dict get $waves v(blb0)] [dict get $waves v(sae)] 0.6 0] at split
check "split of 125 mV at SAE, 2.25 ns" [expr {[near $split 0.125 1e-9] && [near $at 2.25e-9 1e-15]}]
lassign [split_at_sense $times [dict get $waves v(blb0)] [dict get $waves v(bl0)] [dict get $waves v(sae)] 0.6 0] at split
check "split of 125 mV with BLB falling" [near $split 0.125 1e-9]
check "no SAE edge after 3 ns fails" \
    [fails {split_at_sense $times [dict get $waves v(bl0)] [dict get $waves v(blb0)] [dict get $waves v(sae)] 0.6 3e-9}]
check "value at a time point" [near [value_at $times [dict get $waves v(bl0)] 3e-9] 1.0 1e-12]
check "no rise after 3 ns fails" [fails {crossing $times [dict get $waves v(sae)] 0.6 rise 3e-9}]
check "a wrong edge name fails" [fails {crossing $times [dict get $waves v(sae)] 0.6 up}]
check "a time outside the waveform fails" [fails {value_at $times [dict get $waves v(bl0)] 6e-9}]
check "a missing column fails" [fails {read_columns [file join $cases records_waves.txt] {v(bl1)}}]
check "a missing file fails" [fails {read_columns [file join $cases records_waves_none.txt] {v(bl0)}}]
check "a short line fails" [fails {read_columns [file join $cases records_waves_ragged.txt] {v(bl0)}}]
check "nan in the data fails" [fails {read_columns [file join $cases records_waves_garbled.txt] {v(bl0)}}]
check "time running back fails" [fails {read_columns [file join $cases records_waves_backwards.txt] {v(bl0)}}]
check "a file without names fails" [fails {read_columns [file join $cases records_waves_no_names.txt] {v(bl0)}}]

# the standby bench on the typed-in parameters: 256 cells of 1 nA at 27 C, and 0.35 eV
set work [file join $root build tests records]
file delete -force $work
file mkdir $work
set image [file join $work leakage_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -s leakage_tb -o $image [file join $root model leakage_tb.sv] \
        [file join $root model fag9t_model.sv] [file join $root rtl fag9t_standby.sv] 2>@1} message]} {
    puts "FAIL  leakage_tb does not compile: $message"
    exit 1
}
proc standby {params args} {
    global image
    if {[catch {exec vvp -n $image +params=$params {*}$args 2>@1} log]} { error $log }
    return [printed_value $log i_vdd_ua]
}
set typical [file join $cases model_params_typical.txt]
set hot [expr {0.256 * exp(-0.35 / 8.617333262e-5 * (1.0 / 358.15 - 1.0 / 300.15))}]
check "standby current 0.256 uA at 27 C" [near [standby $typical] 0.256 1e-6]
check "standby current [format %.4f $hot] uA at 85 C" [near [standby $typical +temp_c=85] $hot 1e-5]
check "standby current rises with temperature" [expr {[standby $typical +temp_c=-40] < 0.256}]
check "standby current holds with the supply" [near [standby $typical +vdd_v=1.0] 0.256 1e-6]
check "a garbled parameter file fails" [fails {standby [file join $cases model_params_garbled.txt]}]
check "a parameter file with a value missing fails" [fails {standby [file join $cases model_params_missing.txt]}]
check "a missing parameter file fails" [fails {standby [file join $cases model_params_none.txt]}]

if {$failures} {
    puts "$failures records tests failed"
    exit 1
}
puts "all records tests passed"
