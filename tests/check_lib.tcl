# checks shared by the known-answer tests; failures counts the misses of the sourcing test

set failures 0
set check_cases [file join [file dirname [file normalize [info script]]] cases]

proc check {case ok {detail ""}} {
    global failures
    if {$ok} {
        puts "ok    $case"
    } else {
        puts [string trimright "FAIL  $case $detail"]
        incr failures
    }
}

proc near {value wanted tolerance} { return [expr {abs($value - $wanted) <= $tolerance}] }

proc fails {script} { return [catch {uplevel 1 $script}] }

# text of a file in tests/cases
proc case_text {name} {
    global check_cases
    set handle [open [file join $check_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}
