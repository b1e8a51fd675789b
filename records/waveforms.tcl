#!/usr/bin/env tclsh
# waveforms of the first read and of a row write at ss_cold, from the decks that signoff ran

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root records records_lib.tcl]

proc fail {message} {
    puts stderr "waveforms: $message"
    exit 1
}

# --reuse takes the signoff runs already in build/records instead of running them again
set reuse 0
foreach argument $argv {
    if {$argument eq "--reuse"} {
        set reuse 1
    } else {
        fail "unknown argument $argument (the only option is --reuse)"
    }
}

set records [file join build records]
file mkdir $records doc

proc read_text {path} {
    if {![file readable $path]} { fail "$path cannot be read" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a bench through signoff sim, returning its one run folder
set missed {}
proc signoff_run {bench out arguments} {
    global reuse missed
    set log $out.log
    if {!$reuse} {
        puts "signoff sim signoff/sram.toml $bench $arguments --out $out"
        set status 0
        if {[catch {exec signoff sim signoff/sram.toml $bench {*}$arguments -j 1 --out $out >& $log}]} {
            if {[lindex $::errorCode 0] ne "CHILDSTATUS"} { fail "signoff sim did not run: $::errorCode" }
            set status [lindex $::errorCode 2]
        }
        if {[catch {signoff_missed [read_text $log] $status} rows]} { fail "$bench: $rows (see $log)" }
        foreach row $rows { lappend missed "$row ($bench)" }
    }
    set runs [glob -nocomplain -type d -directory [file join $out spec $bench] *]
    if {[llength $runs] != 1} { fail "$out holds [llength $runs] runs of $bench, not one" }
    return [lindex $runs 0]
}

# the deck as signoff ran it, in a folder of its own, with wrdata after the run and the vectors
# added to .save where the deck leaves them out
proc rerun {run out vectors figures} {
    set deck [read_text [file join $run run.sp]]
    set saved [string tolower [join [regexp -all -inline -line {^\.save\s.*$} $deck]]]
    set missing [lmap vector $vectors {
        if {[string tolower $vector] in $saved} continue
        set vector
    }]
    set lines {}
    set placed 0
    foreach line [split $deck \n] {
        if {[string tolower [string trim $line]] eq ".end" && [llength $missing]} {
            lappend lines ".save [join $missing]"
        }
        lappend lines $line
        if {!$placed && [string trim $line] eq "run"} {
            lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $vectors]"
            set placed 1
        }
    }
    if {!$placed} { fail "[file join $run run.sp] has no run line" }

    file delete -force $out
    file mkdir $out
    set handle [open [file join $out run.sp] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file copy [file join [file dirname [file dirname [file dirname $run]]] spice .spiceinit] $out
    if {![regexp -line {^set num_threads=1$} [read_text [file join $out .spiceinit]]]} {
        fail "signoff's .spiceinit does not set one thread"
    }
    file link -symbolic [file join $out cells.spice] [file normalize [file join $run cells.spice]]
    set cosim [file join $run cosim4242]
    if {[file type $cosim] eq "link"} {
        file link -symbolic [file join $out cosim4242] [file readlink $cosim]
    } else {
        fail "$cosim is not the link to the controller that signoff makes"
    }

    set here [pwd]
    cd $out
    set failed [catch {exec ngspice -b run.sp > run.log 2> run.err}]
    cd $here
    set text [read_text [file join $out run.log]][read_text [file join $out run.err]]
    if {$failed} { fail "ngspice stopped on [file join $out run.sp]" }
    if {[regexp -nocase -line {^.*(\merror\M|fatal|aborted|timestep too small).*$} $text line]} {
        fail "[file join $out run.sp]: $line"
    }

    # the rerun must print what signoff's run printed
    set original [read_text [file join $run run.log]]
    foreach figure $figures {
        if {[catch {printed_value $original $figure} before]} { fail "[file join $run run.log]: $before" }
        if {[catch {printed_value $text $figure} after]} { fail "[file join $out run.log]: $after" }
        if {$before != $after} { fail "$figure is $after in the rerun against $before in signoff's run" }
        dict set found $figure $after
    }
    return $found
}

proc ns {seconds} { return [expr {$seconds * 1e9}] }

# read at ss, 1.08 V, 85 C
set run [signoff_run read [file join $records read_ss_cold_85] {--corner ss_cold --at temp=85}]
set out [file join $records waves_read]
set bl v(xtop.xmacro.bl0)
set blb v(xtop.xmacro.blb0)
set sae v(xtop.xmacro.sae)
set read [rerun $run $out [list v(vdd) v(clk) $sae $bl $blb] {access_ns split_mv wrong_bits}]
if {[dict get $read wrong_bits] != 0} { fail "the read bench read [dict get $read wrong_bits] wrong bits" }
if {[catch {read_columns [file join $out waves.txt] [list v(vdd) v(clk) $sae $bl $blb]} waves]} { fail $waves }
set times [dict get $waves time]

# the first read is clocked by the second edge, as in the deck's own measures
if {[catch {
    set half [expr {0.5 * [value_at $times [dict get $waves v(vdd)] 1e-9]}]
    set clock [crossing $times [dict get $waves v(clk)] $half rise 14e-9]
    lassign [split_at_sense $times [dict get $waves $bl] [dict get $waves $blb] [dict get $waves $sae] \
        $half 14.5e-9] sense split
    set bl_at [value_at $times [dict get $waves $bl] $sense]
    set blb_at [value_at $times [dict get $waves $blb] $sense]
} message]} {
    fail "read waveforms: $message"
}
set supply [expr {2.0 * $half}]
set split_mv [expr {1000.0 * $split}]
if {$split_mv < [dict get $read split_mv] - 1.0} {
    fail "column 0 splits by $split_mv mV, less than the deck's smallest split [dict get $read split_mv] mV"
}

set data [file join $out bitline.dat]
set handle [open $data w]
foreach t $times v0 [dict get $waves $bl] v1 [dict get $waves $blb] v2 [dict get $waves $sae] {
    if {$t < 13e-9 || $t > 21e-9} continue
    puts $handle [format "%.5f %.5f %.5f %.5f" [ns $t] $v0 $v1 $v2]
}
close $handle
set t_sense [format %.4f [ns $sense]]
set upper [expr {max($bl_at, $blb_at)}]
set lower [expr {min($bl_at, $blb_at)}]
set png doc/bitline_split.png
set script "set terminal pngcairo noenhanced size 640,400 font ',10'
set output '$png'
set key right center
set grid
set xrange \[13:21\]
set yrange \[-0.05:[format %.2f [expr {$supply + 0.1}]]\]
set xlabel 'Time (ns), clock edge at [format %.2f [ns $clock]] ns'
set ylabel 'Voltage (V)'
set arrow 1 from $t_sense,$lower to $t_sense,$upper heads size 0.08,90 lw 2 lc rgb 'black' front
set label 1 '[format "split %.0f mV at SAE" $split_mv]' at [expr {$t_sense + 0.15}],[expr {0.5 * ($upper + $lower)}] front
plot '$data' using 1:2 with lines lw 2 title 'BL0', \\
     '$data' using 1:3 with lines lw 2 title 'BLB0', \\
     '$data' using 1:4 with lines lw 1 dt 2 title 'SAE'"
if {[catch {plot $script [file join $out bitline_split.gp] $png} message]} { fail $message }

# write at ss, 1.08 V, -40 C
# the corner's own supply and temperature are given so that every row of the write bench shares
# the one nominal run
set run [signoff_run write [file join $records write_ss_cold] {--corner ss_cold --samples 0 --at vdd=1.08 --at temp=-40}]
set out [file join $records waves_write]
set wl v(xtop.xmacro.wl6)
set vs v(xtop.xmacro.vs6)
set cells {}
foreach column {0 1} {
    lappend cells v(xtop.xmacro.xarray.xr6c${column}_q) v(xtop.xmacro.xarray.xr6c${column}_qb)
}
set write [rerun $run $out [concat v(vdd) v(clk) $wl $vs $cells] {write_ns wrong_cells}]
if {[dict get $write wrong_cells] != 0} { fail "the write bench left [dict get $write wrong_cells] cells wrong" }
if {[catch {read_columns [file join $out waves.txt] [concat v(vdd) v(clk) $wl $vs $cells]} waves]} { fail $waves }
set times [dict get $waves time]
if {[catch {
    set half [expr {0.5 * [value_at $times [dict get $waves v(vdd)] 1e-9]}]
    set clock [crossing $times [dict get $waves v(clk)] $half rise 14e-9]
} message]} {
    fail "write waveforms: $message"
}
set supply [expr {2.0 * $half}]

# 0xaaaa is written over 0x5555, so column 0 goes to 0 and column 1 to 1
lassign $cells q0 qb0 q1 qb1
set end [lindex $times end]
foreach {q qb value} [list $q0 $qb0 0 $q1 $qb1 1] {
    set before [value_at $times [dict get $waves $q] 14e-9]
    set after [value_at $times [dict get $waves $q] $end]
    set after_b [value_at $times [dict get $waves $qb] $end]
    if {($after > $after_b) != $value || ($before > $half) == $value} {
        fail "$q does not go from [expr {1 - $value}] to $value in the write"
    }
}

set data [file join $out write.dat]
set handle [open $data w]
foreach t $times a [dict get $waves $wl] b [dict get $waves $vs] c [dict get $waves $q0] \
        d [dict get $waves $qb0] e [dict get $waves $q1] f [dict get $waves $qb1] {
    if {$t < 14e-9} continue
    puts $handle [format "%.5f %.5f %.5f %.5f %.5f %.5f %.5f" [ns $t] $a $b $c $d $e $f]
}
close $handle
set png doc/write_waveforms.png
set top [format %.2f [expr {max(1.6, [tcl::mathfunc::max {*}[dict get $waves $wl]] + 0.1)}]]
set script "set terminal pngcairo noenhanced size 640,480 font ',10'
set output '$png'
set multiplot layout 2,1
set grid
set xrange \[14:[format %.1f [ns $end]]\]
set key outside right
set lmargin 9
set rmargin 18
set ylabel 'Voltage (V)'
set yrange \[-0.15:$top\]
set format x ''
plot '$data' using 1:2 with lines lw 2 title 'WL6', \\
     '$data' using 1:3 with lines lw 2 title 'V_S6'
set format x '%g'
set xlabel 'Time (ns), clock edge at [format %.2f [ns $clock]] ns'
set yrange \[-0.1:[format %.2f [expr {$supply + 0.1}]]\]
plot '$data' using 1:4 with lines lw 2 lc 1 title 'Q, c0 to 0', \\
     '$data' using 1:5 with lines lw 1 dt 2 lc 1 title 'QB, c0 to 0', \\
     '$data' using 1:6 with lines lw 2 lc 2 title 'Q, c1 to 1', \\
     '$data' using 1:7 with lines lw 1 dt 2 lc 2 title 'QB, c1 to 1'
unset multiplot"
if {[catch {plot $script [file join $out write_waveforms.gp] $png} message]} { fail $message }

# summary
puts [format "\nread at ss_cold, 85 C: access %.4f ns, smallest split %.1f mV, column 0 %.1f mV at SAE (%.3f ns)" \
    [dict get $read access_ns] [dict get $read split_mv] $split_mv [ns $sense]]
puts [format "write at ss_cold, -40 C: write %.4f ns from WL rising, %d wrong cells" \
    [dict get $write write_ns] [expr {int([dict get $write wrong_cells])}]]
if {$reuse} {
    puts "the signoff runs were taken as they were in build/records, without reading their rows"
} elseif {[llength $missed]} {
    puts "rows missed in these runs: [join $missed {, }]"
}
puts "wrote doc/bitline_split.png and doc/write_waveforms.png"
