# Magic batch script, run by make layout from the project's root

# device sizes, equal to the schematic's
set gate_length 0.13
set length_n1 0.80
set width_p1 0.30
set width_p2 0.60
set width_n1 0.15
set width_n2 1.50
set width_n3 1.50
set width_read 0.30

set rows 16
set columns 16
set out_dir build/layout
file mkdir $out_dir
cd $out_dir
# load would read a stale cell from an earlier run
file delete {*}[glob -nocomplain *.mag]

# kit rules that set the pitch (SG13G2 Layout Rules, section 5)
set contact 0.16
set contact_active 0.07
set contact_gate 0.11
set poly_contact_active 0.14
set endcap 0.18
set poly_active 0.07
set poly_space 0.18
set active_space 0.21
set well_enclosure 0.31
set well_space 0.31
set metal1_space 0.18
set pad 0.30
# ends of N1's finger past its gate (Act.c)
set active_extension 0.23

proc max {args} { tcl::mathfunc::max {*}$args }
proc snap {value} { expr {round($value * 200.0) / 200.0} }

# cell geometry: x from the left edge, t down from the top edge
# Q is wired along the top, QB along the bottom, and the supplies of the middle row (VDD, V_S,
# VSS and V_R) stand between them. Q reaches its gate line down the left edge, round the end of
# the QB line, and QB reaches its gate line up the right side of N2, so no Q wire runs beside a
# QB wire. Drawn side by side, as in the first cell, the two coupled 0.435 fF.
# The Q wire stands 0.26 um in from the left edge, so that it couples little to the Q wire of the
# mirrored neighbour.
set x_q_wire 0.26
set x_p [expr {$x_q_wire + $contact + $poly_contact_active}]
set strip_p1 [max $width_p1 $pad]
set strip_p [max $width_p1 $width_p2 $pad]
set well_right [expr {$x_p + $strip_p + $well_enclosure}]
set x_n3 [expr {$well_right + $well_space}]
set x_n3_end [expr {$x_n3 + [max $width_n2 $width_n3]}]
# the word line's contact sits between N3 and the read stack
set x_wl_contact [expr {$x_n3_end + $poly_contact_active}]
set x_read [expr {$x_wl_contact + $contact + $contact_active + $poly_space + $endcap}]
set x_read_end [expr {$x_read + $width_read}]
set poly_end [expr {$x_read_end + $endcap}]
set width [snap [expr {$poly_end + $poly_space + $gate_length / 2}]]

# N1 lies on its side in the middle row: a finger of active, width_n1 high, runs from a neck
# off the Q active on its left to a neck down to the VSS active on its right, under a gate
# length_n1 wide. Stood upright it would make the cell 0.25 um taller, and the middle rows of
# the array would then lie more than 20 um from the ties (LU.b). The QB line enters N1's gate below
# the finger and leaves above it, which the two necks leave free.
set t_wl [expr {$contact / 2 + $contact_gate}]
set t_q [expr {$t_wl + $gate_length + $contact_gate}]
set t_q_active [expr {$t_q + $contact + $contact_active}]
set t_y1 [expr {$t_q_active + $poly_active}]
set t_finger [expr {$t_y1 + $gate_length + $poly_active}]
set t_y1_low [expr {$t_finger + $width_n1 + $poly_active}]
set t_vss_active [expr {$t_y1_low + $gate_length + $poly_active}]
set t_vss [expr {$t_vss_active + $contact_active}]
set t_y2 [expr {$t_vss + $contact + $contact_gate}]
set t_qb [expr {$t_y2 + $gate_length + $contact_gate}]
set t_rl_low [expr {$t_y2 + $gate_length + $poly_space}]
set height [snap [expr {$t_rl_low + $gate_length + $contact_gate + $contact / 2}]]

# P1 stands above P2, both from the strip's left edge, so its gate is raised to leave the
# active space. P2 is twice as wide, and the well takes the wider of the two
set t_p1_gate [expr {$t_vss_active - $active_space - $contact_active - $contact - $contact_gate - $gate_length}]
set t_p1_q [expr {$t_p1_gate - $contact_gate - $contact}]
set t_p1_vdd [expr {$t_p1_gate + $gate_length + $contact_gate}]

