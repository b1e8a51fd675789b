# ngspice for the project's command benches (model and write_sigma), in the run folder that
# signoff gives each of them

# signoff writes its ngspice start-up file (the kit's compiled models and the [spice] init of the
# configuration) and names its folder in SPICE_USERINIT_DIR for every command, so the benches
# run with the settings of signoff's own decks and keep no copy of them
proc spice_run_folder {work root} {
    global env
    if {![info exists env(SPICE_USERINIT_DIR)] || $env(SPICE_USERINIT_DIR) eq ""} {
        error "SPICE_USERINIT_DIR is not set, so ngspice would run without signoff's settings"
    }
    set init [file join $env(SPICE_USERINIT_DIR) .spiceinit]
    if {![file readable $init]} { error "$init cannot be read" }
    # d_cosim reads the controller from $root, unexpanded and in lower case
    set link [file join $work {$root}]
    file delete $link
    file link -symbolic $link $root
}

# writes work/name.sp, runs it in ngspice from work and returns its log; an error when ngspice
# stops, or when the log reports an error or a failed measure
proc spice_run {work name deck} {
    set handle [open [file join $work $name.sp] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    if {$failed} { error "ngspice stopped on $name.sp (see $name.log)" }
    if {[regexp -nocase -line {^.*(error|failed!).*$} $log line]} { error "$name.sp: $line" }
    return $log
}
