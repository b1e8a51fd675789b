#!/usr/bin/env tclsh
# model bench: block runs for the model's parameters, the model in Icarus, and a read of the
# whole macro at the same corner

set root [pwd]
source [file join $root benches model_lib.tcl]
source [file join $root benches spice_lib.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set corner $env(SIGNOFF_CORNER)
foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $file]} { fail "$file cannot be read" }
}
set handle [open $env(SIGNOFF_HEADER)]
set header [read $handle]
close $handle

set period 10.0
set bits 16
set rows 16

if {[catch {spice_run_folder $work $root} message]} { fail $message }

proc nodes {format count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list [format $format $i] }
    return [join $list]
}

proc bit {word index} { return [expr {($word >> $index) & 1}] }

proc ns {value} { return [format %.4fn $value] }

proc level {value} { return [expr {$value ? "{vdd}" : 0}] }

# the row decoder, the column circuits and the 16 sense amplifiers with their estimated wires,
# around the drawn array where asked
proc periphery {with_array} {
    global bits rows
    set text "xwrowdec ra0 ra1 ra2 ra3 rden vsen wlen 0 fag9t_rowdec_wires\n"
    append text "xwcolio pchoff wen [nodes wd%d $bits] 0 fag9t_colio_wires\n"
    append text "xwsense sae 0 fag9t_sense_wires\n"
    append text "xrowdec ra0 ra1 ra2 ra3 rden vsen wlen kicken [nodes wl%d $rows] [nodes rl%d $rows]"
    append text " [nodes vs%d $rows] [nodes vr%d $rows] vdd 0 fag9t_rowdec\n"
    if {$with_array} {
        append text "xarray [nodes bl%d $bits] [nodes blb%d $bits] [nodes wl%d $rows] [nodes rl%d $rows]"
        append text " [nodes vs%d $rows] [nodes vr%d $rows] vdd 0 fag9t_array\n"
    }
    append text "xcolio [nodes bl%d $bits] [nodes blb%d $bits] [nodes wd%d $bits] pchoff wen vdd 0 fag9t_colio\n"
    for {set b 0} {$b < $bits} {incr b} {
        append text "xsense$b bl$b blb$b sae dout$b vdd 0 fag9t_sense\n"
    }
    return $text
}

# each DOUT loaded by a kit buffer and its wire, as in the top-level benches
proc dout_loads {supply} {
    global bits
    set text ""
    for {set b 0} {$b < $bits} {incr b} {
        append text "xload$b load$b dout$b $supply 0 sg13g2_buf_1\nc_dout$b dout$b 0 5f\n"
    }
    return $text
}

# initial conditions of every cell of the array at path, rows given as {row word}, others 0
proc stored_words {path words} {
    global bits rows
    set text ""
    for {set r 0} {$r < $rows} {incr r} {
        set stored [expr {[dict exists $words $r] ? [dict get $words $r] : 0}]
        for {set b 0} {$b < $bits} {incr b} {
            set value [bit $stored $b]
            append text ".ic v($path.xr${r}c${b}_q)=[level $value] v($path.xr${r}c${b}_qb)=[level [expr {!$value}]]\n"
        }
    }
    return $text
}

# a deck with the corner's header (its temperature replaced where asked) and the netlist
proc deck_head {title {temperature ""}} {
    global header env root
    set text $header
    if {$temperature ne ""} {
        if {![regsub -line {^\.temp .*$} $text ".temp $temperature" text]} {
            fail "the header has no .temp line"
        }
    }
    return "* $title\n$text\n.include $env(SIGNOFF_NETLIST)\n"
}

proc run_spice {name deck wanted} {
    global work
    if {[catch {spice_run $work $name $deck} log]} { fail $log }
    # the deck echoes each figure as figure_NAME, apart from the lines of its measures
    set prefixed [lmap figure $wanted {string cat figure_ $figure}]
    if {[catch {printed_figures $log $prefixed} figures]} { fail "$name.sp: $figures" }
    set found {}
    dict for {figure value} $figures { dict set found [string range $figure 7 end] $value }
    return $found
}

