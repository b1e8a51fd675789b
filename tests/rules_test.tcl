#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases rules]
set work [file join $root build rules_test]
set script [file join $root rules layout_rules.tcl]

# layer numbers from chapter 2 of the SG13G2 layout rules, kept apart from the script's own table
set layer_numbers {
    Activ {1 0} Cont {6 0} nSD_block {7 21} Metal1 {8 0} Metal2 {10 0} pSD {14 0}
    IND {27 0} Metal3 {30 0} NWell {31 0} PWell_block {46 21} Metal4 {50 0}
    Metal5 {67 0} TopMetal2 {134 0} GatPoly {5 0}
}

# figures are printed to 1 nm or finer, so 2 nm separates a right answer from a wrong one
set tolerance 0.002

set failures 0
proc report {name pass detail} {
    global failures
    if {$pass} {
        puts "PASS $name: $detail"
    } else {
        puts "FAIL $name: $detail"
        incr failures
    }
}

file delete -force $work
file mkdir $work

if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
    puts "FAIL rules_test: PYTHON_EXE does not name a Python with the klayout module"
    exit 1
}

# case description to a KLayout program

proc python_number {value} {
    if {![string is double -strict $value]} {
        error "not a number: $value"
    }
    return $value
}

proc python_layer {name} {
    global layer_numbers
    if {![dict exists $layer_numbers $name]} {
        error "unknown layer $name"
    }
    lassign [dict get $layer_numbers $name] layer datatype
    return "layout.layer($layer, $datatype)"
}

proc python_points {coordinates} {
    if {[llength $coordinates] % 2 || [llength $coordinates] < 4} {
        error "odd or short point list: $coordinates"
    }
    set points {}
    foreach {x y} $coordinates {
        lappend points "db.DPoint([python_number $x], [python_number $y])"
    }
    return "\[[join $points {, }]\]"
}

# transform options: -angle A -mirror -mag M
proc python_transform {x y options} {
    set angle 0
    set mirror False
    set magnification 1
    for {set i 0} {$i < [llength $options]} {incr i} {
        switch -- [lindex $options $i] {
            -angle {set angle [python_number [lindex $options [incr i]]]}
            -mirror {set mirror True}
            -mag {set magnification [python_number [lindex $options [incr i]]]}
            default {error "unknown option [lindex $options $i]"}
        }
    }
    return "db.DCplxTrans($magnification, $angle, $mirror, db.DVector([python_number $x], [python_number $y]))"
}

# reads a case file into a dict: python, rules, top, expect, errors, edits
proc load_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set case [dict create rules {} top top expect {} errors {} edits {} dbu 0.001 file {}]
    set lines {}
    set cell {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set arguments [lrange $line 1 end]
        switch -- [lindex $line 0] {
            dbu {dict set case dbu [python_number [lindex $arguments 0]]}
            rules {dict set case rules [lindex $arguments 0]}
            top {dict set case top [lindex $arguments 0]}
            cell {
                set cell [lindex $arguments 0]
                lappend lines "cells\['$cell'\] = layout.create_cell('$cell')"
            }
            box {
                lassign $arguments layer x0 y0 x1 y1
                lappend lines "cells\['$cell'\].shapes([python_layer $layer]).insert(db.DBox([python_number $x0], [python_number $y0], [python_number $x1], [python_number $y1]))"
            }
            polygon {
                lassign $arguments layer coordinates
                lappend lines "cells\['$cell'\].shapes([python_layer $layer]).insert(db.DPolygon([python_points $coordinates]))"
            }
            path {
                lassign $arguments layer width coordinates begin end
                if {$begin eq ""} {
                    set begin 0
                    set end 0
                }
                lappend lines "cells\['$cell'\].shapes([python_layer $layer]).insert(db.DPath([python_points $coordinates], [python_number $width], [python_number $begin], [python_number $end]))"
            }
            place {
                lassign $arguments child x y
                lappend lines "cells\['$cell'\].insert(db.DCellInstArray(cells\['$child'\].cell_index(), [python_transform $x $y [lrange $arguments 3 end]]))"
            }
            array {
                lassign $arguments child x y columns rows column_pitch row_pitch
                lappend lines "cells\['$cell'\].insert(db.DCellInstArray(cells\['$child'\].cell_index(), [python_transform $x $y [lrange $arguments 7 end]], db.DVector([python_number $column_pitch], 0), db.DVector(0, [python_number $row_pitch]), [python_number $columns], [python_number $rows]))"
            }
            expect {
                lassign $arguments name value
                dict lappend case expect $name $value
            }
            absent {dict lappend case expect [lindex $arguments 0] absent}
            within {
                lassign $arguments name low high
                dict lappend case expect $name [list [python_number $low] [python_number $high]]
            }
            error {dict lappend case errors [lindex $arguments 0]}
            edit {dict lappend case edits $arguments}
            file {dict set case file [lindex $arguments 0]}
            default {error "unknown case command: $line"}
        }
    }
    dict set case python [join $lines \n]
    return $case
}

proc write_gds {case gds} {
    global work env
    set program [file rootname $gds].py
    set handle [open $program w]
    puts $handle "import klayout.db as db"
    puts $handle "layout = db.Layout()"
    puts $handle "layout.dbu = [dict get $case dbu]"
    puts $handle "cells = {}"
    puts $handle [dict get $case python]
    puts $handle "layout.write('$gds')"
    close $handle
    exec $env(PYTHON_EXE) $program
}

