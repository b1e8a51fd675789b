#!/usr/bin/env tclsh
# delay and reset of fag9t_timer_flat over process, supply and temperature, the choice of its
# resistor, its trim by the length of XR1 and its mismatch, into build/records

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root records timer_flat_lib.tcl]

proc fail {message} {
    puts stderr "timer_flat: $message"
    exit 1
}

if {[llength $argv]} { fail "no arguments are taken" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set pdk $env(PDK_ROOT)
set records [file join build records]
set work [file join $records timer_flat]
file delete -force $work
file mkdir $work

set handle [open [file join spice fag9t_timer.sp]]
set netlist [read $handle]
close $handle
set handle [open [file join records timer_flat.sp]]
set deck [read $handle]
close $handle

# run folders
set queue {}
proc prepare {name corner netlist_text} {
    global work pdk deck queue
    set folder [file join $work $name]
    file mkdir $folder
    foreach {file text} [list .spiceinit [flat_spiceinit $pdk] corner.inc $corner \
                             netlist.inc $netlist_text timer_flat.sp $deck] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    lappend queue $name
}

# three ngspice runs at a time
proc run_queue {} {
    global work queue
    while {[llength $queue]} {
        set batch [lrange $queue 0 2]
        set queue [lrange $queue 3 end]
        set channels {}
        foreach name $batch {
            set folder [file join $work $name]
            lappend channels $name [open "|sh -c {cd $folder && exec ngspice -b timer_flat.sp > run.log 2>&1}"]
        }
        foreach {name channel} $channels {
            if {[catch {close $channel}]} { fail "ngspice stopped in $name (see [file join $work $name run.log])" }
        }
    }
}

proc figures {name} {
    global work
    set path [file join $work $name run.log]
    set handle [open $path]
    set log [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|failed).*$} $log line]} { fail "$path: $line" }
    if {[catch {flat_figures $log} result]} { fail "$path: $result" }
    return $result
}

set temperatures {-40 27 85}
set corners {
    tt_1.20 {tt typ typ 1.20}
    tt_1.08 {tt typ typ 1.08}
    ss_1.08 {ss wcs wcs 1.08}
    ff_1.32 {ff bcs bcs 1.32}
    ff_1.08 {ff bcs bcs 1.08}
}

# the timing resistor drawn three ways, each near 2.0 ns at ss_cold
set options {
    rppd "XR1 DRV RC VSS rppd w=1.0u l=25.8u"
    rhigh "XR1 DRV RC VSS rhigh w=0.5u l=1.7u"
    pair "XR1 DRV MID VSS rppd w=1.0u l=22.85u\nXR2 MID RC VSS rhigh w=2.0u l=0.7u"
}
set lengths {20.85 22.85 24.85}
set samples 30

foreach {corner setting} $corners {
    lassign $setting process res cap vdd
    foreach temp $temperatures {
        prepare corner_${corner}_$temp [flat_corner $pdk $process $res $cap $temp $vdd] $netlist
    }
}
foreach {option resistor} $options {
    set text [flat_netlist $netlist [subst -nobackslashes -nocommands $resistor]]
    foreach {corner setting} {ss {ss wcs wcs 1.08} tt {tt typ typ 1.20}} {
        lassign $setting process res cap vdd
        foreach temp $temperatures {
            prepare option_${option}_${corner}_$temp [flat_corner $pdk $process $res $cap $temp $vdd] $text
        }
    }
}
foreach length $lengths {
    set resistor "XR1 DRV MID VSS rppd w=1.0u l=${length}u\nXR2 MID RC VSS rhigh w=2.0u l=0.7u"
    prepare length_$length [flat_corner $pdk ss wcs wcs -40 1.08] [flat_netlist $netlist $resistor]
}
for {set seed 1} {$seed <= $samples} {incr seed} {
    prepare mismatch_$seed [flat_corner $pdk ss wcs wcs -40 1.08 $seed] $netlist
}
run_queue

# corner table
set rows {}
set missed {}
foreach {corner setting} $corners {
    foreach temp $temperatures {
        set run [figures corner_${corner}_$temp]
        set result($corner,$temp) $run
        if {[dict get $run t_reset_ns] > 0.2} { lappend missed "reset at $corner, $temp C" }
        foreach edge {out_rise_ns out_fall_ns} {
            if {[dict get $run $edge] > 0.15} { lappend missed "$edge at $corner, $temp C" }
        }
        lappend rows [list $corner $temp {*}[lmap name {t_rise_ns t_reset_ns out_rise_ns out_fall_ns t_drive_ns t_ramp_ns} {
            format %.4f [dict get $run $name]}]]
    }
}
set corner_csv [file join $records timer_flat_corners.csv]
write_csv $corner_csv {corner temp_c t_ns reset_ns out_rise_ns out_fall_ns drive_ns ramp_ns} $rows

# resistor options
set rows {}
foreach {option -} $options {
    set row [list $option]
    foreach corner {ss tt} {
        set delays {}
        foreach temp $temperatures {
            set delay [dict get [figures option_${option}_${corner}_$temp] t_rise_ns]
            lappend delays $delay
            lappend row [format %.4f $delay]
        }
        set spread($option,$corner) [spread_pct $delays]
        lappend row [format %.2f $spread($option,$corner)]
    }
    lappend rows $row
}
set option_csv [file join $records timer_flat_options.csv]
write_csv $option_csv {resistor ss_m40_ns ss_27_ns ss_85_ns ss_spread_pct tt_m40_ns tt_27_ns tt_85_ns tt_spread_pct} $rows

# trim and mismatch
set trim {}
foreach length $lengths { lappend trim [dict get [figures length_$length] t_rise_ns] }
set slope [expr {([lindex $trim end] - [lindex $trim 0]) / ([lindex $lengths end] - [lindex $lengths 0])}]
set delays {}
for {set seed 1} {$seed <= $samples} {incr seed} { lappend delays [dict get [figures mismatch_$seed] t_rise_ns] }
lassign [mean_sigma $delays] mean sigma

# summary
puts "\nfag9t_timer_flat: delay T and reset (ns), from $corner_csv"
puts [format "%-8s %6s %8s %8s %8s %8s" corner temp_c t_ns reset_ns rise_ns fall_ns]
foreach {corner -} $corners {
    foreach temp $temperatures {
        set run $result($corner,$temp)
        puts [format "%-8s %6s %8.3f %8.3f %8.3f %8.3f" $corner $temp [dict get $run t_rise_ns] \
            [dict get $run t_reset_ns] [dict get $run out_rise_ns] [dict get $run out_fall_ns]]
    }
    set spread_corner [spread_pct [lmap temp $temperatures {dict get $result($corner,$temp) t_rise_ns}]]
    puts [format "%-8s spread of T over temperature %.2f %%" $corner $spread_corner]
}
puts "\nresistor options, spread of T over -40 to 85 C (%), from $option_csv"
foreach {option -} $options {
    puts [format "%-6s ss %.2f tt %.2f" $option $spread($option,ss) $spread($option,tt)]
}
puts "\ntrim at ss_cold: T = [join [lmap length $lengths delay $trim {format "%.4f ns at %s um" $delay $length}] {, }]"
puts [format "slope %.1f ps per um of XR1" [expr {1000.0 * $slope}]]
puts [format "mismatch at ss_cold, %d samples: mean %.4f ns, sigma %.2f ps" $samples $mean [expr {1000.0 * $sigma}]]
if {[llength $missed]} {
    puts "missed: [join $missed {, }]"
    exit 1
}