# N1's necks and the step of the QB line beside the Q neck
set x_neck_q $x_n3
set x_gate_n1 [expr {$x_neck_q + $active_extension}]
set x_neck_vss [expr {$x_gate_n1 + $length_n1 + $active_extension - $width_n1}]
set x_jog [expr {$x_n3 - $poly_active - $gate_length}]

# row lines on Metal3, centres from the top edge. WL keeps 0.63 um to each neighbour, since
# its capacitance divides the bootstrap, and V_R, on the read path with the most margin, takes
# the two minimum spaces. V_S sits as low as its via's Metal2 landing allows.
set t_line_wl 0.42
set t_line_rl 1.25
set t_line_vr 1.66
set t_line_vs 2.07

# Metal2 columns: VDD on the left edge, then BL, VSS and BLB. BL stands halfway between the
# V_S via and VSS, which is as far right as the QB wire lets its via go.
set x_p_middle [expr {$x_p + $strip_p1 / 2}]
set x_qb_wire [expr {$x_n3_end - 0.16}]
set x_vss [expr {$x_qb_wire - $metal1_space - 0.15}]
set x_bl [expr {($x_p_middle + $x_vss) / 2}]
set x_blb [expr {$x_read + $width_read / 2}]
set x_vr_via [expr {$x_n3_end + 0.33}]

