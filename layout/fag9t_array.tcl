# Magic batch script, run by make layout from the project's root

# device sizes, equal to the schematic's
set gate_length 0.13
set width_p1 0.30
set width_p2 0.30
set width_n1 0.15
set width_n2 0.60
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
# N1 is narrower than a contact, so its diffusion steps 0.07 um from the gate (Gat.d)
# and the contacts stand another 0.07 um off (Cnt.c)
set neck_contact 0.14
set endcap 0.18
set poly_active 0.07
set poly_space 0.18
set active_space 0.21
set well_enclosure 0.31
set well_space 0.31
set metal1_space 0.18
set pad 0.30

proc max {a b} { expr {$a > $b ? $a : $b} }
proc snap {value} { expr {round($value * 200.0) / 200.0} }

# cell geometry: x from the left edge, t down from the top edge
set strip_p2 [max $width_p2 $pad]
set strip_p1 [max $width_p1 $pad]
set strip_n2 [max $width_n2 $pad]
set x_p2 0.48
set x_p1 [expr {$x_p2 + $strip_p2 + $active_space}]
set well_right [expr {$x_p1 + $strip_p1 + $well_enclosure}]
set x_n3 [expr {$well_right + $well_space}]
set x_n3_end [expr {$x_n3 + $width_n3}]
set x_latch [expr {$x_n3_end - $strip_n2}]
set x_read [expr {$x_n3_end + 2 * $endcap + $poly_space}]
set x_read_end [expr {$x_read + $width_read}]
set poly_end [expr {$x_read_end + $endcap}]
set width [snap [expr {$poly_end + $poly_space + $gate_length / 2}]]

set t_wl [expr {$contact / 2 + $contact_gate}]
set t_q [expr {$t_wl + $gate_length + $contact_gate}]
set t_y1 [expr {$t_q + $contact + $neck_contact}]
set t_middle [expr {$t_y1 + $gate_length + $neck_contact}]
set t_y2 [expr {$t_middle + $contact + $contact_gate}]
set t_q_poly [expr {$t_y2 + $contact_active}]
set t_qb [expr {$t_q_poly + $contact + $metal1_space}]
set height [snap [expr {$t_qb + $contact + $contact_active + 0.11}]]

# row lines on Metal3, centres from the top edge. WL has 0.40 um to each neighbour,
# since its capacitance divides the bootstrap, and V_R, on the read path with the most
# margin, takes the two minimum spaces. In the first cut's extraction two lines 0.25 um
# apart coupled 0.18 fF/um.
set t_line_wl 0.30
set t_line_rl 0.90
set t_line_vr 1.31
set t_line_vs 1.72

# Metal2 columns: VDD on the left edge, then BL, VSS and BLB
set x_bl [expr {$x_n3 + 0.29}]
set x_vss [expr {$x_latch + $strip_n2 / 2}]
set x_blb [expr {$x_read + $width_read / 2 + 0.06}]
set x_vr_via [expr {$x_blb - 0.41}]
set x_wl_via [expr {$well_right - 0.01}]
set x_q [expr {$x_n3 + $contact_active}]
set x_qb [expr {$x_q + 0.39}]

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
shape pdiff $x_p2 [expr {$t_y2 - 0.34}] [expr {$x_p2 + $strip_p2}] [expr {$height - 0.11}]
shape pdiff $x_p1 [expr {$t_y1 - 0.34}] [expr {$x_p1 + $strip_p1}] [expr {$t_y1 + $gate_length + 0.34}]
shape ndiff $x_n3 -0.15 $x_n3_end [expr {$t_q + $contact + $contact_active}]
set neck_left [expr {$x_latch + ($strip_n2 - $width_n1) / 2}]
shape ndiff $neck_left [expr {$t_q + $contact}] [expr {$neck_left + $width_n1}] [expr {$t_y1 + $gate_length + $poly_active}]
shape ndiff $x_latch [expr {$t_y1 + $gate_length + $poly_active}] $x_n3_end [expr {$height - 0.11}]
shape ndiff $x_read -0.15 $x_read_end [expr {$height + 0.15}]

