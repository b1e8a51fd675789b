# figures of the controller's flow, read from the reports of its tools
# each proc raises an error on a missing or unparsed report

proc flow_read {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_number {text path} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$path: '$text' is not a number"
    }
    return $text
}

# report_worst_slack -max and -min, in that file
proc flow_worst_slacks {path} {
    set slacks {}
    foreach line [split [flow_read $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            error "$path: unexpected line '$line'"
        }
        if {[dict exists $slacks $kind]} {
            error "$path: worst slack $kind is given twice"
        }
        dict set slacks $kind [flow_number $value $path]
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} {
            error "$path: no worst slack $kind"
        }
    }
    return [dict create setup [dict get $slacks max] hold [dict get $slacks min]]
}

# the detailed router's final DRC report, held to the last count in its log
proc flow_router_violations {report log} {
    set count 0
    foreach line [split [flow_read $report] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: *" $line]} {
            incr count
        } elseif {![string match "\[ \t\]*" $line]} {
            error "$report: unexpected line '$line'"
        }
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} [flow_read $log]]
    if {[llength $counts] == 0} {
        error "$log: the detailed router reported no count of violations"
    }
    set last [lindex $counts end]
    if {![string is integer -strict $last]} {
        error "$log: '$last' is not a count"
    }
    if {$last != $count} {
        error "$report lists $count violations, while $log ends with $last"
    }
    return $count
}

# the last antenna check in the router's log
proc flow_antenna_violations {log} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} [flow_read $log]]
    if {[llength $counts] == 0} {
        error "$log: no antenna check"
    }
    set last [lindex $counts end]
    if {![string is integer -strict $last]} {
        error "$log: '$last' is not a count"
    }
    return $last
}

# markers in a KLayout report database
proc flow_drc_markers {path} {
    set text [flow_read $path]
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "$path: not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "$path: no items"
    }
    if {![info exists items]} {
        return 0
    }
    return [regexp -all {<item>} $items]
}

# check_setup -verbose, which prints nothing when every path is constrained
proc flow_check_setup {path} {
    set text [string trim [flow_read $path]]
    if {$text ne ""} {
        error "$path: the constraints leave paths unchecked: [lindex [split $text \n] 0]"
    }
}

proc flow_worst {values} {
    if {[llength $values] == 0} {
        error "no value to pick from"
    }
    return [tcl::mathfunc::min {*}$values]
}

# slack_reports and check_reports: one of each for every corner
proc flow_figures {slack_reports check_reports route_report route_log drc_report} {
    foreach path $check_reports {
        flow_check_setup $path
    }
    set setup {}
    set hold {}
    foreach path $slack_reports {
        set slacks [flow_worst_slacks $path]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    set violations [expr {[flow_router_violations $route_report $route_log]
                          + [flow_antenna_violations $route_log]
                          + [flow_drc_markers $drc_report]}]
    return [dict create \
        setup_slack_ns [flow_worst $setup] \
        hold_slack_ns [flow_worst $hold] \
        route_violations $violations]
}