proc box_t {x1 t1 x2 t2} {
    global height
    box values [format %.3fum $x1] [format %.3fum [expr {$height - $t2}]] \
        [format %.3fum $x2] [format %.3fum [expr {$height - $t1}]]
}
proc shape {layer x1 t1 x2 t2} {
    box_t $x1 $t1 $x2 $t2
    paint $layer
}
proc square {layer x t size} {
    set half [expr {$size / 2.0}]
    shape $layer [expr {$x - $half}] [expr {$t - $half}] [expr {$x + $half}] [expr {$t + $half}]
}
proc cut {layer x t} { square $layer [expr {$x + 0.08}] [expr {$t + 0.08}] 0.16 }
proc via_at {layer x t} { square $layer $x $t 0.20 }
proc rect_y {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# cell
cellname rename (UNNAMED) fag9t_cell

# wells and diffusion
shape nwell -0.60 0 $well_right $height
shape pdiff $x_p [expr {$t_p1_q - $contact_active}] [expr {$x_p + $strip_p1}] [expr {$t_p1_vdd + $contact + $contact_active}]
shape pdiff $x_p $t_vss_active [expr {$x_p + $strip_p}] [expr {$t_qb + $contact + $contact_active}]
shape ndiff $x_n3 -0.15 $x_n3_end $t_q_active
shape ndiff $x_neck_q $t_q_active [expr {$x_neck_q + $width_n1}] [expr {$t_finger + $width_n1}]
shape ndiff $x_neck_q $t_finger [expr {$x_neck_vss + $width_n1}] [expr {$t_finger + $width_n1}]
shape ndiff $x_neck_vss $t_finger [expr {$x_neck_vss + $width_n1}] $t_vss_active
shape ndiff $x_n3 $t_vss_active $x_n3_end [expr {$t_qb + $contact + $contact_active}]
shape ndiff $x_read -0.15 $x_read_end [expr {$height + 0.15}]

# poly: word line, read lines joined on the right edge, their contact between the gate lines
shape poly [expr {$x_n3 - $endcap}] $t_wl [expr {$x_wl_contact + $contact + $contact_active}] [expr {$t_wl + $gate_length}]
shape poly [expr {$x_wl_contact - $contact_active}] [expr {$t_wl + 0.06}] [expr {$x_wl_contact + $contact + $contact_active}] [expr {$t_wl + 0.36}]
shape poly [expr {$x_read - $endcap}] $t_wl [expr {$width + $gate_length / 2}] [expr {$t_wl + $gate_length}]
shape poly [expr {$x_read - $endcap}] $t_rl_low [expr {$width + $gate_length / 2}] [expr {$t_rl_low + $gate_length}]
shape poly [expr {$width - $gate_length / 2}] $t_wl [expr {$width + $gate_length / 2}] [expr {$t_rl_low + $gate_length}]
shape poly [expr {$width - 0.15}] 1.04 [expr {$width + 0.15}] 1.34

# QB gate line: P1, down past the Q neck into N1's gate, out above the VSS neck to N6, with
# the contact for the QB wire below it
shape poly [expr {$x_p - $endcap}] $t_p1_gate [expr {$x_jog + $gate_length}] [expr {$t_p1_gate + $gate_length}]
shape poly $x_jog $t_p1_gate [expr {$x_jog + $gate_length}] [expr {$t_y1_low + $gate_length}]
shape poly $x_jog $t_y1_low $x_gate_n1 [expr {$t_y1_low + $gate_length}]
shape poly $x_gate_n1 $t_y1 [expr {$x_gate_n1 + $length_n1}] [expr {$t_y1_low + $gate_length}]
shape poly [expr {$x_gate_n1 + $length_n1}] $t_y1 $poly_end [expr {$t_y1 + $gate_length}]
shape poly [expr {$x_wl_contact - $contact_active}] [expr {$t_y1 + $gate_length}] [expr {$x_wl_contact + $contact + $contact_active}] [expr {$t_y1 + $gate_length + $pad}]

# Q gate line, with its contact on the left edge above it, clear of the QB wire to P2
shape poly [expr {$x_q_wire - $contact_active}] $t_y2 $poly_end [expr {$t_y2 + $gate_length}]
set t_q_contact [expr {$t_y2 - 0.19}]
shape poly [expr {$x_q_wire - $contact_active}] [expr {$t_q_contact - $contact_active}] [expr {$x_q_wire + $contact + $contact_active}] [expr {$t_y2 + $gate_length}]

# metal1
proc contacts_across {} {
    global x_n3 x_n3_end contact contact_active
    set list {}
    for {set x [expr {$x_n3 + $contact_active}]} {$x + $contact + $contact_active <= $x_n3_end + 1e-6} {set x [expr {$x + 0.34}]} {
        lappend list $x
    }
    return $list
}
set n_contacts [contacts_across]
set n_last [expr {[lindex $n_contacts end] + $contact}]
# the VSS row stops short of the QB wire
set vss_contacts [lrange $n_contacts 0 end-1]
set vss_last [expr {[lindex $vss_contacts end] + $contact}]
set x_p_contact [expr {$x_p + $contact_active}]

# BL along the top edge
shape metal1 [expr {$x_bl - 0.15}] -0.13 [expr {$x_read + 0.28}] 0.13

# Q along the top and down the left edge
shape metal1 $x_q_wire $t_q [expr {$n_last + 0.05}] [expr {$t_q + $contact}]
shape metal1 $x_q_wire $t_p1_q [expr {$x_p_contact + $contact + 0.05}] [expr {$t_q + $contact}]
shape metal1 $x_q_wire $t_p1_q [expr {$x_q_wire + $contact}] [expr {$t_q_contact + $contact + 0.05}]
shape metal1 $x_q_wire [expr {$t_q_contact - 0.05}] [expr {$x_q_wire + $contact}] [expr {$t_q_contact + $contact + 0.05}]

# supplies of the middle row; VDD reaches across the gap between V_S and VSS, where Q and QB
# would face each other
shape metal1 [expr {$x_p_middle - 0.105}] [expr {$t_p1_vdd - 0.065}] [expr {$x_jog + $gate_length}] [expr {$t_p1_vdd + $contact + 0.065}]
shape metal1 [expr {$x_p_middle - 0.105}] [expr {$t_vss - 0.065}] [expr {$x_p_middle + 0.21}] [expr {$t_vss + $contact + 0.065}]
shape metal1 [expr {$x_p_middle + 0.21 + $metal1_space}] $t_vss [expr {$vss_last + 0.05}] [expr {$t_vss + $contact}]
shape metal1 [expr {$x_vss - 0.15}] [expr {$t_vss - 0.025}] [expr {$x_vss + 0.15}] [expr {$t_vss + $contact + 0.025}]
# the VSS spur shields the Q wire on the left edge from the QB wire on the right
shape metal1 [expr {$x_vss - 0.13}] [expr {$t_q + $contact + $metal1_space}] [expr {$x_vss + 0.13}] $t_vss

# QB along the bottom and up beside N2
shape metal1 [expr {$x_p_contact - 0.05}] $t_qb [expr {$x_qb_wire + $contact}] [expr {$t_qb + $contact}]
shape metal1 $x_qb_wire [expr {$t_y1 + $gate_length + $contact_active}] [expr {$x_qb_wire + $contact}] [expr {$t_qb + $contact}]
shape metal1 $x_qb_wire [expr {$t_y1 + $gate_length + $contact_active}] [expr {$x_wl_contact + $contact + 0.05}] [expr {$t_y1 + $gate_length + $contact_active + $contact}]

# word line, V_R, BLB and RL pads
shape metal1 [expr {$x_wl_contact - 0.07}] [expr {$t_wl + 0.12}] [expr {$x_wl_contact + 0.23}] [expr {$t_wl + 0.43}]
shape metal1 [expr {$x_vr_via - 0.15}] [expr {$t_vss - 0.025}] [expr {$x_read + 0.28}] [expr {$t_vss + $contact + 0.025}]
shape metal1 [expr {$x_blb - 0.15}] [expr {$height - 0.13}] [expr {$x_blb + 0.20}] [expr {$height + 0.13}]
shape metal1 [expr {$width - 0.11}] 0.98 [expr {$width + 0.11}] 1.40

# metal2
shape metal2 -0.10 0 0.10 $height
shape metal2 -0.10 [expr {$t_p1_vdd - 0.07}] [expr {$x_p_middle + 0.10}] [expr {$t_p1_vdd + $contact + 0.07}]
shape metal2 [expr {$x_bl - 0.10}] 0 [expr {$x_bl + 0.10}] $height
shape metal2 [expr {$x_vss - 0.10}] 0 [expr {$x_vss + 0.10}] $height
shape metal2 [expr {$x_blb - 0.10}] 0 [expr {$x_blb + 0.10}] $height
shape metal2 [expr {$x_wl_contact + 0.08 - 0.20}] 0.25 [expr {$x_wl_contact + 0.08 + 0.20}] 0.61
shape metal2 [expr {$x_p_middle - 0.10}] [expr {$t_vss + 0.08 - 0.15}] [expr {$x_p_middle + 0.10}] [expr {$t_line_vs + 0.145}]
shape metal2 [expr {$x_vr_via - 0.30}] [expr {$t_vss + 0.08 - 0.15}] [expr {$x_vr_via + 0.10}] [expr {$t_line_vr + 0.15}]
shape metal2 [expr {$width - 0.15}] 0.97 [expr {$width + 0.15}] 1.45

# metal3 row lines
foreach t [list $t_line_wl $t_line_rl $t_line_vs $t_line_vr] {
    shape metal3 0 [expr {$t - 0.10}] $width [expr {$t + 0.10}]
}

# diffusion and poly contacts
foreach x $n_contacts {
    cut ndc $x -0.08
    cut ndc $x $t_q
    cut ndc $x $t_qb
}
foreach x $vss_contacts {
    cut ndc $x $t_vss
}
cut ndc [expr {$x_read + 0.07}] -0.08
cut ndc [expr {$x_read + 0.07}] $t_vss
cut ndc [expr {$x_read + 0.07}] [expr {$height - 0.08}]
cut pdc $x_p_contact $t_p1_q
cut pdc $x_p_contact $t_p1_vdd
cut pdc $x_p_contact $t_vss
cut pdc $x_p_contact $t_qb
cut pc $x_wl_contact [expr {$t_wl + 0.13}]
cut pc $x_wl_contact [expr {$t_y1 + $gate_length + $contact_active}]
cut pc $x_q_wire $t_q_contact
cut pc [expr {$width - 0.08}] 1.11

# vias
via_at via1 $x_p_middle [expr {$t_p1_vdd + 0.08}]
via_at via1 [expr {$x_wl_contact + 0.08}] [expr {$t_wl + 0.225}]
via_at via1 $x_p_middle [expr {$t_vss + 0.08}]
via_at via1 $x_vss [expr {$t_vss + 0.08}]
via_at via1 $x_vr_via [expr {$t_vss + 0.08}]
via_at via1 $width 1.19
via_at via1 $x_bl 0
via_at via1 $x_blb $height
via_at via2 [expr {$x_wl_contact + 0.08}] $t_line_wl
via_at via2 $x_p_middle $t_line_vs
via_at via2 $x_vr_via $t_line_vr
via_at via2 $width $t_line_rl

# inner nodes
box_t [expr {[lindex $n_contacts 1]}] $t_q [expr {[lindex $n_contacts 1] + 0.16}] [expr {$t_q + 0.16}]
label Q c metal1
box_t [expr {[lindex $n_contacts 1]}] $t_qb [expr {[lindex $n_contacts 1] + 0.16}] [expr {$t_qb + 0.16}]
label QB c metal1
box_t $x_read [expr {$t_wl + 0.25}] $x_read_end [expr {$t_wl + 0.35}]
label RB c ndiff
box_t $x_read [expr {$t_y2 + 0.19}] $x_read_end [expr {$t_y2 + 0.25}]
label RBB c ndiff

# strap
# one column of the row of ties above and below the array; y is 0 at the array's edge
load fag9t_strap -silent
set strap_height 1.60
rect_y nwell -0.60 -0.90 $well_right 0
rect_y nsd -0.25 -0.66 0.25 -0.36
rect_y psd 0 -1.44 $width -1.14
rect_y metal1 -0.15 -0.66 0.15 -0.36
rect_y metal1 0 -1.42 $width -1.16
rect_y metal2 -0.10 -0.70 0.10 0
rect_y metal2 [expr {$x_vss - 0.10}] -1.44 [expr {$x_vss + 0.10}] 0
rect_y metal2 [expr {$x_bl - 0.10}] -$strap_height [expr {$x_bl + 0.10}] 0
rect_y metal2 [expr {$x_blb - 0.10}] -$strap_height [expr {$x_blb + 0.10}] 0
rect_y metal3 -0.15 -0.40 $width -0.10
rect_y nsc -0.08 -0.59 0.08 -0.43
for {set x 0.17} {$x + 0.25 <= $width} {set x [expr {$x + 0.34}]} {
    rect_y psc $x -1.37 [expr {$x + 0.16}] -1.21
}
rect_y via1 -0.10 -0.61 0.10 -0.41
rect_y via1 [expr {$x_vss - 0.10}] -1.39 [expr {$x_vss + 0.10}] -1.19
rect_y via2 -0.10 -0.35 0.10 -0.15

# array
# even columns as drawn, odd ones mirrored, so that neighbours share the VDD edge
# or the RL edge; odd rows upside down, sharing the BL or BLB edge
load fag9t_array -silent
proc place_cell {cell name x y flip} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $flip child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
}
proc flip_of {column row} {
    set flip ""
    if {$column % 2} { append flip h }
    if {$row % 2} { append flip v }
    if {$flip eq "hv"} { set flip 180 }
    return $flip
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {($column + $column % 2) * $width}]
        set y [expr {($row + $row % 2) * $height}]
        place_cell fag9t_cell xr${row}c${column} $x $y [flip_of $column $row]
    }
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($column + $column % 2) * $width}]
    place_cell fag9t_strap strap_bottom_c$column $x 0 [flip_of $column 0]
    place_cell fag9t_strap strap_top_c$column $x [expr {$rows * $height}] [flip_of $column 1]
}

