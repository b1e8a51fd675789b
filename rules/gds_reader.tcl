# coordinates are kept as integers in half database units, so that a path of odd width and
# the half width of a rule both stay on the grid.

namespace eval gds {
    variable record_names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF
        0x0c TEXT 0x0d LAYER 0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x16 TEXTTYPE 0x17 PRESENTATION
        0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x1f REFLIBS 0x20 FONTS
        0x21 PATHTYPE 0x22 GENERATIONS 0x23 ATTRTABLE 0x26 ELFLAGS 0x2a NODETYPE
        0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE 0x2f PLEX
        0x30 BGNEXTN 0x31 ENDEXTN 0x36 FORMAT 0x37 MASK 0x38 ENDMASKS
        0x34 STRCLASS 0x39 LIBDIRSIZE 0x3a SRFNAME 0x3b LIBSECUR
    }

    # data type that each record must carry (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 text)
    variable record_types {
        HEADER 2 BGNLIB 2 LIBNAME 6 UNITS 5 ENDLIB 0 BGNSTR 2 STRNAME 6 ENDSTR 0
        BOUNDARY 0 PATH 0 SREF 0 AREF 0 TEXT 0 LAYER 2 DATATYPE 2 WIDTH 3 XY 3 ENDEL 0
        SNAME 6 COLROW 2 NODE 0 TEXTTYPE 2 PRESENTATION 1 STRING 6 STRANS 1 MAG 5
        ANGLE 5 REFLIBS 6 FONTS 6 PATHTYPE 2 GENERATIONS 2 ATTRTABLE 6 ELFLAGS 1
        NODETYPE 2 PROPATTR 2 PROPVALUE 6 BOX 0 BOXTYPE 2 PLEX 3 BGNEXTN 3 ENDEXTN 3
        FORMAT 2 MASK 6 ENDMASKS 0 STRCLASS 1 LIBDIRSIZE 2 SRFNAME 6 LIBSECUR 2
    }

    variable element_starts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable library_records {LIBDIRSIZE SRFNAME LIBSECUR LIBNAME REFLIBS FONTS ATTRTABLE
        GENERATIONS FORMAT MASK ENDMASKS}
}

proc gds::fail {message} {
    return -code error -errorcode {GDS} $message
}

# GDS real: sign, excess-64 base-16 exponent, 56-bit fraction
proc gds::real8 {bytes} {
    binary scan $bytes IuIu high low
    set sign [expr {($high >> 31) & 1}]
    set exponent [expr {(($high >> 24) & 0x7f) - 64}]
    set mantissa [expr {double($high & 0xffffff) * 4294967296.0 + double($low)}]
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent)}]
    return [expr {$sign ? -$value : $value}]
}

# list of {name data offset} for the whole file
proc gds::records {data} {
    variable record_names
    variable record_types
    set size [string length $data]
    set position 0
    set result {}
    set ended 0
    while {$position < $size} {
        if {$ended} {
            # tape padding after ENDLIB must be zero
            if {[string trim [string range $data $position end] "\0"] ne ""} {
                fail "data after ENDLIB at byte $position"
            }
            break
        }
        if {$position + 4 > $size} {
            fail "truncated record header at byte $position"
        }
        binary scan $data @${position}Sucucu length code type
        if {$length < 4 || $length % 2} {
            fail "record of length $length at byte $position"
        }
        if {$position + $length > $size} {
            fail "truncated record at byte $position: $length bytes announced, [expr {$size - $position}] left"
        }
        set key [format 0x%02x $code]
        if {![dict exists $record_names $key]} {
            fail "unparsed record type $key at byte $position"
        }
        set name [dict get $record_names $key]
        set expected [dict get $record_types $name]
        if {$type != $expected} {
            fail "record $name at byte $position has data type $type, not $expected"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set count [string length $body]
        set bad [switch -- $type {
            0 {expr {$count != 0}}
            1 - 2 {expr {$count % 2 != 0 || $count == 0}}
            3 {expr {$count % 4 != 0 || $count == 0}}
            5 {expr {$count % 8 != 0 || $count == 0}}
            default {expr {0}}
        }]
        if {$bad} {
            fail "record $name at byte $position has $count data bytes"
        }
        switch -- $type {
            0 {set value {}}
            1 - 2 {binary scan $body S* value}
            3 {binary scan $body I* value}
            5 {
                set value {}
                for {set i 0} {$i < $count} {incr i 8} {
                    lappend value [real8 [string range $body $i [expr {$i + 7}]]]
                }
            }
            6 {set value [string trimright $body "\0"]}
        }
        lappend result [list $name $value $position]
        if {$name eq "ENDLIB"} {
            set ended 1
        }
        incr position $length
    }
    if {!$ended} {
        fail "no ENDLIB record, the file is truncated"
    }
    return $result
}

# point list from an XY record, doubled to half database units
proc gds::points {values} {
    set points {}
    foreach {x y} $values {
        lappend points [expr {2 * $x}] [expr {2 * $y}]
    }
    return $points
}

# nonzero fill of a rectilinear polygon as disjoint rectangles
proc gds::polygon_rects {points} {
    set count [expr {[llength $points] / 2}]
    set edges {}
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        lappend xs $x0
        if {$y0 == $y1 && $x0 != $x1} {
            if {$x0 < $x1} {
                lappend edges [list $x0 $x1 $y0 1]
            } else {
                lappend edges [list $x1 $x0 $y0 -1]
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set rects {}
    set open {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs [expr {$i + 1}]]
        set crossings {}
        foreach edge $edges {
            lassign $edge a b y direction
            if {$a <= $left && $b >= $right} {
                lappend crossings [list $y $direction]
            }
        }
        set intervals {}
        set winding 0
        foreach crossing [lsort -integer -index 0 $crossings] {
            lassign $crossing y direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $y
            } elseif {$before != 0 && $winding == 0 && $y > $start} {
                lappend intervals $start $y
            }
        }
        set open [extend_slabs $open $intervals $left rects]
    }
    foreach {key start} $open {
        lassign $key y0 y1
        lappend rects [list $start $y0 [lindex $xs end] $y1]
    }
    return $rects
}

# continues rectangles whose y interval repeats in the next slab and closes the others
proc gds::extend_slabs {open intervals left rectsName} {
    upvar 1 $rectsName rects
    set next {}
    foreach {y0 y1} $intervals {
        set key [list $y0 $y1]
        if {[dict exists $open $key]} {
            dict set next $key [dict get $open $key]
            dict unset open $key
        } else {
            dict set next $key $left
        }
    }
    dict for {key start} $open {
        lassign $key y0 y1
        lappend rects [list $start $y0 $left $y1]
    }
    return $next
}

proc gds::is_manhattan {points} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            return 0
        }
    }
    return 1
}

