#!/usr/bin/env tclsh
# known-answer tests of the temperature-flat timer record: its reading code, and its deck run
# against a stand-in stage whose OUT, DRV and RC are sources with known edges

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root records timer_flat_lib.tcl]
source [file join $root tests check_lib.tcl]

# printed figures
set figures [flat_figures [case_text timer_flat_met.log]]
check "delay read" [near [dict get $figures t_rise_ns] 2.000562 1e-6]
check "reset read" [near [dict get $figures t_reset_ns] 0.1550571 1e-7]
check "OUT falling back fails" [fails {flat_figures [case_text timer_flat_falls_back.log]}]
check "a missing reset fails" [fails {flat_figures [case_text timer_flat_no_reset.log]}]
check "a garbled delay fails" [fails {flat_figures [case_text timer_flat_garbled.log]}]
check "an empty log fails" [fails {flat_figures ""}]

# spreads and sigma
check "spread of 2.0 and 2.1 is 5 %" [near [spread_pct {2.0 2.1 2.05}] 5.0 1e-9]
check "spread in the other order" [near [spread_pct {2.1 2.05 2.0}] 5.0 1e-9]
check "one value has no spread" [fails {spread_pct {2.0}}]
check "a zero delay has no spread" [fails {spread_pct {0 2.0}}]
lassign [mean_sigma {1 2 3 4}] mean sigma
check "mean 2.5, sigma 1.291" [expr {[near $mean 2.5 1e-12] && [near $sigma 1.2909944 1e-6]}]
check "one sample has no sigma" [fails {mean_sigma {1}}]

# netlist variants
set netlist ".subckt other A\nXR1 A B VSS rppd w=1u l=1u\n.ends other\n.subckt fag9t_timer_flat IN OUT VDD VSS\nXPD DRV INB VDD VDD p\nXR1 DRV MID VSS rppd w=1.0u l=22.85u\nXR2 MID RC VSS rhigh w=2.0u l=0.7u\nXC1 RC VSS c\n.ends fag9t_timer_flat\n"
set variant [flat_netlist $netlist "XR1 DRV RC VSS rhigh w=0.5u l=1.7u"]
check "the resistor is replaced" [expr {[regexp -all {rhigh w=0.5u l=1.7u} $variant] == 1
                                       && ![string match *22.85u* $variant] && ![string match *MID* $variant]}]
check "other cells are kept" [string match "*XR1 A B VSS rppd w=1u l=1u*" $variant]
check "the rest of the stage is kept" [expr {[string match *XPD* $variant] && [string match *XC1* $variant]}]
check "a netlist without the stage fails" [fails {flat_netlist ".subckt other A\n.ends other\n" "XR1 A B"}]

# corner headers
set corner [flat_corner /kit ss wcs wcs -40 1.08 7]
check "mismatch sections" [expr {[string match "*mos_ss_mismatch*" $corner] && [string match "*res_wcs_mismatch*" $corner]
                                 && [string match "*cap_wcs_mismatch*" $corner]}]
check "temperature, supply and seed" [expr {[string match "*.temp -40\n*" $corner] && [string match "*vdd=1.08*" $corner]
                                           && [string match "*.option seed=7\n*" $corner]}]
set corner [flat_corner /kit tt typ typ 27 1.2]
check "nominal sections without a seed" [expr {![string match "*mismatch*" $corner] && [string match "*mos_tt\n*" $corner]}]
check "a negative seed fails" [fails {flat_corner /kit tt typ typ 27 1.2 -1}]
check "an unknown corner fails" [fails {flat_corner /kit sf typ typ 27 1.2}]

# the deck against a stand-in stage at tt, 1.2 V, 27 C: DRV crosses 0.6 V at 1.3 ns and RC at
# 2.8 ns, OUT rises from 3.15 to 3.25 ns and 13.15 to 13.25 ns, and falls from 6.25 to 6.30 ns
# and 16.25 to 16.30 ns
if {![info exists env(PDK_ROOT)]} {
    check "PDK_ROOT is set" 0
} else {
    set work [file join $root build tests timer_flat]
    file delete -force $work
    file mkdir $work
    proc stand_in {out} {
        return ".subckt fag9t_timer_flat IN OUT VDD VSS
r_in IN VSS 1meg
v_drv DRV 0 pwl(0 0 1.25n 0 1.35n {vdd})
r_drv DRV 0 100k
v_rc RC 0 pwl(0 0 2.3n 0 3.3n {vdd})
r_rc RC 0 100k
v_out out_s 0 pwl($out)
r_out out_s OUT 10
.ends fag9t_timer_flat\n[timer_without_flat]"
    }
    # the project's timer stage loads OUT, so the netlist is kept without its own flat stage
    proc timer_without_flat {} {
        set handle [open [file join $::root spice fag9t_timer.sp]]
        set text [read $handle]
        close $handle
        if {![regsub {\.subckt fag9t_timer_flat .*\.ends fag9t_timer_flat\n} $text "" text]} {
            error "spice/fag9t_timer.sp holds no fag9t_timer_flat"
        }
        return $text
    }
    set clean "0 0 3.15n 0 3.25n {vdd} 6.25n {vdd} 6.30n 0 13.15n 0 13.25n {vdd} 16.25n {vdd} 16.30n 0"
    set dip "0 0 3.15n 0 3.25n {vdd} 4n {vdd} 4.05n 0 4.1n {vdd} 6.25n {vdd} 6.30n 0 13.15n 0 13.25n {vdd} 16.25n {vdd} 16.30n 0"
    set handle [open [file join $root records timer_flat.sp]]
    set deck [read $handle]
    close $handle
    foreach {name out} [list clean $clean dip $dip] {
        set folder [file join $work $name]
        file mkdir $folder
        foreach {file content} [list .spiceinit [flat_spiceinit $env(PDK_ROOT)] \
                                    corner.inc [flat_corner $env(PDK_ROOT) tt typ typ 27 1.2] \
                                    netlist.inc [stand_in $out] timer_flat.sp $deck] {
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $content
            close $handle
        }
        set failed [catch {exec sh -c "cd $folder && exec ngspice -b timer_flat.sp" >& [file join $folder run.log]}]
        set handle [open [file join $folder run.log]]
        set log($name) [read $handle]
        close $handle
        if {$failed} { set log($name) "" }
    }
    if {[catch {flat_figures $log(clean)} figures]} {
        check "stand-in deck runs" 0 $figures
    } else {
        check "ramp from DRV to RC is 1.5 ns" [near [dict get $figures t_ramp_ns] 1.5 1e-3]
        check "OUT rises in 80 ps" [near [dict get $figures out_rise_ns] 0.08 1e-3]
        check "OUT falls in 40 ps" [near [dict get $figures out_fall_ns] 0.04 1e-3]
        check "delay near 2.1 ns" [near [dict get $figures t_rise_ns] 2.1 0.05] [dict get $figures t_rise_ns]
        check "reset near 0.16 ns" [near [dict get $figures t_reset_ns] 0.16 0.05] [dict get $figures t_reset_ns]
        check "second delay equals the first" [near [dict get $figures t_rise_again_ns] [dict get $figures t_rise_ns] 1e-3]
    }
    check "a dip of OUT fails" [fails {flat_figures $log(dip)}]
}

if {$failures} {
    puts "timer_flat_test: $failures failed"
    exit 1
}
