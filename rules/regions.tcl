# regions are lists of integer rectangles {x0 y0 x1 y1}, and a merged region is a set of disjoint rectangles from a vertical slab sweep, each as wide in x
# as its y interval allows.

namespace eval region {}

proc region::bbox {rects} {
    set first [lindex $rects 0]
    lassign $first x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        if {$a < $x0} {set x0 $a}
        if {$b < $y0} {set y0 $b}
        if {$c > $x1} {set x1 $c}
        if {$d > $y1} {set y1 $d}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc region::grow {rects distance} {
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend result [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
            [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
    }
    return $result
}

# spatial bins: a dict with size, rects and bins {column,row -> indices}
proc region::index {rects size} {
    set bins {}
    set number 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set c0 [expr {int(floor($x0 / double($size)))}]
        set c1 [expr {int(floor($x1 / double($size)))}]
        set r0 [expr {int(floor($y0 / double($size)))}]
        set r1 [expr {int(floor($y1 / double($size)))}]
        for {set c $c0} {$c <= $c1} {incr c} {
            for {set r $r0} {$r <= $r1} {incr r} {
                dict lappend bins $c,$r $number
            }
        }
        incr number
    }
    return [dict create size $size rects $rects bins $bins]
}

# indices of the rectangles of an index that touch or overlap a window
proc region::query {index x0 y0 x1 y1} {
    set size [dict get $index size]
    set bins [dict get $index bins]
    set rects [dict get $index rects]
    set c0 [expr {int(floor($x0 / double($size)))}]
    set c1 [expr {int(floor($x1 / double($size)))}]
    set r0 [expr {int(floor($y0 / double($size)))}]
    set r1 [expr {int(floor($y1 / double($size)))}]
    set seen {}
    set found {}
    for {set c $c0} {$c <= $c1} {incr c} {
        for {set r $r0} {$r <= $r1} {incr r} {
            if {![dict exists $bins $c,$r]} {
                continue
            }
            foreach number [dict get $bins $c,$r] {
                if {[dict exists $seen $number]} {
                    continue
                }
                dict set seen $number 1
                lassign [lindex $rects $number] a b c2 d
                if {$a <= $x1 && $c2 >= $x0 && $b <= $y1 && $d >= $y0} {
                    lappend found $number
                }
            }
        }
    }
    return $found
}

# groups of rectangles joined by overlap or by a shared edge of positive length
# (rectangles that meet at a corner only stay apart)
proc region::components {rects size} {
    set count [llength $rects]
    if {$count == 0} {
        return {}
    }
    set index [index $rects $size]
    set parent [lrepeat $count -1]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x0 y0 x1 y1
        foreach j [query $index $x0 $y0 $x1 $y1] {
            if {$j <= $i} {
                continue
            }
            lassign [lindex $rects $j] a b c d
            set overlap_x [expr {min($x1, $c) - max($x0, $a)}]
            set overlap_y [expr {min($y1, $d) - max($y0, $b)}]
            if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} {
                continue
            }
            set root_i [find_root $parent $i]
            set root_j [find_root $parent $j]
            if {$root_i != $root_j} {
                lset parent $root_j $root_i
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc region::find_root {parent i} {
    while {[lindex $parent $i] >= 0} {
        set i [lindex $parent $i]
    }
    return $i
}

# union of y intervals of the rectangles, as a flat sorted list y0 y1 y0 y1 ...
proc region::interval_union {rects} {
    set pairs {}
    foreach rect $rects {
        lappend pairs [list [lindex $rect 1] [lindex $rect 3]]
    }
    set result {}
    set start {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair y0 y1
        if {$start eq ""} {
            lassign $pair start end
        } elseif {$y0 <= $end} {
            if {$y1 > $end} {
                set end $y1
            }
        } else {
            lappend result $start $end
            lassign $pair start end
        }
    }
    if {$start ne ""} {
        lappend result $start $end
    }
    return $result
}

proc region::interval_op {op first second} {
    switch -- $op {
        or {
            set rects {}
            foreach {y0 y1} [concat $first $second] {
                lappend rects [list 0 $y0 0 $y1]
            }
            return [interval_union $rects]
        }
        and {
            set result {}
            foreach {a0 a1} $first {
                foreach {b0 b1} $second {
                    set low [expr {max($a0, $b0)}]
                    set high [expr {min($a1, $b1)}]
                    if {$high > $low} {
                        lappend result $low $high
                    }
                }
            }
            return $result
        }
        not {
            set result {}
            foreach {a0 a1} $first {
                set low $a0
                foreach {b0 b1} $second {
                    if {$b1 <= $low || $b0 >= $a1} {
                        continue
                    }
                    if {$b0 > $low} {
                        lappend result $low $b0
                    }
                    set low $b1
                    if {$low >= $a1} {
                        break
                    }
                }
                if {$low < $a1} {
                    lappend result $low $a1
                }
            }
            return $result
        }
    }
    error "unknown region operation $op"
}

# boolean of two rectangle sets (or, and, not) as a merged region
proc region::boolean {op first second} {
    set xs {}
    foreach rect [concat $first $second] {
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    if {![llength $xs]} {
        return {}
    }
    set xs [lsort -integer -unique $xs]
    set queue(0) [lsort -integer -index 0 $first]
    set queue(1) [lsort -integer -index 0 $second]
    set active(0) {}
    set active(1) {}
    set next(0) 0
    set next(1) 0
    set rects {}
    set open {}
    set slabs [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $slabs} {incr i} {
        set left [lindex $xs $i]
        set intervals {}
        foreach side {0 1} {
            set kept {}
            foreach rect $active($side) {
                if {[lindex $rect 2] > $left} {
                    lappend kept $rect
                }
            }
            set active($side) $kept
            set total [llength $queue($side)]
            while {$next($side) < $total} {
                set rect [lindex $queue($side) $next($side)]
                if {[lindex $rect 0] > $left} {
                    break
                }
                if {[lindex $rect 2] > $left} {
                    lappend active($side) $rect
                }
                incr next($side)
            }
            lappend intervals [interval_union $active($side)]
        }
        set open [gds::extend_slabs $open [interval_op $op {*}$intervals] $left rects]
    }
    set right [lindex $xs end]
    foreach {key start} $open {
        lassign $key y0 y1
        lappend rects [list $start $y0 $right $y1]
    }
    return $rects
}

proc region::merge {rects} {
    return [boolean or $rects {}]
}

# opening by a square of side 2 * half: the parts of a region wider than 2 * half in both
# directions. a line exactly 2 * half wide erodes to nothing, so the test is strict.
proc region::opening {rects half} {
    if {![llength $rects]} {
        return {}
    }
    lassign [bbox $rects] x0 y0 x1 y1
    if {$x1 - $x0 <= 2 * $half || $y1 - $y0 <= 2 * $half} {
        return {}
    }
    set window [list [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]]
    set outside [boolean not [list $window] $rects]
    set eroded [boolean not [list [list $x0 $y0 $x1 $y1]] [grow $outside $half]]
    if {![llength $eroded]} {
        return {}
    }
    return [merge [grow $eroded $half]]
}
