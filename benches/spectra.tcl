# Noise spectra of the analog core held in each phase, and their weighted integrals. The caller sets root,
# cds_spacing and conversion, and sources deck.tcl.

# RUNS
# Phase B takes its output level from the sense step, so phase A runs first.
proc run_phase {phase_b sense_a {prefix {}} {lines {}}} {
    global env
    set name [expr {$phase_b ? "phase_b" : "phase_a"}]
    set folder [file join $env(SIGNOFF_DIR) $prefix$name]
    write_phase $folder $phase_b $sense_a $lines
    run_deck $folder "in $name"
    return [read_phase $folder]
}

# With SPECTRA 0 the deck gives the levels and the leakage alone, and no spectrum.
proc write_phase {folder phase_b sense_a lines {spectra 1}} {
    global env
    write_deck $folder "cistemp noise, phase [expr {$phase_b ? "B" : "A"}]" \
        [concat $lines [list ".param vdd=$env(SIGNOFF_VDD) phase_b=$phase_b mode=0 sense_a=$sense_a spectra=$spectra"]] \
        {spice/cistemp_core.spice benches/noise.inc benches/noise.ctl}
}

# The levels and, with SPECTRA 1, the spectrum of a phase's run in FOLDER.
proc read_phase {folder {spectra 1}} {
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    set levels [dict create]
    foreach level {out_v vg_v sense_v leakage_pa} {
        if {![regexp -line "^$level\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            fail "[file tail $folder]: no operating point for $level"
        }
        dict set levels $level $value
    }
    if {$spectra} { dict set levels spectrum [read_spectrum [file join $folder spectrum_adc.txt]] }
    return $levels
}

# A spectrum is a list of {frequency density}, density in V/sqrt(Hz).
proc read_spectrum {path} {
    if {![file exists $path]} { fail "no spectrum $path" }
    set file [open $path]
    set points {}
    foreach line [split [read $file] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} continue
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            fail "$path: cannot read '$line'"
        }
        lappend points $fields
    }
    close $file
    if {[llength $points] < 100} { fail "$path: only [llength $points] points" }
    return $points
}

# WEIGHTED INTEGRAL
# Each log interval is cut into 256 linear steps, with the density interpolated in log-log.
proc integrate {spectrum weight} {
    set total 0.0
    foreach left [lrange $spectrum 0 end-1] right [lrange $spectrum 1 end] {
        lassign $left f0 d0
        lassign $right f1 d1
        if {$d0 <= 0 || $d1 <= 0} continue
        set slope [expr {log($d1 * $d1 / ($d0 * $d0)) / log($f1 / $f0)}]
        set steps 256
        set width [expr {($f1 - $f0) / $steps}]
        for {set i 0} {$i < $steps} {incr i} {
            set f [expr {$f0 + ($i + 0.5) * $width}]
            set power [expr {$d0 * $d0 * pow($f / $f0, $slope)}]
            set total [expr {$total + $power * [$weight $f] * $width}]
        }
    }
    return $total
}

proc cds {f} {
    global cds_spacing
    set s [expr {sin(3.141592653589793 * $f * $cds_spacing)}]
    return [expr {2.0 * $s * $s}]
}

proc rotation {f} {
    global conversion
    set x [expr {3.141592653589793 * $f * $conversion}]
    set below [expr {8.0 * sin($x)}]
    set transfer [expr {abs($below) < 1e-12 ? 1.0 : sin(8.0 * $x) / $below}]
    return [expr {[cds $f] * $transfer * $transfer}]
}

