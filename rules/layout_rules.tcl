#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here gds_reader.tcl]
source [file join $here regions.tcl]

# layers of the SG13G2 layout rules (chapter 2), as layer/datatype
set layers {
    Activ       1/0
    Cont        6/0
    nSD_block   7/21
    Metal1      8/0
    Metal2      10/0
    pSD         14/0
    IND         27/0
    Metal3      30/0
    NWell       31/0
    PWell_block 46/21
    Metal4      50/0
    Metal5      67/0
    TopMetal2   134/0
}

# wide-line spacing: name, layer, the width and parallel run that must both be exceeded, space
set spacing_rules {
    m1_e   Metal1    0.30  1.0  0.22
    m1_f   Metal1    10.0  10.0 0.60
    m2_e   Metal2    0.39  1.0  0.24
    m2_f   Metal2    10.0  10.0 0.60
    m3_e   Metal3    0.39  1.0  0.24
    m3_f   Metal3    10.0  10.0 0.60
    m4_e   Metal4    0.39  1.0  0.24
    m4_f   Metal4    10.0  10.0 0.60
    m5_e   Metal5    0.39  1.0  0.24
    m5_f   Metal5    10.0  10.0 0.60
    tm2_br TopMetal2 5.0   50.0 5.00
}

# largest distance from N+ active in the p-well to a substrate tie (LU.b)
set lu_b_limit_um 20.0

# distances are found to within this, well below the 1 nm grid of the kit
set lu_b_tolerance_um 0.0005

# edge of the square bins of the spatial index
set bin_um 5.0

proc usage {} {
    puts stderr "usage: layout_rules.tcl ?-rules lu_b,spacing? FILE.gds TOPCELL"
    exit 2
}

proc cannot_run {message} {
    puts stderr "layout_rules: cannot check: $message"
    exit 2
}

proc figure {name value} {
    puts "$name = $value"
}

proc um {value} {
    global unit_um
    return [format %.4f [expr {$value * $unit_um}]]
}

proc to_units {value_um} {
    global unit_um
    set units [expr {$value_um / $unit_um}]
    if {abs($units - round($units)) > 1e-6} {
        cannot_run "$value_um um is off the grid of the file ($unit_um um)"
    }
    return [expr {int(round($units))}]
}

proc shapes {name} {
    global layers flat
    set key [dict get $layers $name]
    if {[dict exists $flat $key]} {
        return [dict get $flat $key]
    }
    return {}
}

# merged rectangles of the parts of `rects` outside every rectangle of `cutters`,
# worked out per component so that the sweeps stay small
proc subtract_local {rects cutters} {
    global bin
    set index [region::index $cutters $bin]
    set result {}
    foreach group [region::components $rects $bin] {
        lassign [region::bbox $group] x0 y0 x1 y1
        set local {}
        foreach number [region::query $index $x0 $y0 $x1 $y1] {
            lappend local [lindex $cutters $number]
        }
        lappend result {*}[region::boolean not $group $local]
    }
    return $result
}

proc intersect_local {rects others} {
    global bin
    set index [region::index $others $bin]
    set result {}
    foreach group [region::components $rects $bin] {
        lassign [region::bbox $group] x0 y0 x1 y1
        set local {}
        foreach number [region::query $index $x0 $y0 $x1 $y1] {
            lappend local [lindex $others $number]
        }
        if {[llength $local]} {
            lappend result {*}[region::boolean and $group $local]
        }
    }
    return $result
}

# LU.b