# poly: word line, read lines joined on the right edge, the two cross-coupled gate lines
set half_gate [expr {$gate_length / 2}]
shape poly [expr {$well_right - 0.16}] $t_wl [expr {$x_n3_end + $endcap}] [expr {$t_wl + $gate_length}]
shape poly [expr {$well_right - 0.16}] [expr {$t_wl - 0.085}] [expr {$well_right + 0.14}] [expr {$t_wl + $gate_length + 0.085}]
shape poly [expr {$x_read - $endcap}] $t_wl [expr {$width + $half_gate}] [expr {$t_wl + $gate_length}]
shape poly [expr {$x_read - $endcap}] [expr {$height - $t_wl - $gate_length}] [expr {$width + $half_gate}] [expr {$height - $t_wl}]
shape poly [expr {$width - $half_gate}] $t_wl [expr {$width + $half_gate}] [expr {$height - $t_wl}]
shape poly [expr {$width - 0.15}] 0.25 [expr {$width + 0.15}] 0.55
shape poly [expr {$x_p1 - $endcap}] $t_y1 $poly_end [expr {$t_y1 + $gate_length}]
shape poly [expr {$x_qb - 0.07}] $t_y1 [expr {$x_qb + 0.23}] [expr {$t_y1 + 0.35}]
shape poly [expr {$x_p2 - $endcap}] $t_y2 $poly_end [expr {$t_y2 + $gate_length}]
shape poly [expr {$x_q - 0.07}] $t_y2 [expr {$x_q + 0.23}] [expr {$t_y2 + $pad}]

# metal1
set n3_contacts {}
for {set x [expr {$x_n3 + $contact_active}]} {$x + $contact + $contact_active <= $x_n3_end + 1e-6} {set x [expr {$x + 0.34}]} {
    lappend n3_contacts $x
}
set n3_last [expr {[lindex $n3_contacts end] + $contact}]
shape metal1 [expr {$x_n3 + 0.02}] -0.13 [expr {$x_read + 0.28}] 0.13
shape metal1 -0.15 [expr {$t_y1 - 0.30}] [expr {$x_p1 + 0.28}] [expr {$t_y1 - 0.08}]
shape metal1 [expr {$x_wl_via - 0.13}] 0.105 [expr {$x_wl_via + 0.13}] 0.455
shape metal1 [expr {$x_n3 + 0.02}] $t_q [expr {$n3_last + 0.05}] [expr {$t_q + $contact}]
shape metal1 $x_q $t_q [expr {$x_q + $contact}] [expr {$t_q_poly + $contact}]
shape metal1 [expr {$x_q - 0.05}] $t_q_poly [expr {$x_q + 0.21}] [expr {$t_q_poly + $contact}]
set t_p1_q [expr {$t_y1 + $gate_length + $contact_gate}]
shape metal1 [expr {$x_p1 + 0.02}] $t_p1_q [expr {$x_q + $contact}] [expr {$t_p1_q + $contact}]
set t_qb_poly [expr {$t_y1 + 0.12}]
shape metal1 [expr {$x_qb - 0.05}] $t_qb_poly [expr {$x_qb + 0.21}] [expr {$t_qb_poly + $contact}]
shape metal1 $x_qb $t_qb_poly [expr {$x_qb + $contact}] [expr {$t_qb + $contact}]
shape metal1 [expr {$x_p2 + 0.02}] $t_qb [expr {$x_vss + 0.13}] [expr {$t_qb + $contact}]
shape metal1 [expr {$x_p2 + 0.04}] [expr {$t_middle - 0.13}] [expr {$x_p2 + 0.26}] [expr {$t_middle + 0.29}]
shape metal1 [expr {$x_vss - 0.11}] [expr {$t_middle - 0.13}] [expr {$x_vss + 0.11}] [expr {$t_middle + 0.29}]
shape metal1 [expr {$x_vr_via - 0.15}] [expr {$t_middle - 0.03}] [expr {$x_read + 0.28}] [expr {$t_middle + 0.19}]
shape metal1 [expr {$x_read + 0.02}] [expr {$height - 0.13}] [expr {$x_blb + 0.16}] [expr {$height + 0.13}]
shape metal1 [expr {$width - 0.11}] 0.20 [expr {$width + 0.11}] 0.62

