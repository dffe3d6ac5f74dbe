# Readings, rotation averages and the two-point trim of cistemp conversion records.

package require Tcl 8.6
package provide cistemp::post 1.0

namespace eval cistemp::post {
    # CONSTANTS
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
    variable units 8
    variable offset_units 7
    variable gains {0 12 1 48}
}

# RECORDS
# A record holds one conversion a line: mode, temperature (C), pointer, Vout(A), Vout(B).
# Blank lines and lines starting with '#' are skipped. Anything else that does not parse is an error.
proc cistemp::post::read_record {path} {
    if {![file readable $path]} { error "record $path: cannot be read" }
    set file [open $path]
    set text [read $file]
    close $file
    set conversions {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "record $path, line $number: expected 5 fields (mode temperature pointer vout_a vout_b), found [llength $fields]"
        }
        lassign $fields mode temperature pointer vout_a vout_b
        if {$mode ni {0 1}} { error "record $path, line $number: mode '$mode' is neither 0 nor 1" }
        if {![string is integer -strict $pointer] || $pointer < 0 || $pointer > 7} {
            error "record $path, line $number: pointer '$pointer' is not 0 to 7"
        }
        foreach {name value} [list temperature $temperature vout_a $vout_a vout_b $vout_b] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "record $path, line $number: $name '$value' is not a number"
            }
        }
        lappend conversions [dict create mode $mode temperature $temperature pointer $pointer vout_a $vout_a vout_b $vout_b]
    }
    if {[llength $conversions] == 0} { error "record $path: no conversions" }
    return $conversions
}

# READINGS
proc cistemp::post::reading {conversion} {
    return [expr {[dict get $conversion vout_b] - [dict get $conversion vout_a]}]
}

# Reading per kelvin of the range: G (k/q) ln 8.
proc cistemp::post::slope {mode} {
    variable boltzmann
    variable charge
    variable units
    variable gains
    return [expr {[dict get $gains $mode] * $boltzmann / $charge * log($units)}]
}

# Ideal reading for a temperature, less the zoom offset.
proc cistemp::post::ideal_reading {mode temperature {vref 0.35}} {
    variable kelvin
    variable offset_units
    return [expr {[slope $mode] * ($temperature + $kelvin) - $mode * $offset_units * $vref}]
}

# Temperature before trim, from a reading.
proc cistemp::post::temperature {mode reading {vref 0.35}} {
    variable kelvin
    variable offset_units
    set celsius [expr {($reading + $mode * $offset_units * $vref) / [slope $mode] - $kelvin}]
    # A reading below absolute zero or far above the range means Vout(B) and Vout(A) were taken in the wrong order.
    if {$celsius < -100 || $celsius > 200} {
        error [format "reading %.6g V in mode %d gives %.1f C: the CDS samples are out of order or the record is not a PTAT record" $reading $mode $celsius]
    }
    return $celsius
}

# ROTATION AVERAGE
# Each temperature of the record must hold one whole DEM rotation: exactly one conversion at each pointer, in one mode.
proc cistemp::post::rotations {conversions} {
    variable units
    set groups [dict create]
    foreach conversion $conversions {
        dict lappend groups [dict get $conversion temperature] $conversion
    }
    set averages {}
    dict for {temperature group} $groups {
        set pointers [lsort -integer [lmap conversion $group {dict get $conversion pointer}]]
        set modes [lsort -unique [lmap conversion $group {dict get $conversion mode}]]
        if {[llength $modes] != 1} { error "temperature $temperature: conversions in both modes" }
        if {$pointers ne {0 1 2 3 4 5 6 7}} {
            error "temperature $temperature: pointers {$pointers} are not one whole rotation of $units"
        }
        set sum 0.0
        foreach conversion $group { set sum [expr {$sum + [reading $conversion]}] }
        lappend averages [dict create temperature $temperature mode [lindex $modes 0] reading [expr {$sum / $units}]]
    }
    return $averages
}

# TWO-POINT TRIM
# Line through the readings at the two trim temperatures. Returns the largest error over the record, in C, with its sign.
proc cistemp::post::trim_error {averages low high {vref 0.35}} {
    set measured {}
    foreach average $averages {
        lappend measured [list [dict get $average temperature] \
            [temperature [dict get $average mode] [dict get $average reading] $vref]]
    }
    set ends {}
    foreach point [list $low $high] {
        set found [lsearch -all -inline -exact -index 0 -real $measured $point]
        if {[llength $found] != 1} { error "trim point $point C is not in the record exactly once" }
        lappend ends [lindex $found 0 1]
    }
    lassign $ends low_measured high_measured
    if {$high_measured == $low_measured} { error "trim points give the same reading" }
    set slope [expr {($high - $low) / ($high_measured - $low_measured)}]
    set worst 0.0
    foreach point $measured {
        lassign $point true raw
        set error [expr {$low + $slope * ($raw - $low_measured) - $true}]
        if {abs($error) > abs($worst)} { set worst $error }
    }
    return $worst
}

# Untrimmed gain error of the rotation average against the ideal reading, in percent.
proc cistemp::post::error_pct {average {vref 0.35}} {
    set ideal [ideal_reading [dict get $average mode] [dict get $average temperature] $vref]
    if {$ideal <= 0} { error "no ideal reading at [dict get $average temperature] C" }
    return [expr {100.0 * ([dict get $average reading] / $ideal - 1.0)}]
}