# record-level edits of a written file

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc write_binary {path data} {
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# offsets of the records of one type code
proc record_offsets {data code} {
    set offsets {}
    set position 0
    while {$position + 4 <= [string length $data]} {
        binary scan $data @${position}Sucu length type
        if {$type == $code} {
            lappend offsets $position
        }
        if {$length < 4} {
            break
        }
        incr position $length
    }
    return $offsets
}

proc edit_gds {gds edit} {
    set data [read_binary $gds]
    switch -- [lindex $edit 0] {
        truncate {
            # cut at a fraction of the file length
            set data [string range $data 0 [expr {int([string length $data] * [lindex $edit 1]) - 1}]]
        }
        record_type {
            # the first BOUNDARY gets a record type that GDSII does not define
            set at [lindex [record_offsets $data 0x08] 0]
            set data [string replace $data [expr {$at + 2}] [expr {$at + 2}] [binary format c 0x7f]]
        }
        data_type {
            # the first XY record claims 16-bit integers
            set at [lindex [record_offsets $data 0x10] 0]
            set data [string replace $data [expr {$at + 3}] [expr {$at + 3}] [binary format c 2]]
        }
        odd_length {
            set at [lindex [record_offsets $data 0x10] 0]
            binary scan $data @${at}Su length
            set data [string replace $data $at [expr {$at + 1}] [binary format S [expr {$length + 1}]]]
        }
        user_units {
            # user unit of 1 nm: the first UNITS number becomes 1.0, the size in metres stays
            set at [lindex [record_offsets $data 0x03] 0]
            set one [binary format c8 {0x41 0x10 0 0 0 0 0 0}]
            set data [string replace $data [expr {$at + 4}] [expr {$at + 11}] $one]
        }
        boxes {
            # BOUNDARY and DATATYPE become BOX and BOXTYPE, which holds for rectangles
            foreach at [record_offsets $data 0x08] {
                set data [string replace $data [expr {$at + 2}] [expr {$at + 2}] [binary format c 0x2d]]
            }
            foreach at [record_offsets $data 0x0e] {
                set data [string replace $data [expr {$at + 2}] [expr {$at + 2}] [binary format c 0x2e]]
            }
        }
        default {
            error "unknown edit $edit"
        }
    }
    write_binary $gds $data
}

# running the script

proc run_script {gds top rules} {
    global script work
    set command [list [info nameofexecutable] $script]
    if {$rules ne ""} {
        lappend command -rules $rules
    }
    lappend command $gds $top
    set status 0
    if {[catch {exec {*}$command 2> [file join $work stderr.txt]} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status crashed
        }
    }
    set stderr [read_binary [file join $work stderr.txt]]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            dict set figures unparsed_line $line
        }
    }
    return [list $status $figures $stderr]
}

proc check_case {path} {
    global work tolerance
    set name [file rootname [file tail $path]]
    if {[catch {load_case $path} case]} {
        report $name 0 "case unreadable: $case"
        return
    }
    set gds [file join $work $name.gds]
    if {[dict get $case file] eq "missing"} {
        set gds [file join $work no_such_layout.gds]
    } else {
        if {[catch {write_gds $case $gds} message]} {
            report $name 0 "KLayout could not write the case: $message"
            return
        }
        foreach edit [dict get $case edits] {
            edit_gds $gds $edit
        }
    }
    lassign [run_script $gds [dict get $case top] [dict get $case rules]] status figures stderr

    set problems {}
    if {[dict exists $figures unparsed_line]} {
        lappend problems "unparsed output line: [dict get $figures unparsed_line]"
    }
    set expected [dict get $case expect]
    if {![dict exists $expected status]} {
        lappend problems "the case names no expected status"
    }
    foreach {figure value} $expected {
        if {$figure eq "status"} {
            if {$status ne $value} {
                lappend problems "exit status $status, expected $value ([string trim $stderr])"
            }
        } elseif {$value eq "absent"} {
            if {[dict exists $figures $figure]} {
                lappend problems "$figure printed as [dict get $figures $figure], expected none"
            }
        } elseif {![dict exists $figures $figure]} {
            lappend problems "$figure missing, expected $value"
        } elseif {[llength $value] == 2} {
            lassign $value low high
            set found [dict get $figures $figure]
            if {!($found >= $low && $found <= $high)} {
                lappend problems "$figure = $found, expected from $low to $high"
            }
        } elseif {abs([dict get $figures $figure] - $value) > $tolerance} {
            lappend problems "$figure = [dict get $figures $figure], expected $value"
        }
    }
    foreach word [dict get $case errors] {
        if {[string first $word $stderr] < 0} {
            lappend problems "message lacks '$word': [string trim $stderr]"
        }
    }
    if {[llength $problems]} {
        report $name 0 [join $problems {; }]
    } else {
        set shown {}
        foreach {figure value} $expected {
            if {$figure eq "status"} {
                lappend shown "status $status"
            } elseif {[dict exists $figures $figure]} {
                lappend shown "$figure [dict get $figures $figure]"
            } else {
                lappend shown "no $figure"
            }
        }
        report $name 1 [join $shown {, }]
    }
}

set files [lsort [glob -nocomplain -directory $cases *.case]]
if {[llength $files] < 1} {
    puts "FAIL rules_test: no cases in $cases"
    exit 1
}
foreach path $files {
    check_case $path
}

# usage errors must not pass
set planted [file join $work lu_b_planted.gds]
foreach {name arguments} [list \
    usage_one_argument [list $planted] \
    usage_unknown_rule [list -rules lu_b,density $planted top]] {
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    report $name [expr {$code == 2}] "exit status $code"
}

if {$failures} {
    puts "rules_test: $failures failed"
    exit 1
}
puts "rules_test: [llength $files] cases passed"