# rectangles of a Manhattan path, with square joints at its bends
proc gds::path_rects {points width pathtype begin_extension end_extension} {
    set half [expr {abs($width) / 2}]
    switch -- $pathtype {
        0 {set first 0; set last 0}
        2 {set first $half; set last $half}
        4 {set first $begin_extension; set last $end_extension}
        default {fail "path type $pathtype"}
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1 && $y0 == $y1} {
            continue
        }
        set start [expr {$i == 0 ? $first : $half}]
        set end [expr {$i == $count - 2 ? $last : $half}]
        if {$y0 == $y1} {
            if {$x1 > $x0} {
                lappend rects [list [expr {$x0 - $start}] [expr {$y0 - $half}] [expr {$x1 + $end}] [expr {$y0 + $half}]]
            } else {
                lappend rects [list [expr {$x1 - $end}] [expr {$y0 - $half}] [expr {$x0 + $start}] [expr {$y0 + $half}]]
            }
        } else {
            if {$y1 > $y0} {
                lappend rects [list [expr {$x0 - $half}] [expr {$y0 - $start}] [expr {$x0 + $half}] [expr {$y1 + $end}]]
            } else {
                lappend rects [list [expr {$x0 - $half}] [expr {$y1 - $end}] [expr {$x0 + $half}] [expr {$y0 + $start}]]
            }
        }
    }
    set kept {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 > $x0 && $y1 > $y0} {
            lappend kept $rect
        }
    }
    return $kept
}

proc gds::next_record {} {
    upvar 1 index index records records total total
    if {$index >= $total} {
        fail "records end inside a structure"
    }
    set record [lindex $records $index]
    incr index
    return $record
}

