#!/usr/bin/env tclsh
# write_sigma: the lone 1 of benches/write_sigma.sp written into one cell of the extracted array
# whose N1, N2 and N3 thresholds are shifted by 4 sigma together, each in its slowing direction

set root [pwd]
source [file join $root benches write_sigma_lib.tcl]
source [file join $root benches spice_lib.tcl]

proc fail {message} {
    puts stderr "write_sigma: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set work $env(SIGNOFF_DIR)
foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches write_sigma.sp]] {
    if {![file readable $file]} { fail "$file cannot be read" }
}
set handle [open $env(SIGNOFF_HEADER)]
set header [read $handle]
close $handle
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
set handle [open [file join $root benches write_sigma.sp]]
set deck [read $handle]
close $handle

# the cell of the lone 1, and the splits of the 4 sigma shift as {N1 N2 N3} in sigma. The worst
# is the slowest of the splits searched on the sphere (design notes, write of 1 at 4 sigma)
set cell xr9c15
set splits {
    equal {2.309 2.309 2.309}
    worst {0.8 3.0 2.52}
}

if {[catch {cell_devices $netlist fag9t_array $cell} devices]} { fail $devices }

if {[catch {spice_run_folder $work $root} message]} { fail $message }

set slowest 0
dict for {name split} $splits {
    if {[catch {shifted_deck $deck $header $env(SIGNOFF_NETLIST) $root $devices $split} text]} {
        fail $text
    }
    if {[catch {spice_run $work $name $text} log]} { fail $log }
    if {[catch {applied_shifts $log $devices $split} message]} { fail "$name.sp: $message" }
    if {[catch {printed_figures $log {watched_ns write_ns wrong_cells}} figures]} { fail "$name.sp: $figures" }

    # the shifted cell's own time, and the row's slowest with its nominal writes of 0
    set lone_ns [dict get $figures watched_ns]
    puts "write_ns_$name = $lone_ns"
    puts "row_ns_$name = [dict get $figures write_ns]"
    puts "wrong_cells_$name = [dict get $figures wrong_cells]"
    if {$lone_ns > $slowest} { set slowest $lone_ns }
}
puts "write_ns = $slowest"
