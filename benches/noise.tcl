#!/usr/bin/env tclsh
# Noise of one wide-range conversion and of a rotation average, estimated from .noise of the analog core
# held in each phase. Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
#
# The reading is Vout(B) - Vout(A). The reset opens in phase A before the ADC's first hold, so the charge
# that it freezes on the virtual ground is in both samples and cancels. Each ADC sample carries the noise
# of the closed loop in its own phase, with OUT at its level there. Each spectrum is weighted by the CDS
# transfer 4 sin^2(pi f T) taken once for the pair, and the rotation average by |sum of 8 conversions|^2 / 64.
# ngspice's devices are silent in transient, so this is an estimate from small-signal spectra.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches deck.tcl]

require_environment

set gain 12.0
set cds_spacing 10.5e-6   ;# hold A to hold B
set conversion 20e-6
set per_kelvin [expr {1.380649e-23 / 1.602176634e-19 * log(8)}]

# RUNS
# Phase B takes its output level from the sense step, so phase A runs first.
proc run_phase {phase_b sense_a} {
    global env
    set name [expr {$phase_b ? "phase_b" : "phase_a"}]
    set folder [file join $env(SIGNOFF_DIR) $name]
    write_deck $folder "cistemp noise, phase [expr {$phase_b ? "B" : "A"}]" \
        [list ".param vdd=$env(SIGNOFF_VDD) phase_b=$phase_b mode=0 sense_a=$sense_a"] \
        {spice/cistemp_core.spice benches/noise.inc benches/noise.ctl}
    run_deck $folder "in $name"
    set file [open [file join $folder run.log]]
    set log [read $file]
    close $file
    set levels [dict create]
    foreach level {out_v vg_v sense_v leakage_pa} {
        if {![regexp -line "^$level\\s*=\\s*(\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            fail "$name: no operating point for $level"
        }
        dict set levels $level $value
    }
    dict set levels spectrum [read_spectrum [file join $folder spectrum_adc.txt]]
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

set phase_a [run_phase 0 0]
set phase_b [run_phase 1 [dict get $phase_a sense_v]]

# FIGURES
# Input-referred variances, V^2
set single 0.0
set averaged 0.0
foreach name {adc_a phase_b} phase [list $phase_a $phase_b] {
    set spectrum [dict get $phase spectrum]
    set variance [expr {[integrate $spectrum cds] / ($gain * $gain)}]
    set single [expr {$single + $variance}]
    set averaged [expr {$averaged + [integrate $spectrum rotation] / ($gain * $gain)}]
    puts [format "%s_uv = %.3f" $name [expr {1e6 * sqrt($variance)}]]
}
puts [format "out_a_v = %.4f" [dict get $phase_a out_v]]
puts [format "out_b_v = %.4f" [dict get $phase_b out_v]]
puts [format "leakage_a_pa = %.2f" [dict get $phase_a leakage_pa]]
puts [format "leakage_b_pa = %.2f" [dict get $phase_b leakage_pa]]
puts [format "single_uv = %.3f" [expr {1e6 * sqrt($single)}]]
puts [format "averaged_uv = %.3f" [expr {1e6 * sqrt($averaged)}]]
puts [format "single_c = %.4f" [expr {sqrt($single) / $per_kelvin}]]
puts [format "averaged_c = %.4f" [expr {sqrt($averaged) / $per_kelvin}]]