# metal2
shape metal2 -0.10 0 0.10 $height
shape metal2 [expr {$x_bl - 0.10}] 0 [expr {$x_bl + 0.10}] $height
shape metal2 [expr {$x_vss - 0.10}] 0 [expr {$x_vss + 0.10}] $height
shape metal2 [expr {$x_blb - 0.10}] 0 [expr {$x_blb + 0.10}] $height
shape metal2 [expr {$x_wl_via - 0.20}] 0.105 [expr {$x_wl_via + 0.20}] 0.465
shape metal2 [expr {$x_p2}] [expr {$t_middle - 0.07}] [expr {$x_p2 + $strip_p2}] [expr {$t_line_vs + 0.15}]
shape metal2 [expr {$x_vr_via - 0.10}] [expr {$t_middle - 0.07}] [expr {$x_vr_via + 0.10}] [max [expr {$t_line_vr + 0.15}] [expr {$t_middle + 0.67}]]
shape metal2 [expr {$width - 0.15}] 0.25 [expr {$width + 0.15}] [expr {$t_line_rl + 0.15}]

# metal3 row lines
foreach t [list $t_line_wl $t_line_rl $t_line_vs $t_line_vr] {
    shape metal3 0 [expr {$t - 0.10}] $width [expr {$t + 0.10}]
}

# diffusion and poly contacts
foreach x $n3_contacts {
    cut ndc $x -0.08
    cut ndc $x $t_q
}
cut ndc [expr {$x_read + 0.07}] -0.08
cut ndc [expr {$x_read + 0.07}] $t_middle
cut ndc [expr {$x_read + 0.07}] [expr {$height - 0.08}]
cut ndc [expr {$x_vss - 0.08}] $t_middle
cut ndc [expr {$x_vss - 0.08}] $t_qb
cut pdc [expr {$x_p1 + 0.07}] [expr {$t_y1 - 0.27}]
cut pdc [expr {$x_p1 + 0.07}] $t_p1_q
cut pdc [expr {$x_p2 + 0.07}] $t_middle
cut pdc [expr {$x_p2 + 0.07}] $t_qb
cut pc [expr {$x_wl_via - 0.08}] [expr {$t_wl - 0.015}]
cut pc $x_q $t_q_poly
cut pc $x_qb $t_qb_poly
cut pc [expr {$width - 0.08}] 0.32

# vias
via_at via1 0 [expr {$t_y1 - 0.19}]
via_at via1 $x_wl_via [expr {$t_wl + 0.065}]
via_at via1 [expr {$x_p2 + 0.15}] [expr {$t_middle + 0.08}]
via_at via1 $x_vss [expr {$t_middle + 0.08}]
via_at via1 $x_vr_via [expr {$t_middle + 0.08}]
via_at via1 $width 0.40
via_at via1 $x_bl 0
via_at via1 $x_blb $height
via_at via2 $x_wl_via $t_line_wl
via_at via2 [expr {$x_p2 + 0.15}] $t_line_vs
via_at via2 $x_vr_via $t_line_vr
via_at via2 $width $t_line_rl

# inner nodes
box_t [expr {$x_q}] [expr {$t_q}] [expr {$x_q + 0.16}] [expr {$t_q + 0.16}]
label Q c metal1
box_t $x_qb [expr {$t_qb}] [expr {$x_qb + 0.16}] [expr {$t_qb + 0.16}]
label QB c metal1
box_t $x_read [expr {$t_y1 - 0.25}] $x_read_end [expr {$t_y1 - 0.15}]
label RB c ndiff
box_t $x_read [expr {$t_y2 + 0.20}] $x_read_end [expr {$t_y2 + 0.26}]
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
# even columns as drawn, odd ones mirrored, so that neighbours share the VDD
# edge or the RL edge; odd rows upside down, sharing the BL or BLB edge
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
