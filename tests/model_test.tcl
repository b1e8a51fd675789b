#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests model]
set typical [file join $cases model_params_typical.txt]
file delete -force $work
file mkdir $work

# one image for each testbench, with the controller and the model
foreach {top bench} [list \
        read_access_tb [file join $root model read_access_tb.sv] \
        model_current_tb [file join $cases model_current_tb.sv]] {
    set sources [list [file join $root rtl fag9t_standby.sv] [file join $root model fag9t_model.sv] $bench]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o [file join $work $top.vvp] {*}$sources 2>@1} message]} {
        puts "FAIL  compile $top: $message"
        exit 1
    }
}

# the typical set with some values replaced or lines added
proc variant {name changes {extra ""}} {
    global typical work
    set handle [open $typical]
    set text [read $handle]
    close $handle
    foreach {key value} $changes {
        if {![regsub -line "^$key\\s+\\S+" $text "$key $value" text]} {
            error "no $key in $typical"
        }
    }
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts -nonewline $handle "$text$extra"
    close $handle
    return $path
}

# returns {ok figures} with the printed "name = value" lines, or {failed log}
proc run {case top params args} {
    global work
    set log [file join $work [string map {{ } _} $case].log]
    set arguments $args
    if {$params ne ""} {
        lappend arguments +params=$params
    }
    set failed [catch {exec vvp -n [file join $work $top.vvp] {*}$arguments >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        return [list failed $text]
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return [list ok $figures]
}

set failures 0

proc report {case pass detail} {
    global failures
    if {$pass} {
        puts "pass  $case"
    } else {
        puts "FAIL  $case: $detail"
        incr failures
    }
}

# wanted: name, value, tolerance
proc expect_figures {case result wanted} {
    lassign $result status figures
    if {$status ne "ok"} {
        report $case 0 "the run failed: [string range $figures 0 400]"
        return
    }
    set misses {}
    foreach {name value tolerance} $wanted {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend misses "$name [dict get $figures $name], expected $value"
        }
    }
    report $case [expr {[llength $misses] == 0}] [join $misses {; }]
}

proc expect_failure {case result pattern} {
    lassign $result status text
    if {$status eq "ok"} {
        report $case 0 "the run passed and printed [dict keys $text]"
    } else {
        report $case [regexp -- $pattern $text] "failed for another reason: [string range $text 0 400]"
    }
}

# access and split, worked out by hand from the parameter file
expect_figures "typical" [run typical read_access_tb $typical] \
    {model_access_ns 2.3812 0.0015 model_split_mv 411.11 0.05}
expect_figures "bitline twice as heavy" [run heavy read_access_tb [variant heavy {c_bl_ff 90}]] \
    {model_access_ns 2.4089 0.0015 model_split_mv 205.56 0.05}
expect_figures "SAE 0.2 ns later" [run late_sae read_access_tb [variant late_sae {t_sae_ns 0.45}]] \
    {model_access_ns 2.5716 0.0015 model_split_mv 522.22 0.05}
expect_figures "supply at 1.08 V" [run low_supply read_access_tb $typical +vdd_v=1.08] \
    {model_access_ns 2.7395 0.0015 model_split_mv 370.00 0.05}
expect_figures "supply at 1.32 V" [run high_supply read_access_tb $typical +vdd_v=1.32] \
    {model_access_ns 2.1205 0.0015 model_split_mv 452.22 0.05}
expect_figures "temperature alone leaves the access" [run hot read_access_tb $typical +temp_c=85] \
    {model_access_ns 2.3812 0.0015 model_split_mv 411.11 0.05}

# supply current: leakage, and each access's charge over the 3.74 ns to D8
expect_figures "current, typical" [run current model_current_tb $typical] \
    {idle_na 256.00 0.01 write_ua 115.764 0.005 read_ua 135.015 0.005 \
     write_window_ns 3.740 0.0015 read_window_ns 3.740 0.0015}
expect_figures "current at 85 C" [run current_hot model_current_tb $typical +temp_c=85] \
    {idle_na 2290.60 0.05 write_ua 117.799 0.005 read_ua 137.050 0.005}
expect_figures "current at -40 C" [run current_cold model_current_tb $typical +temp_c=-40] \
    {idle_na 5.2412 0.001}
expect_figures "current at 1.08 V" [run current_low model_current_tb $typical +vdd_v=1.08] \
    {idle_na 256.00 0.01 write_ua 95.760 0.005 read_ua 111.677 0.005 write_window_ns 4.0711 0.0015}

# reads and writes that the model must give as unknown
expect_failure "split under split_min" [run weak read_access_tb [variant weak {i_read_ua 3}]] \
    {gave xxxx}
expect_failure "write slower than the word line" [run slow_write read_access_tb [variant slow_write {t_cell_write_ns 2.0}]] \
    {gave xxxx}
expect_failure "access longer than the period" [run overlap read_access_tb [variant overlap {t_stage_ns 1.4 t_dip_ns 4.9}]] \
    {still running}

# parameter files and plusargs that must stop the model
expect_failure "no +params" [run no_params read_access_tb ""] {no parameter file}
expect_failure "file missing" [run missing_file read_access_tb [file join $work no_such_file.txt]] {cannot open}
expect_failure "parameter missing" [run missing read_access_tb [file join $cases model_params_missing.txt]] \
    {no value for tau_sense_ns}
expect_failure "value garbled" [run garbled read_access_tb [file join $cases model_params_garbled.txt]] \
    {line 5 is not 'name number'}
expect_failure "unknown name" [run unknown read_access_tb [variant unknown {} "t_stage 0.42\n"]] \
    {names no parameter of the model: t_stage}
expect_failure "name given twice" [run twice read_access_tb [variant twice {} "alpha 1.3\n"]] \
    {gives alpha a second time}
expect_failure "negative delay" [run negative read_access_tb [variant negative {t_out_ns -0.2}]] \
    {t_out_ns must be positive}
expect_failure "supply not a number" [run bad_supply read_access_tb $typical +vdd_v=1.2V] {is not a number}

if {$failures} {
    puts "$failures model cases failed"
    exit 1
}
puts "all model cases passed"