# keeps the shapes of the "layer/datatype" keys in layers and returns a dict
# {dbu_um D cells {name {shapes {key rects} refs {...} nonmanhattan {...}}}}
proc gds::read_library {path layers} {
    variable element_starts
    variable library_records
    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path rb} handle]} {
        fail "cannot open $path: $handle"
    }
    set data [read $handle]
    close $handle
    if {[string length $data] == 0} {
        fail "empty file: $path"
    }
    set records [records $data]

    set wanted {}
    foreach key $layers {
        dict set wanted $key 1
    }

    set index 0
    set total [llength $records]

    lassign [next_record] name
    if {$name ne "HEADER"} {
        fail "the file does not begin with HEADER"
    }
    lassign [next_record] name
    if {$name ne "BGNLIB"} {
        fail "HEADER is not followed by BGNLIB"
    }
    set dbu_um {}
    while 1 {
        lassign [next_record] name value position
        if {$name eq "UNITS"} {
            if {[llength $value] != 2} {
                fail "UNITS record at byte $position holds [llength $value] numbers"
            }
            set dbu_um [expr {[lindex $value 1] * 1e6}]
            if {!($dbu_um > 0)} {
                fail "database unit $dbu_um um"
            }
            break
        }
        if {$name ni $library_records} {
            fail "record $name at byte $position ahead of UNITS"
        }
    }

    set cells {}
    while 1 {
        lassign [next_record] name value position
        if {$name eq "ENDLIB"} {
            break
        }
        if {$name ne "BGNSTR"} {
            fail "record $name at byte $position outside a structure"
        }
        lassign [next_record] name cell position
        if {$name ne "STRNAME"} {
            fail "BGNSTR at byte $position is not followed by STRNAME"
        }
        if {[dict exists $cells $cell]} {
            fail "structure $cell is defined twice"
        }
        set shapes {}
        set refs {}
        set nonmanhattan {}
        while 1 {
            lassign [next_record] name value position
            if {$name eq "ENDSTR"} {
                break
            }
            if {$name eq "STRCLASS"} {
                continue
            }
            if {$name ni $element_starts} {
                fail "record $name at byte $position where an element must begin"
            }
            set kind $name
            set start $position
            set fields {}
            while 1 {
                lassign [next_record] name value position
                if {$name eq "ENDEL"} {
                    break
                }
                if {$name in $element_starts || $name in {ENDSTR BGNSTR ENDLIB}} {
                    fail "$kind at byte $start has no ENDEL"
                }
                if {$name eq "PROPATTR" || $name eq "PROPVALUE"} {
                    continue
                }
                if {[dict exists $fields $name]} {
                    fail "$kind at byte $start repeats $name"
                }
                dict set fields $name $value
            }
            element $kind $start $fields $wanted shapes refs nonmanhattan
        }
        dict set cells $cell [dict create shapes $shapes refs $refs nonmanhattan $nonmanhattan]
    }
    return [dict create dbu_um $dbu_um cells $cells]
}

proc gds::require {kind start fields names} {
    foreach name $names {
        if {![dict exists $fields $name]} {
            fail "$kind at byte $start has no $name"
        }
    }
}

proc gds::element {kind start fields wanted shapesName refsName nonmanhattanName} {
    upvar 1 $shapesName shapes $refsName refs $nonmanhattanName nonmanhattan
    switch -- $kind {
        TEXT - NODE {
            return
        }
        BOUNDARY - BOX - PATH {
            set type_field [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
            require $kind $start $fields [list LAYER $type_field XY]
            set key "[lindex [dict get $fields LAYER] 0]/[lindex [dict get $fields $type_field] 0]"
            set points [points [dict get $fields XY]]
            set count [expr {[llength $points] / 2}]
            if {$kind ne "PATH" && $count < 4} {
                fail "$kind at byte $start has $count points"
            }
            if {$kind eq "PATH" && $count < 2} {
                fail "PATH at byte $start has $count points"
            }
            if {$kind ne "PATH" && [lrange $points 0 1] ne [lrange $points end-1 end]} {
                lappend points {*}[lrange $points 0 1]
            }
            set pathtype [expr {[dict exists $fields PATHTYPE] ? [lindex [dict get $fields PATHTYPE] 0] : 0}]
            set manhattan [is_manhattan $points]
            if {$kind eq "PATH" && $pathtype == 1 && [dict exists $fields WIDTH] && [lindex [dict get $fields WIDTH] 0] != 0} {
                set manhattan 0
            }
            if {!$manhattan} {
                if {![llength $nonmanhattan]} {
                    set nonmanhattan [list $key $kind $start [lrange $points 0 1]]
                }
                return
            }
            if {![dict exists $wanted $key]} {
                return
            }
            switch -- $kind {
                BOUNDARY {set rects [polygon_rects $points]}
                BOX {
                    set xs [lsort -integer [lmap {x y} $points {set x}]]
                    set ys [lsort -integer [lmap {x y} $points {set y}]]
                    set rects [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]]
                }
                PATH {
                    set width [expr {[dict exists $fields WIDTH] ? 2 * [lindex [dict get $fields WIDTH] 0] : 0}]
                    set begin [expr {[dict exists $fields BGNEXTN] ? 2 * [lindex [dict get $fields BGNEXTN] 0] : 0}]
                    set end [expr {[dict exists $fields ENDEXTN] ? 2 * [lindex [dict get $fields ENDEXTN] 0] : 0}]
                    if {$width < 0} {
                        fail "PATH at byte $start has an absolute width, which is not supported"
                    }
                    set rects [path_rects $points $width $pathtype $begin $end]
                }
            }
            dict lappend shapes $key {*}$rects
        }
        SREF - AREF {
            require $kind $start $fields {SNAME XY}
            set reflect 0
            set magnification 1.0
            set angle 0.0
            if {[dict exists $fields STRANS]} {
                set flags [expr {[lindex [dict get $fields STRANS] 0] & 0xffff}]
                if {$flags & 0x0006} {
                    fail "$kind at byte $start uses absolute magnification or angle, which is not supported"
                }
                set reflect [expr {($flags & 0x8000) != 0}]
                if {[dict exists $fields MAG]} {
                    set magnification [lindex [dict get $fields MAG] 0]
                }
                if {[dict exists $fields ANGLE]} {
                    set angle [lindex [dict get $fields ANGLE] 0]
                }
            }
            if {!($magnification > 0)} {
                fail "$kind at byte $start has magnification $magnification"
            }
            set quarter [expr {$angle / 90.0}]
            if {abs($quarter - round($quarter)) > 1e-9} {
                fail "$kind of [dict get $fields SNAME] at byte $start is rotated by $angle degrees, not a multiple of 90: the layout is not Manhattan"
            }
            set quarter [expr {(int(round($quarter)) % 4 + 4) % 4}]
            set points [points [dict get $fields XY]]
            set transform [list $reflect $quarter $magnification]
            if {$kind eq "SREF"} {
                if {[llength $points] != 2} {
                    fail "SREF at byte $start has [expr {[llength $points] / 2}] points"
                }
                lappend refs [list [dict get $fields SNAME] $transform {*}$points]
            } else {
                require $kind $start $fields {COLROW}
                lassign [dict get $fields COLROW] columns rows
                if {[llength [dict get $fields COLROW]] != 2 || $columns < 1 || $rows < 1} {
                    fail "AREF at byte $start has COLROW [dict get $fields COLROW]"
                }
                if {[llength $points] != 6} {
                    fail "AREF at byte $start has [expr {[llength $points] / 2}] points"
                }
                lassign $points x0 y0 x1 y1 x2 y2
                set column_step [list [expr {($x1 - $x0) / double($columns)}] [expr {($y1 - $y0) / double($columns)}]]
                set row_step [list [expr {($x2 - $x0) / double($rows)}] [expr {($y2 - $y0) / double($rows)}]]
                for {set row 0} {$row < $rows} {incr row} {
                    for {set column 0} {$column < $columns} {incr column} {
                        set x [expr {$x0 + $column * [lindex $column_step 0] + $row * [lindex $row_step 0]}]
                        set y [expr {$y0 + $column * [lindex $column_step 1] + $row * [lindex $row_step 1]}]
                        lappend refs [list [dict get $fields SNAME] $transform $x $y]
                    }
                }
            }
        }
    }
}

