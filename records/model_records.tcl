#!/usr/bin/env tclsh
# standby current against temperature and read access against supply, from the model with the
# parameters that the model bench measures at tt, ss_cold and ff_hot

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root records records_lib.tcl]

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# --reuse takes the model bench's runs already in build/records instead of running them again
set reuse 0
foreach argument $argv {
    if {$argument eq "--reuse"} {
        set reuse 1
    } else {
        fail "unknown argument $argument (the only option is --reuse)"
    }
}

set corners {tt ss_cold ff_hot}
set records [file join build records]
set work [file join $records model_sweep]
file mkdir $records doc
file delete -force $work
file mkdir $work

# model bench at each corner, one after another
set missed {}
foreach corner $corners {
    set out [file join $records model_$corner]
    set log [file join $records model_$corner.log]
    if {!$reuse} {
        puts "signoff sim signoff/sram.toml model --corner $corner --out $out"
        set status 0
        if {[catch {exec signoff sim signoff/sram.toml model --corner $corner -j 1 --out $out >& $log}]} {
            if {[lindex $::errorCode 0] ne "CHILDSTATUS"} { fail "signoff sim did not run: $::errorCode" }
            set status [lindex $::errorCode 2]
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[catch {signoff_missed $text $status} rows]} { fail "model bench at $corner: $rows (see $log)" }
        foreach row $rows { lappend missed "$row at $corner" }
    }

    set run [file join $out spec model $corner]
    set params($corner) [file join $run params.txt]
    if {![file readable $params($corner)]} { fail "$params($corner) cannot be read" }
    set command_log [file join $run command.log]
    if {![file readable $command_log]} { fail "$command_log cannot be read" }
    set handle [open $command_log]
    set text [read $handle]
    close $handle
    foreach name {model_access_ns macro_access_ns access_error_pct} {
        if {[catch {printed_value $text $name} value]} { fail "$command_log: $value" }
        set bench($corner,$name) $value
    }
}

# model images
foreach {top bench_file} {leakage_tb model/leakage_tb.sv read_access_tb model/read_access_tb.sv} {
    set image($top) [file join $work $top.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image($top) \
            $bench_file model/fag9t_model.sv rtl/fag9t_standby.sv 2>@1} message]} {
        fail "$top does not compile: $message"
    }
}

proc model_run {top corner tag plusargs figure} {
    global image params work
    set log [file join $work ${top}_${corner}_$tag.log]
    set failed [catch {exec vvp -n $image($top) +params=$params($corner) {*}$plusargs >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} { fail "$top at $corner, $plusargs failed (see $log)" }
    if {[catch {printed_value $text $figure} value]} { fail "$log: $value" }
    return $value
}

# standby current, with 27 C added to the 5 C steps
set temperatures [lsort -real [concat [grid -40 85 5 0] 27]]
set rows {}
foreach temperature $temperatures {
    set row [list $temperature]
    foreach corner $corners {
        set value [model_run leakage_tb $corner $temperature [list +temp_c=$temperature] i_vdd_ua]
        lappend row [format %.6g $value]
        set leakage($corner,$temperature) $value
    }
    lappend rows $row
}
set leakage_csv [file join $records leakage_vs_temperature.csv]
write_csv $leakage_csv [concat temp_c [lmap corner $corners {string cat $corner _ua}]] $rows

# read access at the temperature of each corner
set supplies [grid 1.00 1.32 0.02]
set rows {}
foreach supply $supplies {
    set row [list $supply]
    foreach corner $corners {
        set value [model_run read_access_tb $corner $supply [list +vdd_v=$supply] model_access_ns]
        lappend row [format %.4f $value]
        set access($corner,$supply) $value
    }
    lappend rows $row
}
set access_csv [file join $records access_vs_supply.csv]
write_csv $access_csv [concat vdd_v [lmap corner $corners {string cat $corner _ns}]] $rows

# plots
set labels {tt "tt, 1.2 V" ss_cold "ss_cold, 1.08 V" ff_hot "ff_hot, 1.32 V"}
set lines {}
foreach corner $corners column {2 3 4} {
    lappend lines "'$leakage_csv' using 1:$column with linespoints pt 7 ps 0.6 title '[dict get $labels $corner]'"
}
set png doc/leakage_vs_temperature.png
set script "set terminal pngcairo noenhanced size 640,400 font ',10'
set output '$png'
set datafile separator ','
set key top left
set grid
set logscale y
set format y '%g'
set xrange \[-40:85\]
set xtics 20
set xlabel 'Temperature (C)'
set ylabel 'Array standby current (uA)'
plot [join $lines {, }]"
if {[catch {plot $script [file join $records leakage_vs_temperature.gp] $png} message]} { fail $message }

set labels {tt "tt, 27 C" ss_cold "ss_cold, -40 C" ff_hot "ff_hot, 85 C"}
set lines {}
foreach corner $corners column {2 3 4} {
    lappend lines "'$access_csv' using 1:$column with linespoints pt 7 ps 0.6 title '[dict get $labels $corner]'"
}
set png doc/access_vs_supply.png
set script "set terminal pngcairo noenhanced size 640,400 font ',10'
set output '$png'
set datafile separator ','
set key top right
set grid
set xrange \[1.0:1.32\]
set xtics 0.04
set format x '%.2f'
set yrange \[0:*\]
set xlabel 'Supply (V)'
set ylabel 'Read access, clock to DOUT (ns)'
plot [join $lines {, }]"
if {[catch {plot $script [file join $records access_vs_supply.gp] $png} message]} { fail $message }

# summary
puts "\nmodel bench (signoff sim signoff/sram.toml model), model against the extracted macro"
puts [format "%-8s %10s %10s %8s" corner model_ns macro_ns error_%]
foreach corner $corners {
    puts [format "%-8s %10s %10s %8s" $corner $bench($corner,model_access_ns) \
        $bench($corner,macro_access_ns) $bench($corner,access_error_pct)]
}
if {$reuse} {
    puts "the signoff runs were taken as they were in build/records, without reading their rows"
} elseif {[llength $missed]} {
    puts "rows missed in these runs: [join $missed {, }]"
}
puts "\nmodel standby current (uA) at the corner's supply"
puts [format "%-8s %12s %12s %12s" temp_c {*}$corners]
foreach temperature {-40 27 85} {
    puts [format "%-8s %12.4g %12.4g %12.4g" $temperature \
        {*}[lmap corner $corners {set leakage($corner,$temperature)}]]
}
puts "\nmodel read access (ns) at the corner's temperature"
puts [format "%-8s %12s %12s %12s" vdd_v {*}$corners]
foreach supply {1.00 1.08 1.20 1.32} {
    puts [format "%-8s %12.4f %12.4f %12.4f" $supply {*}[lmap corner $corners {set access($corner,$supply)}]]
}
puts "\nwrote $leakage_csv, $access_csv, doc/leakage_vs_temperature.png and doc/access_vs_supply.png"
