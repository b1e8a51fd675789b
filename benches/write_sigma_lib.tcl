# netlist handling of the write_sigma bench, kept apart so that tests/write_sigma_test.tcl can reach it

source [file join [file dirname [info script]] model_lib.tcl]

# threshold sigma of the kit's lv NMOS in V, from its mismatch coefficient of 3.9 mV um
proc threshold_sigma {width_um length_um} {
    if {$width_um <= 0 || $length_um <= 0} { error "device size must be positive" }
    return [expr {0.0039 / sqrt($width_um * $length_um)}]
}

# a size such as 0.8u or 1.5e-06 in um
proc size_um {value} {
    set value [string tolower $value]
    if {[regexp {^([-+0-9.e]+)u$} $value - number]} { return [expr {double($number)}] }
    if {[string is double -strict $value]} { return [expr {$value * 1e6}] }
    error "size $value cannot be read"
}

# N1, N2 and N3 of one cell of a flat extracted array, found by their connections: each role as
# a list of {instance width_um length_um}, parallel fingers together
proc cell_devices {netlist subckt cell} {
    if {![regexp {^xr(\d+)c(\d+)$} $cell - row column]} { error "$cell is not a cell name" }
    set q [string tolower ${cell}_q]
    set qb [string tolower ${cell}_qb]
    set wanted [dict create \
        n1 [list $qb [lsort [list $q vss]]] \
        n2 [list $q [lsort [list $qb vss]]] \
        n3 [list wl$row [lsort [list $q bl$column]]]]
    set inside 0
    set found 0
    set devices [dict create n1 {} n2 {} n3 {}]
    regsub -all {\n\+} $netlist " " netlist
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        if {[lindex $words 5] ne "sg13_lv_nmos"} continue
        lassign $words name drain gate source
        set ends [lsort [list $drain $source]]
        set width ""
        set length ""
        foreach word [lrange $words 6 end] {
            if {[regexp {^w=(.*)$} $word - value]} { set width [size_um $value] }
            if {[regexp {^l=(.*)$} $word - value]} { set length [size_um $value] }
        }
        dict for {role connection} $wanted {
            if {$gate eq [lindex $connection 0] && $ends eq [lindex $connection 1]} {
                if {$width eq "" || $length eq ""} { error "$name has no w or l" }
                dict lappend devices $role [list $name $width $length]
            }
        }
    }
    if {!$found} { error "the netlist has no subcircuit $subckt" }
    dict for {role list} $devices {
        if {![llength $list]} { error "no [string toupper $role] of $cell in $subckt" }
        set length [lindex $list 0 2]
        foreach device $list {
            if {abs([lindex $device 2] - $length) > 1e-9} { error "the fingers of [string toupper $role] of $cell differ in length" }
        }
    }
    return $devices
}

# threshold shift in V of each device for a split {N1 N2 N3} in sigma of its role: N1 stronger,
# N2 and N3 weaker
proc device_shifts {devices split} {
    set total 0.0
    foreach part $split { set total [expr {$total + $part * $part}] }
    if {[llength $split] != 3 || abs(sqrt($total) - 4.0) > 0.01} {
        error "a split must hold three shifts whose squares add up to 16 sigma squared"
    }
    set shifts {}
    foreach role {n1 n2 n3} part $split sign {-1 1 1} {
        if {$part < 0} { error "a split gives each shift as a magnitude" }
        set width 0.0
        foreach device [dict get $devices $role] { set width [expr {$width + [lindex $device 1]}] }
        set length [lindex [dict get $devices $role] 0 2]
        set shift [expr {$sign * $part * [threshold_sigma $width $length]}]
        foreach device [dict get $devices $role] { dict set shifts [lindex $device 0] $shift }
    }
    return $shifts
}

proc device_path {name} { return "@n.xtop.xmacro.xarray.$name.nsg13_lv_nmos\[delvto\]" }

# the deck with the corner's header, the netlist, the project's top, and the shifts set before
# the run and printed back
proc shifted_deck {deck header netlist root devices split} {
    set shifts [device_shifts $devices $split]
    set lines [split $deck \n]
    set text "[lindex $lines 0]\n$header\n"
    set included 0
    set controlled 0
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include ../spice/fag9t_top.sp"} {
            append text ".include $netlist\n.include [file join $root spice fag9t_top.sp]\n"
            set included 1
            continue
        }
        append text $line\n
        if {$line eq ".control"} {
            dict for {name shift} $shifts {
                append text "alter [device_path $name]=[format %.6f $shift]\nprint [device_path $name]\n"
            }
            set controlled 1
        }
    }
    if {!$included} { error "the deck does not include the top" }
    if {!$controlled} { error "the deck has no control section" }
    return $text
}

# every shift printed back by ngspice as set
proc applied_shifts {log devices split} {
    dict for {name shift} [device_shifts $devices $split] {
        set pattern "^\\s*[string map {. \\. \[ \\\[ \] \\\]} [device_path $name]]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp -nocase -line $pattern $log - value]} { error "the shift of $name is not printed" }
        if {![string is double -strict $value] || abs($value - $shift) > 1e-6} {
            error "$name has a shift of $value, not $shift"
        }
    }
    return 1
}