# level source behind 200 ohm, 100 ps edges; changes are {time level} in ns
proc pwl_source {name changes} {
    set level [lindex $changes 0 1]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach change [lrange $changes 1 end] {
        lassign $change time value
        if {$value == $level} continue
        lappend points [ns $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [ns [expr {$time + 0.1}]] [expr {$value ? "{vdd}" : 0}]
        set level $value
    }
    return "v_$name ${name}_s 0 pwl([join $points])\nr_$name ${name}_s ${name}_in 200\n"
}

set wires ""
foreach block {ctrl rowdec colio sense} {
    append wires ".include $root/spice/wires/fag9t_${block}_wires.sp\n"
}

# --- control block and timer -------------------------------------------------------------
# a read at 5 ns and a write at 15 ns, with the row decoder, the column circuits and the 16
# sense amplifiers as the loads of the control lines
set word 0x34c3
set deck [deck_head "model bench: control block and timer"]
append deck $wires
append deck "v_vdd vdd 0 {vdd}\n"
append deck "v_clk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)\nr_clk clk_s clk 100\n"
append deck "v_en en_s 0 pwl(0 0 1n 0 1.1n {vdd})\nr_en en_s en 200\n"
append deck "v_we we_s 0 pwl(0 0 11n 0 11.1n {vdd})\nr_we we_s we 200\n"
foreach name {a0 a1 a2 a3} { append deck "r_$name $name 0 200\n" }
for {set b 0} {$b < $bits} {incr b} {
    if {[bit $word $b]} {
        append deck "v_din$b din${b}_s 0 pwl(0 0 11n 0 11.1n {vdd})\nr_din$b din${b}_s din$b 200\n"
    } else {
        append deck "r_din$b din$b 0 200\n"
    }
}
append deck "v_ready ready_in 0 {vdd}\nxbuf_ready ready ready_in vdd 0 sg13g2_buf_2\n"
foreach name {pch_hold vs_hold vr_hold} { append deck "xbuf_$name $name 0 vdd 0 sg13g2_buf_2\n" }
append deck "xctrl clk en we a0 a1 a2 a3 [nodes din%d $bits] ready pch_hold vs_hold vr_hold"
append deck " d1 d2 d3 d4 d5 d6 d7 d8 start ra0 ra1 ra2 ra3 [nodes wd%d $bits] rden vsen wlen kicken"
append deck " sae wen pchoff vdd 0 fag9t_ctrl\n"
append deck "xtimer start d1 d2 d3 d4 d5 d6 d7 d8 vdd 0 fag9t_timer\n"
append deck "xwctrl start d1 d2 d3 d4 d5 d6 d7 d8 0 fag9t_ctrl_wires\n"
append deck [periphery 0]
set taps {start d1 d2 d3 d4 d5 d6 d7 d8}
append deck ".save v(clk) [join [lmap tap [concat $taps {rden sae vsen wlen kicken wen pchoff}] {string cat v( $tap )}]]\n"
append deck ".tran 100p 22n uic\n.control\nrun\nlet half = 0.5 * $vdd\n"
# the run starts from zero, so every edge is looked for only after its own clock edge
set read_from "td=4.5n"
set write_from "td=14.5n"
append deck "meas tran clock1 when v(clk)=half rise=1 $read_from\n"
append deck "meas tran clock2 when v(clk)=half rise=1 $write_from\n"
foreach tap $taps {
    append deck "meas tran ${tap}_read when v($tap)=half rise=1 $read_from\n"
    append deck "meas tran ${tap}_write when v($tap)=half rise=1 $write_from\n"
}
foreach line [list \
    "rden_rise when v(rden)=half rise=1 $read_from" "rden_fall when v(rden)=half fall=1 $read_from" \
    "sae_rise when v(sae)=half rise=1 $read_from" "sae_fall when v(sae)=half fall=1 $read_from" \
    "vsen_rise when v(vsen)=half rise=1 $write_from" "vsen_fall when v(vsen)=half fall=1 $write_from" \
    "wlen_rise when v(wlen)=half rise=1 $write_from" "wlen_fall when v(wlen)=half fall=1 $write_from" \
    "kicken_rise when v(kicken)=half rise=1 $write_from" "kicken_fall when v(kicken)=half fall=1 $write_from" \
    "wen_rise when v(wen)=half rise=1 $write_from" "wen_fall when v(wen)=half fall=1 $write_from" \
    "pchoff_rise_read when v(pchoff)=half rise=1 $read_from" \
    "pchoff_fall_read when v(pchoff)=half fall=1 $read_from" \
    "pchoff_rise_write when v(pchoff)=half rise=1 $write_from" \
    "pchoff_fall_write when v(pchoff)=half fall=1 $write_from"] {
    append deck "meas tran $line\n"
}
set control_names {clock1 clock2 rden_rise rden_fall sae_rise sae_fall vsen_rise vsen_fall
    wlen_rise wlen_fall kicken_rise kicken_fall wen_rise wen_fall pchoff_rise_read
    pchoff_fall_read pchoff_rise_write pchoff_fall_write}
foreach tap $taps { lappend control_names ${tap}_read ${tap}_write }
foreach name $control_names { append deck "echo figure_$name = \$&$name\n" }
append deck ".endc\n.end\n"
set control [run_spice control $deck $control_names]
dict with control {}

# times of the read from its clock edge and of the write from its own
set t_clk_start [expr {($start_read - $clock1) * 1e9}]
set t_stage [expr {($d4_read - $d1_read) / 3.0 * 1e9}]
set t_dip [expr {($d5_read - $d1_read) * 1e9}]
set t_d1_rden [expr {($rden_rise - $d1_read) * 1e9}]
set t_sae [expr {($sae_rise - $d3_read) * 1e9}]
set t_d2_wlen [expr {($wlen_rise - $d2_write) * 1e9}]
foreach tap $taps {
    foreach check {read write} {
        if {[set ${tap}_$check] <= [expr {$check eq "read" ? $clock1 : $clock2}]} {
            fail "timer tap $tap of the $check comes before its clock edge"
        }
    }
}

# --- row and column circuits with the drawn array ----------------------------------------
# the control lines come from the control block's own kinds of kit buffers, with the edges
# that the control run gave: a write of row 0 at 5 ns, a read of it at 15 ns, and from 25 ns
# a 10 uA sink on BL0 with precharge off, for the line's capacitance
set write_base [expr {$clock2 * 1e9 - 5.0}]
set read_base [expr {$clock1 * 1e9 - 15.0}]
proc at {time base} { return [expr {$time * 1e9 - $base}] }
set deck [deck_head "model bench: row decoder, column circuits and the drawn array"]
append deck $wires
append deck "v_vdd vdd 0 {vdd}\n"
append deck [pwl_source rden [list {0 0} [list [at $rden_rise $read_base] 1] [list [at $rden_fall $read_base] 0]]]
append deck [pwl_source sae [list {0 0} [list [at $sae_rise $read_base] 1] [list [at $sae_fall $read_base] 0]]]
append deck [pwl_source vsen [list {0 0} [list [at $vsen_rise $write_base] 1] [list [at $vsen_fall $write_base] 0]]]
append deck [pwl_source wlen [list {0 0} [list [at $wlen_rise $write_base] 1] [list [at $wlen_fall $write_base] 0]]]
append deck [pwl_source kicken [list {0 0} [list [at $kicken_rise $write_base] 1] [list [at $kicken_fall $write_base] 0]]]
append deck [pwl_source wen [list {0 0} [list [at $wen_rise $write_base] 1] [list [at $wen_fall $write_base] 0]]]
append deck [pwl_source pchoff [list {0 0} \
    [list [at $pchoff_rise_write $write_base] 1] [list [at $pchoff_fall_write $write_base] 0] \
    [list [at $pchoff_rise_read $read_base] 1] [list [at $pchoff_fall_read $read_base] 0] \
    {25.0 1} {29.5 0}]]
append deck "xb_rden rden rden_in vdd 0 sg13g2_buf_2\nxb_sae sae sae_in vdd 0 sg13g2_buf_4\n"
append deck "xb_vsen vsen vsen_in vdd 0 sg13g2_buf_8\nxb_wlen wlen wlen_in vdd 0 sg13g2_buf_2\n"
append deck "xb_kicken kicken kicken_in vdd 0 sg13g2_buf_1\nxb_wen wen wen_in vdd 0 sg13g2_buf_2\n"
append deck "xb_pchoff pchoff pchoff_in vdd 0 sg13g2_buf_4\n"
foreach name {ra0 ra1 ra2 ra3} { append deck "r_$name ${name}_in 0 200\nxb_$name $name ${name}_in vdd 0 sg13g2_buf_1\n" }
for {set b 0} {$b < $bits} {incr b} {
    if {[bit $word $b]} {
        append deck "v_wd$b wd${b}_s 0 {vdd}\nr_wd$b wd${b}_s wd${b}_in 200\n"
    } else {
        append deck "r_wd$b wd${b}_in 0 200\n"
    }
    append deck "xb_wd$b wd$b wd${b}_in vdd 0 sg13g2_buf_1\n"
}
append deck [periphery 1]
append deck [dout_loads vdd]
append deck "i_line bl0 0 pwl(0 0 25.5n 0 25.6n 10u 28.4n 10u 28.5n 0)\n"
# row 0 holds the inverse of the word, every other row 0
append deck [stored_words xarray [list 0 [expr {$word ^ 0xffff}]]]
set cells {}
for {set b 0} {$b < $bits} {incr b} { lappend cells v(xarray.xr0c${b}_q) v(xarray.xr0c${b}_qb) }
append deck ".save v(rden) v(wlen) v(rl0) v(wl0) v(bl0) [join $cells]\n"
append deck ".tran 100p 29n uic\n.control\nrun\nlet half = 0.5 * $vdd\n"
append deck "meas tran rden_at when v(rden)=half rise=1\nmeas tran rl_at when v(rl0)=half rise=1\n"
append deck "meas tran wlen_at when v(wlen)=half rise=1\nmeas tran wl_at when v(wl0)=half rise=1\n"
set row_names {rden_at rl_at wlen_at wl_at bl_early bl_late}
for {set b 0} {$b < $bits} {incr b} {
    set edge [expr {[bit $word $b] ? "rise" : "fall"}]
    append deck "meas tran flip$b when v(xarray.xr0c${b}_q)=v(xarray.xr0c${b}_qb) $edge=1\n"
    lappend row_names flip$b
}
append deck "meas tran bl_early find v(bl0) at=26.0n\nmeas tran bl_late find v(bl0) at=28.0n\n"
foreach name $row_names { append deck "echo figure_$name = \$&$name\n" }
append deck ".endc\n.end\n"
set row [run_spice row $deck $row_names]
dict with row {}
set flip_last 0
for {set b 0} {$b < $bits} {incr b} { set flip_last [expr {max($flip_last, [set flip$b])}] }
set t_rden [expr {$t_d1_rden + ($rl_at - $rden_at) * 1e9}]
set t_wl [expr {$t_d2_wlen + ($wl_at - $wlen_at) * 1e9}]
set t_cell_write [expr {($flip_last - $wl_at) * 1e9}]
if {[catch {line_capacitance_ff 10e-6 2.0e-9 [expr {$bl_early - $bl_late}]} c_bl]} { fail "BL0: $c_bl" }

# --- sense amplifier and output latch ------------------------------------------------------
# 16 sense amplifiers on one SAE, each input held by a source behind 100 ohm and a bitline's
# capacitance. Decisions: 0 and 1 at 200 mV, then 0 and 1 at 50 mV.
set deck [deck_head "model bench: sense amplifiers and output latches"]
append deck $wires
append deck "v_vdd vdd 0 {vdd}\n"
set low200 [expr {$vdd - 0.2}]
set low50 [expr {$vdd - 0.05}]
append deck "v_bl bl_s 0 pwl(0 $low200 5n $low200 5.1n $vdd 10n $vdd 10.1n $low50 15n $low50 15.1n $vdd)\n"
append deck "v_blb blb_s 0 pwl(0 $vdd 5n $vdd 5.1n $low200 10n $low200 10.1n $vdd 15n $vdd 15.1n $low50)\n"
append deck [pwl_source sae {{0 0} {2 1} {4 0} {7 1} {9 0} {12 1} {14 0} {17 1} {19 0}}]
append deck "xb_sae1 sae_mid sae_in vdd 0 sg13g2_buf_1\nxb_sae sae sae_mid vdd 0 sg13g2_buf_4\n"
append deck "xwsense sae 0 fag9t_sense_wires\n"
for {set b 0} {$b < $bits} {incr b} {
    append deck "r_bl$b bl_s bl$b 100\nc_bl$b bl$b 0 [format %.1ff $c_bl]\n"
    append deck "r_blb$b blb_s blb$b 100\nc_blb$b blb$b 0 [format %.1ff $c_bl]\n"
    append deck "xsense$b bl$b blb$b sae dout$b vdd 0 fag9t_sense\n"
}
append deck [dout_loads vdd]
append deck ".ic v(xsense0.q)={vdd} v(xsense0.qb)=0\n"
append deck ".save v(sae) v(xsense0.set) v(xsense0.reset) v(dout0)\n"
append deck ".tran 50p 20n uic\n.control\nrun\nlet half = 0.5 * $vdd\n"
set sense_names {}
# the run starts from zero, so each decision is looked for after its own window opens
foreach {k decision window} {1 reset 1.5n 2 set 6.5n 3 reset 11.5n 4 set 16.5n} {
    append deck "meas tran sae$k when v(sae)=half rise=1 td=$window\n"
    append deck "meas tran latch$k when v(xsense0.$decision)=half rise=1 td=$window\n"
    set edge [expr {$decision eq "set" ? "rise" : "fall"}]
    append deck "meas tran dout$k when v(dout0)=half $edge=1 td=$window\n"
    lappend sense_names sae$k latch$k dout$k
}
foreach name $sense_names { append deck "echo figure_$name = \$&$name\n" }
append deck ".endc\n.end\n"
set sense [run_spice sense $deck $sense_names]
dict with sense {}
set decisions [lmap k {1 2 3 4} {list [set sae$k] [set latch$k] [set dout$k]}]
if {[catch {sense_timing $decisions} timing]} { fail "sense amplifier: $timing" }
lassign $timing t_sense tau_sense t_out

# --- one cell: read current and standby leakage --------------------------------------------
# the schematic cell, whose devices the drawn array repeats. Standby: bitlines, V_S and V_R at
# VDD, WL and RL low. Read: RL at VDD and V_R at 0 with BL held at VDD; QB high turns N6 on.
# This run starts from its operating point: from zero, the read stacks' inner nodes still
# charged through subthreshold current at 5 ns at ss, -40 C, and that showed as 1.2 nA a cell.
proc cell_deck {temperature} {
    global root
    set deck [deck_head "model bench: one cell at $temperature C" $temperature]
    append deck ".include $root/spice/fag9t_cell.sp\n"
    append deck "v_vdd vdd 0 {vdd}\n"
    append deck "v_gnd0 gnd0 0 0\nv_gnd1 gnd1 0 0\nv_bl_read bl_read 0 {vdd}\nv_rl rl 0 {vdd}\n"
    append deck "xzero vdd vdd 0 0 vdd vdd vdd gnd0 fag9t_cell\n"
    append deck "xone vdd vdd 0 0 vdd vdd vdd gnd1 fag9t_cell\n"
    append deck "xread bl_read vdd 0 rl vdd 0 vdd 0 fag9t_cell\n"
    append deck ".ic v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0"
    append deck " v(xread.q)=0 v(xread.qb)={vdd}\n"
    append deck ".tran 10p 5n\n.control\nrun\n"
    append deck "meas tran leak0 avg i(v_gnd0) from=4n to=5n\nmeas tran leak1 avg i(v_gnd1) from=4n to=5n\n"
    append deck "meas tran read avg i(v_bl_read) from=4n to=5n\nmeas tran q_zero find v(xzero.q) at=5n\n"
    append deck "meas tran q_one find v(xone.q) at=5n\n"
    foreach name {leak0 leak1 read q_zero q_one} { append deck "echo figure_$name = \$&$name\n" }
    append deck ".endc\n.end\n"
    return $deck
}
foreach {name temperature} [list cold -40 corner $temp hot 85] {
    set figures [run_spice cell_$name [cell_deck $temperature] {leak0 leak1 read q_zero q_one}]
    dict with figures {}
    if {$q_zero > 0.2 * $vdd || $q_one < 0.8 * $vdd} { fail "a standby cell lost its value at $temperature C" }
    # the cell's ground current enters its source at the plus node, the read current leaves
    set leak_$name [expr {0.5 * ($leak0 + $leak1)}]
    set read_$name [expr {-$read}]
}
set i_read [expr {$read_corner * 1e6}]
set i_cell_leak [expr {$leak_corner * 1e9}]
if {[catch {arrhenius_ev $leak_cold -40 $leak_hot 85} ea]} { fail "cell leakage: $ea" }

# --- timer stage against supply -------------------------------------------------------------
proc timer_deck {scale} {
    global wires vdd
    set deck [deck_head "model bench: timer at [expr {$scale}] of the supply"]
    append deck $wires
    append deck ".param vtimer={vdd*$scale}\nv_vdd vdd 0 {vtimer}\n"
    append deck "v_start start_s 0 pwl(0 0 1n 0 1.1n {vtimer})\nr_start start_s start_in 200\n"
    append deck "xb_start start start_in vdd 0 sg13g2_buf_1\n"
    append deck "xtimer start d1 d2 d3 d4 d5 d6 d7 d8 vdd 0 fag9t_timer\n"
    append deck "xwctrl start d1 d2 d3 d4 d5 d6 d7 d8 0 fag9t_ctrl_wires\n"
    append deck ".tran 50p 8n uic\n.control\nrun\nlet half = [expr {0.5 * $scale * $vdd}]\n"
    append deck "meas tran d1 when v(d1)=half rise=1 td=1n\nmeas tran d4 when v(d4)=half rise=1 td=1n\n"
    append deck "let stage = (d4 - d1) / 3\necho figure_stage = \$&stage\n.endc\n.end\n"
    return $deck
}
foreach scale {0.9 1.0 1.1} {
    set stage_$scale [dict get [run_spice timer_$scale [timer_deck $scale] stage] stage]
}
if {[catch {alpha_power_fit $vdd ${stage_0.9} ${stage_1.0} ${stage_1.1}} fit]} { fail "supply fit: $fit" }
lassign $fit vt alpha

# --- parameter file and the model ---------------------------------------------------------
set params [file join $work params.txt]
set handle [open $params w]
puts $handle "# model parameters at corner $corner, written by benches/model.tcl from its block runs"
foreach {name value} [list vdd_v $vdd temp_c $temp t_clk_start_ns $t_clk_start t_stage_ns $t_stage \
        t_dip_ns $t_dip t_rden_ns $t_rden t_sae_ns $t_sae t_wl_ns $t_wl \
        t_cell_write_ns $t_cell_write i_read_ua $i_read c_bl_ff $c_bl t_sense_ns $t_sense \
        v_sense_ref_mv 200 tau_sense_ns $tau_sense t_out_ns $t_out split_min_mv 120 \
        i_cell_leak_na $i_cell_leak ea_ev $ea vt_v $vt alpha $alpha] {
    puts $handle [format "%-18s %.6g" $name $value]
}
close $handle

set vvp [file join $work model.vvp]
if {[catch {exec iverilog -g2012 -Wall -s read_access_tb -o $vvp \
        model/read_access_tb.sv model/fag9t_model.sv rtl/fag9t_standby.sv 2>@1} message]} {
    fail "the model does not compile: $message"
}
set failed [catch {exec vvp -n $vvp +params=$params 2>@1} log]
set handle [open [file join $work model.log] w]
puts $handle $log
close $handle
if {$failed} { fail "the model's read failed (see model.log)" }
if {[catch {printed_figures $log {model_access_ns model_split_mv}} model]} { fail "model: $model" }

# --- read of the whole macro --------------------------------------------------------------
# rows 0 and 15 hold the two words, the first cycle settles the start, reads at 15 and 25 ns
set words {0 0x34c3 15 0xcb3c}
set deck [deck_head "model bench: read of the macro"]
append deck ".include $root/spice/fag9t_top.sp\n"
append deck "v_vdd vdd_s 0 {vdd}\nr_vdd vdd_s vdd 1\nvdd_load vdd_load 0 {vdd}\n"
append deck "v_clk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)\nr_clk clk_s clk 100\n"
append deck "v_en en_s 0 pwl(0 0 11n 0 11.1n {vdd})\nr_en en_s en 200\n"
append deck "r_we we 0 200\n"
foreach name {a0 a1 a2 a3} { append deck "v_$name ${name}_s 0 pwl(0 0 21n 0 21.1n {vdd})\nr_$name ${name}_s $name 200\n" }
for {set b 0} {$b < $bits} {incr b} { append deck "r_din$b din$b 0 200\n" }
append deck "r_sleep sleep 0 200\n"
append deck "v_rst_n rst_n_s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 1.5n 0 1.6n {vdd})\nr_rst_n rst_n_s rst_n 200\n"
append deck "xtop clk en we a0 a1 a2 a3 [nodes din%d $bits] [nodes dout%d $bits] sleep rst_n ready vdd 0 fag9t_top\n"
append deck [dout_loads vdd_load]
append deck "xload_ready load_ready ready vdd_load 0 sg13g2_buf_1\nc_ready ready 0 5f\n"
append deck [stored_words xtop.xmacro.xarray $words]
# the output latches start at the inverse of the first word, so every bit of both reads moves
for {set b 0} {$b < $bits} {incr b} {
    set value [expr {1 - [bit [dict get $words 0] $b]}]
    append deck ".ic v(xtop.xmacro.xsense$b.q)=[level $value] v(xtop.xmacro.xsense$b.qb)=[level [expr {!$value}]]\n"
}
append deck ".save v(clk) [nodes v(dout%d) $bits]\n"
append deck ".tran 100p 31n uic\n.control\nrun\nlet half = 0.5 * $vdd\nlet access = 0\nlet wrong = 0\n"
foreach {cycle address} {1 0 2 15} {
    set stored [dict get $words $address]
    set edge_at [expr {5.0 + $cycle * $period}]
    append deck "meas tran clock$cycle when v(clk)=half rise=1 td=[ns [expr {$edge_at - 1.0}]]\n"
    for {set b 0} {$b < $bits} {incr b} {
        set value [bit $stored $b]
        append deck "meas tran final$cycle.$b find v(dout$b) at=[ns [expr {$edge_at + 5.0}]]\n"
        append deck "if final$cycle.$b [expr {$value ? ">" : "<"}] half\n"
        append deck "  meas tran dout$cycle.$b when v(dout$b)=half [expr {$value ? "rise" : "fall"}]=1"
        append deck " td=[ns [expr {$edge_at}]]\n"
        append deck "  let access = max(access, dout$cycle.$b - clock$cycle)\nelse\n"
        append deck "  let wrong = wrong + 1\nend\n"
    }
}
append deck "let macro_access = access * 1e9\necho figure_macro_access_ns = \$&macro_access\n"
append deck "echo figure_wrong_bits = \$&wrong\n.endc\n.end\n"
set macro [run_spice macro $deck {macro_access_ns wrong_bits}]
if {[dict get $macro wrong_bits] != 0} {
    fail "the macro read [dict get $macro wrong_bits] wrong bits, so no access time compares"
}

set model_access [dict get $model model_access_ns]
set macro_access [dict get $macro macro_access_ns]
if {[catch {error_pct $model_access $macro_access} error]} { fail $error }
puts [format "t_stage_ns = %.4f" $t_stage]
puts [format "i_read_ua = %.3f" $i_read]
puts [format "c_bl_ff = %.2f" $c_bl]
puts [format "cell_leak_na = %.4f" $i_cell_leak]
puts [format "model_split_mv = %.1f" [dict get $model model_split_mv]]
puts [format "model_access_ns = %.4f" $model_access]
puts [format "macro_access_ns = %.4f" $macro_access]
puts [format "access_error_pct = %.2f" $error]
