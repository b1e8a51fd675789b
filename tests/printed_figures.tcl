# an empty folder for the decks of a test, with ngspice on one thread
proc empty_work {work} {
    file delete -force $work
    file mkdir $work
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    return $work
}

# runs work/name.sp in ngspice and returns the figures that it printed as "name = value", or
# "void" when ngspice failed, a measure failed or an error was reported. A measure named in
# may_fail may find nothing, as signoff's may_fail allows.
proc run_deck {work name {may_fail {}}} {
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    foreach measure $may_fail {
        regsub -all -line "^Error: measure +$measure +.*$" $log "" log
        regsub -all -line "^ *meas tran $measure .*failed!$" $log "" log
    }
    if {$failed || [regexp -nocase {failed!|error} $log]} { return void }
    set figures {}
    foreach {- figure value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $log] {
        dict set figures $figure $value
    }
    return $figures
}
