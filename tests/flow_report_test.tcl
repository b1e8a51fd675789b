#!/usr/bin/env tclsh
# known-answer tests of the flow bench's report reading, on excerpts of real reports

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow flow_report.tcl]
set cases [file join $root tests cases flow]

set failures 0
proc case {path} {
    global cases
    return [file join $cases $path]
}

# slacks are printed to 0.1 ps, so a known answer must match to 1 ps
proc expect {name script wanted} {
    global failures
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: error '$got'"
        incr failures
        return
    }
    set pass 1
    foreach {key value} $wanted {
        if {![dict exists $got $key] || abs([dict get $got $key] - $value) > 0.001} {
            set pass 0
        }
    }
    if {$pass} {
        puts "pass $name"
    } else {
        puts "FAIL $name: got '$got', wanted '$wanted'"
        incr failures
    }
}

proc expect_error {name script} {
    global failures
    if {[catch {uplevel 1 $script} got]} {
        puts "pass $name: $got"
    } else {
        puts "FAIL $name: no error, got '$got'"
        incr failures
    }
}

# worst slacks
expect "slow corner" {flow_worst_slacks [case slack_slow.rpt]} {setup 2.8124 hold 0.3921}
expect "fast corner" {flow_worst_slacks [case slack_fast.rpt]} {setup 2.9297 hold 0.1655}
expect "negative slacks stay negative" {flow_worst_slacks [case slack_negative.rpt]} {setup -0.4172 hold -0.0213}
expect_error "truncated slack report" {flow_worst_slacks [case slack_truncated.rpt]}
expect_error "no constrained path" {flow_worst_slacks [case slack_unconstrained.rpt]}
expect_error "setup alone" {flow_worst_slacks [case slack_setup_only.rpt]}
expect_error "missing slack report" {flow_worst_slacks [case no_such_report.rpt]}

# constraints
expect "every path constrained" {flow_check_setup [case check_setup_clean.rpt]; dict create} {}
expect_error "outputs without delays" {flow_check_setup [case check_setup_outputs_free.rpt]}
expect_error "missing check report" {flow_check_setup [case no_such_report.rpt]}

# router and antennas
expect "clean route" {dict create count [flow_router_violations [case route_drc_clean.rpt] [case route_clean_log.txt]]} {count 0}
expect "eight router violations" {dict create count [flow_router_violations [case route_drc_eight.rpt] [case route_eight_log.txt]]} {count 8}
expect_error "report and log disagree" {flow_router_violations [case route_drc_clean.rpt] [case route_eight_log.txt]}
expect_error "garbled router report" {flow_router_violations [case route_drc_garbled.rpt] [case route_eight_log.txt]}
expect_error "router log without a count" {flow_router_violations [case route_drc_clean.rpt] [case route_no_count_log.txt]}
expect_error "missing router report" {flow_router_violations [case no_such_report.rpt] [case route_clean_log.txt]}
expect "antennas clean" {dict create count [flow_antenna_violations [case route_clean_log.txt]]} {count 0}
expect "last antenna check" {dict create count [flow_antenna_violations [case route_antenna_log.txt]]} {count 3}
expect_error "no antenna check" {flow_antenna_violations [case route_no_count_log.txt]}

# DRC
expect "clean DRC" {dict create count [flow_drc_markers [case drc_clean.lyrdb]]} {count 0}
expect "three DRC markers" {dict create count [flow_drc_markers [case drc_density_three.lyrdb]]} {count 3}
expect_error "truncated DRC report" {flow_drc_markers [case drc_truncated.lyrdb]}
expect_error "missing DRC report" {flow_drc_markers [case no_such_report.lyrdb]}

# figures, the worst of both corners in both orders
set slow [case slack_slow.rpt]
set fast [case slack_fast.rpt]
set checks [list [case check_setup_clean.rpt] [case check_setup_clean.rpt]]
expect "slow then fast" {
    flow_figures [list $slow $fast] $checks [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
} {setup_slack_ns 2.8124 hold_slack_ns 0.1655 route_violations 0}
expect "fast then slow" {
    flow_figures [list $fast $slow] $checks [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
} {setup_slack_ns 2.8124 hold_slack_ns 0.1655 route_violations 0}
expect "a negative corner wins" {
    flow_figures [list $fast [case slack_negative.rpt]] $checks [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
} {setup_slack_ns -0.4172 hold_slack_ns -0.0213 route_violations 0}
expect "violations add up" {
    flow_figures [list $slow $fast] $checks [case route_drc_eight.rpt] [case route_eight_log.txt] [case drc_density_three.lyrdb]
} {route_violations 11}
expect_error "one corner unconstrained" {
    flow_figures [list $slow $fast] [list [case check_setup_clean.rpt] [case check_setup_outputs_free.rpt]] \
        [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
}
expect_error "one corner missing" {
    flow_figures [list $slow [case no_such_report.rpt]] $checks [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
}
expect_error "no corner" {
    flow_figures {} {} [case route_drc_clean.rpt] [case route_clean_log.txt] [case drc_clean.lyrdb]
}

if {$failures} {
    puts "flow_report_test: $failures failed"
    exit 1
}
puts "flow_report_test: all passed"
