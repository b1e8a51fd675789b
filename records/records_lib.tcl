# reading code of the records, kept apart so that tests/records_test.tcl can reach it

proc finite_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# the value printed as "name = value" on a line of its own, exactly once and as a finite number
proc printed_value {text name} {
    if {![regexp {^\w+$} $name]} { error "$name is not a figure name" }
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] == 0} { error "$name is not printed" }
    if {[llength $found] > 2} { error "$name is printed more than once" }
    set value [lindex $found 1]
    if {![finite_number $value]} { error "$name is not a number: $value" }
    return $value
}

# rows printed by signoff sim, with their status. A row without a value is an error.
proc signoff_rows {text} {
    set rows {}
    foreach {- name status} [regexp -all -inline -line {^row ([\w.+-]+), ([^:]+):} $text] {
        dict set rows $name $status
    }
    if {[dict size $rows] == 0} { error "signoff printed no row" }
    dict for {name status} $rows {
        if {![regexp {^(met|missed|measured)( on the schematic)?$} $status]} {
            error "row $name is $status"
        }
    }
    return $rows
}

# rows that a signoff sim missed, where the exit status says that nothing else failed
proc signoff_missed {text status} {
    set rows [signoff_rows $text]
    set missed [dict keys [dict filter $rows script {name row_status} {string match missed* $row_status}]]
    if {$status == 0 && [llength $missed]} { error "signoff passed with missed rows: $missed" }
    if {$status == 1 && ![llength $missed]} { error "signoff failed, but no row was missed" }
    if {$status ni {0 1}} { error "signoff exited with $status" }
    return $missed
}

# values from first to last in steps, counted in whole steps so that the last point is hit exactly
proc grid {first last step {digits 2}} {
    if {$step <= 0 || $last < $first} { error "no grid from $first to $last in steps of $step" }
    set count [expr {round(($last - $first) / $step)}]
    if {abs($first + $count * $step - $last) > 1e-9 * max(1.0, abs($last))} {
        error "$last is not a whole number of steps of $step from $first"
    }
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [format %.${digits}f [expr {$first + $k * $step}]]
    }
    return $points
}

# the wanted columns and time from a wrdata file of ngspice, written with wr_singlescale and
# wr_vecnames, which puts a line of names above one line of numbers for each time point
proc read_columns {path wanted} {
    if {![file readable $path]} { error "$path cannot be read" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} { error "$path does not begin with a time column" }
    set columns {}
    foreach name [concat time $wanted] {
        set index [lsearch -exact $names [string tolower $name]]
        if {$index < 0} { error "$path has no column $name" }
        dict set columns $name $index
    }
    set data [dict map {name index} $columns { list }]
    set count 0
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != [llength $names]} {
            error "$path line [expr {$count + 1}] has [llength $line] values for [llength $names] names"
        }
        foreach value $line {
            if {![finite_number $value]} { error "$path line [expr {$count + 1}] holds $value" }
        }
        set time [lindex $line 0]
        if {$time < $previous} { error "$path goes back in time at line [expr {$count + 1}]" }
        set previous $time
        dict for {name index} $columns { dict lappend data $name [lindex $line $index] }
    }
    if {$count < 2} { error "$path holds fewer than two time points" }
    return $data
}

# value at time t, linear between the points around it
proc value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "$t lies outside the waveform" }
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 < $t} continue
        set t0 [lindex $times $k-1]
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$t1 == $t0} { return $v1 }
        return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return [lindex $values 0]
}

# first time after start at which the waveform crosses level, rising or falling
proc crossing {times values level edge {start -inf}} {
    if {$edge ni {rise fall}} { error "the edge is rise or fall, not $edge" }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 <= $start} continue
        set v0 [expr {$sign * ([lindex $values $k-1] - $level)}]
        set v1 [expr {$sign * ([lindex $values $k] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $k-1]
            return [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
    }
    error "no $edge through $level after $start"
}

# time at which SAE rises through level after start, and the magnitude of BL - BLB then
proc split_at_sense {times bl blb sae level start} {
    set sense [crossing $times $sae $level rise $start]
    set split [expr {abs([value_at $times $bl $sense] - [value_at $times $blb $sense])}]
    return [list $sense $split]
}

proc write_csv {path header rows} {
    set handle [open $path w]
    puts $handle [join $header ,]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $handle
            error "a row of $path has [llength $row] values for [llength $header] columns"
        }
        puts $handle [join $row ,]
    }
    close $handle
}

# gnuplot on a script kept beside the data
proc plot {script path png} {
    file delete $png
    set handle [open $path w]
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} { error "gnuplot on $path: $message" }
    if {![file exists $png] || [file size $png] < 1000} { error "gnuplot wrote no $png" }
    set handle [open $png rb]
    set magic [read $handle 8]
    close $handle
    if {$magic ne "\x89PNG\r\n\x1a\n"} { error "$png is not a PNG" }
}