# port labels, on metal in the top cell
proc port_label {name layer x y} {
    box values [format %.3fum [expr {$x - 0.10}]] [format %.3fum [expr {$y - 0.10}]] \
        [format %.3fum [expr {$x + 0.10}]] [format %.3fum [expr {$y + 0.10}]]
    paint $layer
    label $name c $layer
    port make
}
proc column_x {column x} {
    global width
    if {$column % 2} { return [expr {($column + 1) * $width - $x}] }
    return [expr {$column * $width + $x}]
}
proc line_y {row t} {
    global height
    if {$row % 2} { return [expr {$row * $height + $t}] }
    return [expr {($row + 1) * $height - $t}]
}
for {set column 0} {$column < $columns} {incr column} {
    port_label BL$column metal2 [column_x $column $x_bl] [expr {-$strap_height + 0.10}]
}
for {set column 0} {$column < $columns} {incr column} {
    port_label BLB$column metal2 [column_x $column $x_blb] [expr {-$strap_height + 0.10}]
}
foreach name {WL RL VS VR} t [list $t_line_wl $t_line_rl $t_line_vs $t_line_vr] {
    for {set row 0} {$row < $rows} {incr row} {
        port_label $name$row metal3 0.30 [line_y $row $t]
    }
}
port_label VDD metal3 0.30 -0.25
port_label VSS metal1 0.30 -1.29

select top cell
gds write fag9t_array.gds
puts [format "cell %.3f x %.3f um, array %.3f x %.3f um" $width $height [expr {$columns * $width}] [expr {$rows * $height + 2 * $strap_height}]]
quit -noprompt
