# Deck writing and one ngspice run a folder, for the command benches. The caller sets root.

proc fail {message} {
    global argv0
    puts stderr "[file rootname [file tail $argv0]]: $message"
    exit 1
}

proc require_environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
}

# Project files are written into a deck with their own includes, and $ROOT becomes the project's root,
# as signoff does for a plain deck. The sequencer's library is named through $ROOT.
proc inline {path} {
    global root
    set file [open $path]
    set text [string map [list {$ROOT} $root] [read $file]]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [inline [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A deck in FOLDER: title, the corner's models and cells, LINES, then the project files PARTS.
proc write_deck {folder title lines parts} {
    global env root
    file mkdir $folder
    set deck [open [file join $folder deck.sp] w]
    puts $deck $title
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    foreach line $lines { puts $deck $line }
    foreach part $parts { puts $deck [inline [file join $root $part]] }
    puts $deck ".end"
    close $deck
}

# Runs FOLDER/deck.sp. Any error, failed measure, interruption or lost time step fails the bench.
proc run_deck {folder what} {
    run_decks [list $folder $what]
}

# Runs the decks of JOBS, pairs of folder and description, side by side, one ngspice on one thread each.
# Every run is waited for before the first failure is reported.
# signoff already runs a job on every core, so a bench takes at most a quarter of the cores for its own
# runs, and one at a time on 2 cores. With every point at once, the function job of a CI run on 8 cores
# took 502 s against its 10-minute time-out.
proc run_decks {jobs} {
    global deck_queue deck_running deck_failures
    set deck_queue $jobs
    set deck_running 0
    set deck_failures {}
    set limit [expr {max(1, [exec getconf _NPROCESSORS_ONLN] / 4)}]
    while {[llength $deck_queue] || $deck_running} {
        while {[llength $deck_queue] && $deck_running < $limit} {
            set deck_queue [lassign $deck_queue folder what]
            set command [list sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"]
            set run [open |$command r]
            fileevent $run readable [list deck_finished $run $folder $what]
            incr deck_running
        }
        vwait deck_running
    }
    if {[llength $deck_failures]} { fail [join $deck_failures "\n"] }
}

proc deck_finished {run folder what} {
    global deck_running deck_failures
    if {![eof $run]} {
        read $run
        return
    }
    fileevent $run readable {}
    if {[catch {close $run} message]} {
        lappend deck_failures "ngspice failed $what (see $folder/run.log): $message"
    } else {
        set file [open [file join $folder run.log]]
        set log [read $file]
        close $file
        foreach pattern {{(?m)^Error\M.*$} {(?m)^.*measure.*failed.*$} {(?m)^.*simulation interrupted.*$} {(?m)^.*Timestep too small.*$}} {
            if {[regexp $pattern $log line]} {
                lappend deck_failures "ngspice $what: $line (see $folder/run.log)"
                break
            }
        }
    }
    incr deck_running -1
}

# Every figure in NAMES that a run printed as 'name = number', as a dict. A missing one fails the bench.
proc read_figures {path names} {
    set file [open $path]
    set log [read $file]
    close $file
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            fail "$path: no value for $name"
        }
        dict set values $name $value
    }
    return $values
}
