#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

# a count printed once as "name = N" in a log, which must hold exactly N error reports
proc log_count {text name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name\\s*=(.*)\$" $text] {
        lappend values [string trim $value]
    }
    if {[llength $values] == 0} {
        error "the log has no $name"
    }
    if {[llength $values] > 1} {
        error "the log gives $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is not a count: '$value'"
    }
    set count [scan $value %d]
    if {[regexp -line {^FATAL:} $text]} {
        error "the simulation stopped on a fatal error"
    }
    set reports [llength [regexp -all -inline -line {^ERROR:} $text]]
    if {$reports != $count} {
        error "$name is $count, but the log holds $reports error reports"
    }
    return $count
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# compiles one testbench with the controller and the model, runs it and returns its log
proc simulate {work top bench params} {
    global root
    set sources [list \
        [file join $root rtl fag9t_standby.sv] \
        [file join $root model fag9t_model.sv] \
        [file join $root benches logic $bench]]
    set image [file join $work $top.vvp]
    set compile_log [file join $work $top.compile.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& $compile_log}]} {
        error "iverilog failed on $top:\n[read_file $compile_log]"
    }
    set log [file join $work $top.log]
    if {[catch {exec vvp -n $image +params=$params >& $log}]} {
        error "vvp failed on $top:\n[read_file $log]"
    }
    return [read_file $log]
}

proc main {arguments} {
    global root env
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/logic.tcl ?PARAMETER_FILE?"
    }
    set params [file join $root tests cases model_params_typical.txt]
    if {[llength $arguments] == 1} {
        set params [file normalize [lindex $arguments 0]]
    }
    if {![file readable $params]} {
        error "no parameter file $params"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work

    set logic [simulate $work fag9t_logic_tb fag9t_logic_tb.sv $params]
    set reset [simulate $work fag9t_reset_tb fag9t_reset_tb.sv $params]
    set failures [log_count $logic logic_failures]
    set unknown [log_count $reset reset_unknown_outputs]

    # the first reports, without the simulator's own prefix
    foreach text [list $logic $reset] {
        foreach {- report} [lrange [regexp -all -inline -line {^ERROR: \S+: (.*)$} $text] 0 19] {
            puts stderr "logic bench: $report"
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
