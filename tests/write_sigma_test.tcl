#!/usr/bin/env tclsh
# known-answer tests of the device search and threshold shifts of benches/write_sigma.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches write_sigma_lib.tcl]

set failures 0
proc check {name ok {detail ""}} {
    global failures
    if {$ok} {
        puts "PASS $name"
    } else {
        puts "FAIL $name $detail"
        incr failures
    }
}
proc near {value wanted tolerance} { expr {abs($value - $wanted) <= $tolerance} }
proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} { return 0 }
    return [string match -nocase $pattern $message]
}

# threshold sigma: 3.9 mV um over the root of the area
check sigma_long [near [threshold_sigma 0.15 0.8] 0.011258 2e-6]
check sigma_wide [near [threshold_sigma 1.5 0.13] 0.008832 2e-6]
check sigma_zero [fails {threshold_sigma 0 0.13} *positive*]
check size_units [expr {[near [size_um 0.8u] 0.8 1e-12] && [near [size_um 1e-06] 1.0 1e-12]}]
check size_garbled [fails {size_um 0.8x} *cannot*]

# the cell's devices by their connections, N2 in two fingers, the neighbour and the PMOS left out
set netlist [read_case write_sigma_cells.spice]
set devices [cell_devices $netlist fag9t_array xr9c15]
check n1_found [expr {[dict get $devices n1] eq {{x2 0.15 0.8}}}] [dict get $devices n1]
check n2_fingers [expr {[lsort -index 0 [dict get $devices n2]] eq {{x3 1.0 0.13} {x4 0.5 0.13}}}] [dict get $devices n2]
check n3_found [expr {[dict get $devices n3] eq {{x1 1.5 0.13}}}] [dict get $devices n3]
set other [cell_devices $netlist fag9t_array xr9c14]
check neighbour_apart [expr {[dict get $other n3] eq {{x7 3.0 0.13}}}] [dict get $other n3]
check cell_missing [fails {cell_devices $netlist fag9t_array xr3c15} *no*]
check subckt_missing [fails {cell_devices $netlist fag9t_macro xr9c15} "*no subcircuit*"]
check cell_garbled [fails {cell_devices $netlist fag9t_array cell15} "*not a cell*"]
check access_missing [fails {cell_devices [read_case write_sigma_no_access.spice] fag9t_array xr9c15} *N3*]
check fingers_differ [fails {cell_devices [read_case write_sigma_fingers_differ.spice] fag9t_array xr9c15} *differ*]

# shifts of a split {1 2 sqrt(11)}: N1 down, N2 up on both fingers by the sigma of their sum
set split [list 1 2 [expr {sqrt(11)}]]
set shifts [device_shifts $devices $split]
check n1_stronger [near [dict get $shifts x2] -0.011258 2e-6] [dict get $shifts x2]
check n2_weaker [expr {[near [dict get $shifts x3] 0.017664 2e-6] && [near [dict get $shifts x4] 0.017664 2e-6]}]
check n3_weaker [near [dict get $shifts x1] [expr {sqrt(11) * 0.008832}] 3e-6] [dict get $shifts x1]
set swapped [device_shifts $devices [list 2 1 [expr {sqrt(11)}]]]
check split_order [expr {[near [dict get $swapped x2] -0.022516 3e-6] && [near [dict get $swapped x3] 0.008832 2e-6]}]
check split_short [fails {device_shifts $devices {2 2 2}} *16*]
check split_two [fails {device_shifts $devices {4 0}} *three*]
check split_negative [fails {device_shifts $devices {0 -4 0}} *magnitude*]

# the deck: header, netlist and top included, every shift set after .control
set deck "* write_sigma test\n.include ../spice/fag9t_top.sp\n.tran 1p 1n\n.control\nrun\n.endc\n.end"
set text [shifted_deck $deck "* header" /tmp/cells.spice $root $devices $split]
check deck_title [string match "* write_sigma test\n\* header\n*" $text]
check deck_netlist [string match "*\n.include /tmp/cells.spice\n.include $root/spice/fag9t_top.sp\n*" $text]
check deck_alters [expr {[regexp -all {\nalter @n\.xtop\.xmacro\.xarray\.x[1-4]\.nsg13_lv_nmos\[delvto\]=} $text] == 4}]
check deck_order [expr {[string first ".control" $text] < [string first "alter" $text]
                        && [string first "alter" $text] < [string first "\nrun" $text]}]
check deck_no_top [fails {shifted_deck "* t\n.control\n.endc" "" x $root $devices $split} *top*]
check deck_no_control [fails {shifted_deck "* t\n.include ../spice/fag9t_top.sp\n" "" x $root $devices $split} *control*]

# the shifts as ngspice prints them back
set log ""
dict for {name shift} $shifts {
    append log "[device_path $name] = [format %.10e $shift]\n"
}
check applied_all [expr {![catch {applied_shifts $log $devices $split}]}]
set short [join [lrange [split $log \n] 1 end] \n]
check applied_missing [fails {applied_shifts $short $devices $split} "*not printed*"]
set wrong [string map {e-02 e-03} $log]
check applied_wrong [fails {applied_shifts $wrong $devices $split} "*shift of*"]
set garbled [regsub {= \S+} $log {= nan}]
check applied_garbled [fails {applied_shifts $garbled $devices $split} *]

# the bench itself stops without its settings, and on a netlist without the cell
set work [file join $root build tests write_sigma]
file delete -force $work
file mkdir $work
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] { unset env($name) }
set here [pwd]
cd $root
check bench_unset [expr {[catch {exec tclsh benches/write_sigma.tcl 2>@1} message] && [string match *SIGNOFF_DIR* $message]}]
set handle [open [file join $work header.spice] w]
puts $handle "* header"
close $handle
array set env [list SIGNOFF_DIR $work SIGNOFF_HEADER [file join $work header.spice] \
    SIGNOFF_NETLIST [file join $cases write_sigma_no_access.spice]]
check bench_no_cell [expr {[catch {exec tclsh benches/write_sigma.tcl 2>@1} message] && [string match *N3* $message]}] $message
cd $here
foreach name [array names env SIGNOFF_*] { unset env($name) }
array set env $saved

if {$failures} {
    puts "write_sigma_test: $failures failed"
    exit 1
}
puts "write_sigma_test: all passed"