# maps a rectangle through reflection about x, rotation by quarter turns, magnification and shift
proc gds::transform_rect {rect reflect quarter magnification dx dy} {
    lassign $rect x0 y0 x1 y1
    if {$reflect} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    switch -- $quarter {
        0 {set r [list $x0 $y0 $x1 $y1]}
        1 {set r [list [expr {-$y1}] $x0 [expr {-$y0}] $x1]}
        2 {set r [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]]}
        3 {set r [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]}
    }
    lassign $r x0 y0 x1 y1
    return [list \
        [expr {round($x0 * $magnification + $dx)}] [expr {round($y0 * $magnification + $dy)}] \
        [expr {round($x1 * $magnification + $dx)}] [expr {round($y1 * $magnification + $dy)}]]
}

# all rectangles of the wanted layers under a cell, in its own coordinates: a dict {key rects}
proc gds::flatten {library top} {
    set cells [dict get $library cells]
    if {![dict exists $cells $top]} {
        fail "no top cell $top in the file (cells: [join [lsort [dict keys $cells]] {, }])"
    }
    set cache {}
    return [flatten_cell $cells $top {} cache]
}

proc gds::flatten_cell {cells cell stack cacheName} {
    upvar 1 $cacheName cache
    if {[dict exists $cache $cell]} {
        return [dict get $cache $cell]
    }
    if {$cell in $stack} {
        fail "cell $cell references itself through [join $stack { > }]"
    }
    if {![dict exists $cells $cell]} {
        fail "cell [lindex $stack end] references $cell, which the file does not define"
    }
    set definition [dict get $cells $cell]
    set nonmanhattan [dict get $definition nonmanhattan]
    if {[llength $nonmanhattan]} {
        lassign $nonmanhattan key kind start point
        fail "non-Manhattan $kind on layer $key in cell $cell (byte $start): the layout must be Manhattan"
    }
    set result [dict get $definition shapes]
    foreach ref [dict get $definition refs] {
        lassign $ref child transform dx dy
        lassign $transform reflect quarter magnification
        set shapes [flatten_cell $cells $child [linsert $stack end $cell] cache]
        dict for {key rects} $shapes {
            set moved {}
            foreach rect $rects {
                lappend moved [transform_rect $rect $reflect $quarter $magnification $dx $dy]
            }
            dict lappend result $key {*}$moved
        }
    }
    dict set cache $cell $result
    return $result
}