proc point_distance {rect x y} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {$x0 > $x ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
    set dy [expr {$y0 > $y ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# distance from a point to the nearest tie, searching rings of bins outward
proc nearest_tie {x y} {
    global ties tie_index tie_reach
    set size [dict get $tie_index size]
    set bins [dict get $tie_index bins]
    set column [expr {int(floor($x / double($size)))}]
    set row [expr {int(floor($y / double($size)))}]
    set best Inf
    for {set ring 0} {$ring <= $tie_reach} {incr ring} {
        for {set c [expr {$column - $ring}]} {$c <= $column + $ring} {incr c} {
            set step [expr {abs($c - $column) == $ring ? 1 : 2 * $ring}]
            for {set r [expr {$row - $ring}]} {$r <= $row + $ring} {incr r $step} {
                if {![dict exists $bins $c,$r]} {
                    continue
                }
                foreach number [dict get $bins $c,$r] {
                    set distance [point_distance [lindex $ties $number] $x $y]
                    if {$distance < $best} {
                        set best $distance
                    }
                }
            }
        }
        if {$best <= $ring * $size} {
            break
        }
    }
    return $best
}

# bounds of the largest tie distance over a box: {lower x y upper split}
# the lower bound is a distance met at a corner or the centre. The upper bound is the least,
# over the candidate ties, of the farthest corner from that tie, since the distance to one
# rectangle is convex and so peaks at a corner of the box.
proc box_bounds {box} {
    global ties tie_index
    lassign $box x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set half [expr {hypot($x1 - $x0, $y1 - $y0) / 2.0}]
    set centre [nearest_tie $cx $cy]
    if {$centre == Inf} {
        return [list Inf $cx $cy Inf {}]
    }
    set reach [expr {$centre + $half}]
    set corners [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1]
    set near [list Inf Inf Inf Inf]
    set upper $reach
    set first {}
    set second {}
    set first_distance Inf
    set second_distance Inf
    foreach number [region::query $tie_index [expr {$x0 - $reach}] [expr {$y0 - $reach}] \
            [expr {$x1 + $reach}] [expr {$y1 + $reach}]] {
        set tie [lindex $ties $number]
        set farthest 0.0
        set k 0
        foreach {x y} $corners {
            set distance [point_distance $tie $x $y]
            if {$distance > $farthest} {
                set farthest $distance
            }
            if {$distance < [lindex $near $k]} {
                lset near $k $distance
            }
            incr k
        }
        if {$farthest < $upper} {
            set upper $farthest
        }
        set distance [point_distance $tie $cx $cy]
        if {$distance < $first_distance} {
            lassign [list $first $first_distance] second second_distance
            lassign [list $tie $distance] first first_distance
        } elseif {$distance < $second_distance} {
            lassign [list $tie $distance] second second_distance
        }
    }
    set lower $centre
    set lx $cx
    set ly $cy
    set k 0
    foreach {x y} $corners {
        if {[lindex $near $k] > $lower} {
            set lower [lindex $near $k]
            set lx $x
            set ly $y
        }
        incr k
    }
    return [list $lower $lx $ly $upper [split_at $box $first $second]]
}

# where the two nearest ties face the box from opposite sides along one axis, the distance
# has a flat ridge on their bisector, and halving the box would chase that ridge down to the
# tolerance. cutting on the bisector leaves each half with one nearest tie.
proc split_at {box first second} {
    lassign $box x0 y0 x1 y1
    if {$first ne "" && $second ne ""} {
        lassign $first a0 b0 a1 b1
        lassign $second c0 d0 c1 d1
        if {$a0 <= $x0 && $a1 >= $x1 && $c0 <= $x0 && $c1 >= $x1} {
            if {$b0 >= $y1 && $d1 <= $y0} {
                set middle [expr {($b0 + $d1) / 2.0}]
            } elseif {$d0 >= $y1 && $b1 <= $y0} {
                set middle [expr {($d0 + $b1) / 2.0}]
            }
            if {[info exists middle] && $middle > $y0 && $middle < $y1} {
                return [list y $middle]
            }
        }
        if {$b0 <= $y0 && $b1 >= $y1 && $d0 <= $y0 && $d1 >= $y1} {
            if {$a0 >= $x1 && $c1 <= $x0} {
                set middle [expr {($a0 + $c1) / 2.0}]
            } elseif {$c0 >= $x1 && $a1 <= $x0} {
                set middle [expr {($c0 + $a1) / 2.0}]
            }
            if {[info exists middle] && $middle > $x0 && $middle < $x1} {
                return [list x $middle]
            }
        }
    }
    if {$x1 - $x0 >= $y1 - $y0} {
        return [list x [expr {($x0 + $x1) / 2.0}]]
    }
    return [list y [expr {($y0 + $y1) / 2.0}]]
}

proc check_lu_b {} {
    global ties tie_index tie_reach bin lu_b_limit_um lu_b_tolerance_um
    set activ [shapes Activ]
    if {![llength $activ]} {
        cannot_run "LU.b needs Activ (1/0), and the layout has none"
    }

    # N+ active in the p-well and substrate ties, as derived in section 4.2
    set wells [concat [shapes NWell] [shapes PWell_block]]
    set nplus [subtract_local $activ [concat [shapes pSD] [shapes nSD_block] $wells]]
    set pplus [subtract_local [intersect_local $activ [shapes pSD]] $wells]

    # a tie is connected through at least one contact
    set contacts [region::index [shapes Cont] $bin]
    set ties {}
    set floating 0
    foreach group [region::components $pplus $bin] {
        set connected 0
        foreach rect $group {
            lassign $rect x0 y0 x1 y1
            foreach number [region::query $contacts $x0 $y0 $x1 $y1] {
                lassign [lindex [dict get $contacts rects] $number] a b c d
                if {min($x1, $c) > max($x0, $a) && min($y1, $d) > max($y0, $b)} {
                    set connected 1
                    break
                }
            }
            if {$connected} {
                break
            }
        }
        if {$connected} {
            lappend ties {*}$group
        } else {
            incr floating
        }
    }
    set areas [region::components $nplus $bin]
    figure lu_b_n_areas [llength $areas]
    figure lu_b_tie_rects [llength $ties]
    figure lu_b_unconnected_p_areas $floating
    if {![llength $areas]} {
        figure lu_b_violations 0
        return 0
    }

    set tie_index [region::index $ties $bin]
    if {[llength $ties]} {
        lassign [region::bbox [concat $ties $nplus]] x0 y0 x1 y1
        set tie_reach [expr {int(ceil(max($x1 - $x0, $y1 - $y0) / double($bin))) + 2}]
    } else {
        set tie_reach 0
    }
    set limit [to_units $lu_b_limit_um]
    set tolerance [expr {$lu_b_tolerance_um / $::unit_um}]

    # bounds of every rectangle of every area, worked from the highest upper bound down
    set best -1.0
    set best_point {}
    set work {}
    set area 0
    foreach group $areas {
        set area_best($area) -1.0
        set area_point($area) {}
        foreach rect $group {
            set bounds [box_bounds $rect]
            lappend work [list $area $rect $bounds]
        }
        incr area
    }
    set work [lsort -real -decreasing -index {2 3} $work]

    foreach item $work {
        set stack [list $item]
        while {[llength $stack]} {
            lassign [lindex $stack end] area box bounds
            set stack [lrange $stack 0 end-1]
            lassign $bounds lower x y upper split
            if {$lower > $area_best($area)} {
                set area_best($area) $lower
                set area_point($area) [list $x $y]
            }
            if {$lower > $best} {
                set best $lower
                set best_point [list $x $y]
            }
            if {$lower == Inf} {
                continue
            }
            set violating [expr {$area_best($area) > $limit}]
            if {$upper - $lower <= $tolerance} {
                continue
            }
            if {!($upper > $best + $tolerance
                  || (!$violating && $upper > $limit)
                  || ($violating && $upper > $area_best($area) + $tolerance))} {
                continue
            }
            lassign $box x0 y0 x1 y1
            lassign $split axis middle
            if {$axis eq "x"} {
                set halves [list [list $x0 $y0 $middle $y1] [list $middle $y0 $x1 $y1]]
            } else {
                set halves [list [list $x0 $y0 $x1 $middle] [list $x0 $middle $x1 $y1]]
            }
            foreach half $halves {
                lappend stack [list $area $half [box_bounds $half]]
            }
        }
    }

    set violations {}
    for {set area 0} {$area < [llength $areas]} {incr area} {
        if {$area_best($area) > $limit} {
            lassign $area_point($area) x y
            lappend violations [list $x $y $area_best($area)]
        }
    }
    if {$best == Inf} {
        puts stderr "layout_rules: no connected substrate tie in the layout"
    } else {
        figure lu_b_max_distance_um [format %.3f [expr {$best * $::unit_um}]]
        lassign $best_point x y
        figure lu_b_max_x_um [um $x]
        figure lu_b_max_y_um [um $y]
    }
    figure lu_b_violations [llength $violations]
    if {[llength $violations]} {
        lassign [lindex [lsort -real -index 1 [lsort -real -index 0 $violations]] 0] x y distance
        figure lu_b_first_x_um [um $x]
        figure lu_b_first_y_um [um $y]
        if {$distance != Inf} {
            figure lu_b_first_distance_um [format %.3f [expr {$distance * $::unit_um}]]
        }
    }
    return [llength $violations]
}

# wide-line spacing

# maximal straight pieces of the sides of a merged region: {direction coordinate t0 t1}
# (direction n, s, e or w is the outward normal, t runs along the side)
proc region_sides {rects} {
    set pieces {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        dict lappend pieces n,$y1 [list $x0 $x1]
        dict lappend pieces s,$y0 [list $x0 $x1]
        dict lappend pieces e,$x1 [list $y0 $y1]
        dict lappend pieces w,$x0 [list $y0 $y1]
    }
    set sides {}
    dict for {key spans} $pieces {
        lassign [split $key ,] direction coordinate
        set start {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span t0 t1
            if {$start eq ""} {
                lassign $span start end
            } elseif {$t0 <= $end} {
                if {$t1 > $end} {set end $t1}
            } else {
                lappend sides [list $direction $coordinate $start $end]
                lassign $span start end
            }
        }
        lappend sides [list $direction $coordinate $start $end]
    }
    return $sides
}

# stretches along one side of a wide part where metal faces it closer than `space`:
# a list of {t0 t1 least_gap}
proc side_gaps {side metal space} {
    lassign $side direction c t0 t1
    switch -- $direction {
        n {set window [list $t0 $c $t1 [expr {$c + $space}]]}
        s {set window [list $t0 [expr {$c - $space}] $t1 $c]}
        e {set window [list $c $t0 [expr {$c + $space}] $t1]}
        w {set window [list [expr {$c - $space}] $t0 $c $t1]}
    }
    set pieces {}
    set breaks [list $t0 $t1]
    set rects [dict get $metal rects]
    foreach number [region::query $metal {*}$window] {
        lassign [lindex $rects $number] x0 y0 x1 y1
        switch -- $direction {
            n {set a $x0; set b $x1; set near $y0; set far $y1; set sign 1}
            s {set a $x0; set b $x1; set near $y1; set far $y0; set sign -1}
            e {set a $y0; set b $y1; set near $x0; set far $x1; set sign 1}
            w {set a $y0; set b $y1; set near $x1; set far $x0; set sign -1}
        }
        set a [expr {max($a, $t0)}]
        set b [expr {min($b, $t1)}]
        if {$b <= $a} {
            continue
        }
        # metal wholly behind the side is the wide part itself
        if {$sign * ($far - $c) <= 0} {
            continue
        }
        set gap [expr {max(0, $sign * ($near - $c))}]
        if {$gap >= $space} {
            continue
        }
        lappend pieces [list $a $b $gap]
        lappend breaks $a $b
    }
    set breaks [lsort -integer -unique $breaks]
    set stretches {}
    set open {}
    for {set i 0} {$i < [llength $breaks] - 1} {incr i} {
        set a [lindex $breaks $i]
        set b [lindex $breaks [expr {$i + 1}]]
        set gap {}
        foreach piece $pieces {
            lassign $piece p0 p1 g
            if {$p0 <= $a && $p1 >= $b && ($gap eq "" || $g < $gap)} {
                set gap $g
            }
        }
        if {$gap ne "" && $gap > 0} {
            if {$open ne "" && [lindex $open 1] == $a} {
                lset open 1 $b
                if {$gap < [lindex $open 2]} {
                    lset open 2 $gap
                }
            } else {
                if {$open ne ""} {
                    lappend stretches $open
                }
                set open [list $a $b $gap]
            }
        } elseif {$open ne ""} {
            lappend stretches $open
            set open {}
        }
    }
    if {$open ne ""} {
        lappend stretches $open
    }
    return $stretches
}

proc check_spacing {} {
    global spacing_rules layers flat bin
    set present 0
    foreach {name layer width_um run_um space_um} $spacing_rules {
        if {[llength [shapes $layer]]} {
            set present 1
        }
    }
    if {!$present} {
        cannot_run "the spacing rules need Metal1 to Metal5 or TopMetal2, and the layout has none of them"
    }

    set merged {}
    set total 0
    foreach {name layer width_um run_um space_um} $spacing_rules {
        if {![dict exists $merged $layer]} {
            set groups {}
            foreach group [region::components [shapes $layer] $bin] {
                lappend groups [region::merge $group]
            }
            dict set merged $layer $groups
            dict set metal_index $layer [region::index [concat {*}$groups] $bin]
        }
        set groups [dict get $merged $layer]
        set metal [dict get $metal_index $layer]
        if {$layer eq "TopMetal2" && [llength $groups] && [llength [shapes IND]]} {
            # TM2.bR is not checked within inductor areas, though metal there still counts as
            # a neighbour
            set groups {}
            foreach group [region::components [subtract_local [shapes $layer] [shapes IND]] $bin] {
                lappend groups [region::merge $group]
            }
        }
        set half [expr {[to_units $width_um] / 2}]
        set run [to_units $run_um]
        set space [to_units $space_um]

        set found {}
        set edges 0
        foreach group $groups {
            set wide [region::opening $group $half]
            if {![llength $wide]} {
                continue
            }
            foreach side [region_sides $wide] {
                incr edges
                lassign $side direction c
                foreach stretch [side_gaps $side $metal $space] {
                    lassign $stretch t0 t1 gap
                    if {$t1 - $t0 <= $run} {
                        continue
                    }
                    switch -- $direction {
                        n {set box [list $t0 $c $t1 [expr {$c + $gap}]]}
                        s {set box [list $t0 [expr {$c - $gap}] $t1 $c]}
                        e {set box [list $c $t0 [expr {$c + $gap}] $t1]}
                        w {set box [list [expr {$c - $gap}] $t0 $c $t1]}
                    }
                    lappend found [list $box $gap [expr {$t1 - $t0}]]
                }
            }
        }

        # a gap between two wide lines is seen from both of them and counts once
        set violations {}
        set kept {}
        foreach item [lsort -integer -index 1 $found] {
            lassign [lindex $item 0] x0 y0 x1 y1
            set repeated 0
            foreach box $kept {
                lassign $box a b c d
                if {min($x1, $c) > max($x0, $a) && min($y1, $d) > max($y0, $b)} {
                    set repeated 1
                    break
                }
            }
            if {!$repeated} {
                lappend kept [lindex $item 0]
                lappend violations $item
            }
        }
        figure ${name}_wide_edges $edges
        figure ${name}_violations [llength $violations]
        if {[llength $violations]} {
            set least [lindex [lsort -integer -index 1 $violations] 0 1]
            figure ${name}_least_space_um [um $least]
            set ordered [lsort -command compare_location $violations]
            lassign [lindex $ordered 0] box gap length
            lassign $box x0 y0 x1 y1
            figure ${name}_first_x_um [um [expr {($x0 + $x1) / 2.0}]]
            figure ${name}_first_y_um [um [expr {($y0 + $y1) / 2.0}]]
            figure ${name}_first_space_um [um $gap]
            figure ${name}_first_run_um [um $length]
        }
        incr total [llength $violations]
    }
    return $total
}

proc compare_location {a b} {
    lassign [lindex $a 0] ax0 ay0
    lassign [lindex $b 0] bx0 by0
    if {$ay0 != $by0} {
        return [expr {$ay0 < $by0 ? -1 : 1}]
    }
    return [expr {$ax0 < $bx0 ? -1 : ($ax0 > $bx0 ? 1 : 0)}]
}

# command line

set selected {lu_b spacing}
set arguments $argv
if {[lindex $arguments 0] eq "-rules"} {
    set selected [split [lindex $arguments 1] ,]
    set arguments [lrange $arguments 2 end]
    foreach rule $selected {
        if {$rule ni {lu_b spacing}} {
            usage
        }
    }
}
if {[llength $arguments] != 2} {
    usage
}
lassign $arguments path top

if {[catch {
    set library [gds::read_library $path [dict values $layers]]
    set flat [gds::flatten $library $top]
} message]} {
    cannot_run $message
}

# internal coordinates are half database units
set unit_um [expr {[dict get $library dbu_um] / 2.0}]
set bin [expr {int(round($bin_um / $unit_um))}]
figure gds_dbu_um [dict get $library dbu_um]
foreach {name key} $layers {
    set count [expr {[dict exists $flat $key] ? [llength [dict get $flat $key]] : 0}]
    figure shapes_[string tolower $name] $count
}

set violated 0
if {"lu_b" in $selected} {
    incr violated [check_lu_b]
}
if {"spacing" in $selected} {
    incr violated [check_spacing]
}
# a violation exits 1, a check that cannot run exits 2
exit [expr {$violated ? 1 : 0}]
