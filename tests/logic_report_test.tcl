#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build tests logic_report]
file delete -force $work
file mkdir $work

source [file join $root benches logic.tcl]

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

proc expect_count {case file name wanted} {
    global cases
    if {[catch {log_count [read_file [file join $cases $file]] $name} result]} {
        report $case 0 "refused: $result"
    } else {
        report $case [expr {$result == $wanted}] "read $result, expected $wanted"
    }
}

proc expect_refusal {case file name pattern} {
    global cases
    if {[catch {log_count [read_file [file join $cases $file]] $name} result]} {
        report $case [regexp -- $pattern $result] "refused for another reason: $result"
    } else {
        report $case 0 "read $result from a log that must be refused"
    }
}

# known counts
expect_count "clean bench" logic_report_clean.log logic_failures 0
expect_count "three failures, one from the model" logic_report_three.log logic_failures 3
expect_count "two unknown outputs" reset_report_two.log reset_unknown_outputs 2

# logs that must not give a count
expect_refusal "count missing" logic_report_missing.log logic_failures {no logic_failures}
expect_refusal "count garbled" logic_report_garbled.log logic_failures {not a count}
expect_refusal "count against the error reports" logic_report_disagree.log logic_failures {2 error reports}
expect_refusal "count printed twice" logic_report_twice.log logic_failures {2 times}
expect_refusal "fatal stop" logic_report_fatal.log logic_failures {fatal}
expect_refusal "other count asked" logic_report_clean.log reset_unknown_outputs {no reset_unknown_outputs}

# whole runs that must fail and print no figure
set env(SIGNOFF_DIR) $work
foreach {case params} [list \
        "parameter file missing" [file join $work no_such_file.txt] \
        "parameter file garbled" [file join $cases model_params_garbled.txt]] {
    set failed [catch {exec [info nameofexecutable] [file join $root benches logic.tcl] $params 2>@1} output]
    report $case [expr {$failed && ![regexp -line {^(failures|unknown_outputs) =} $output]}] \
        "the bench exited 0 or printed a figure: $output"
}

if {$failures} {
    puts "$failures logic report cases failed"
    exit 1
}
puts "all logic report cases passed"
