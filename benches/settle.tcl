#!/usr/bin/env tclsh
# PGA settling at the ADC's hold instants: gain 12 from the pnp at the corner's temperature, gain 48 from
# the pnp at both ends of the zoomed range. Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD
# and SIGNOFF_TEMP.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches deck.tcl]

require_environment
if {![info exists env(SIGNOFF_TEMP)]} { fail "SIGNOFF_TEMP is not set" }

set cycle 500e-9
set edge 5e-9
set stretch 20e-6          ;# each of the two later reads of a held phase
set per_kelvin 0.1792e-3   ;# (k/q) ln 8

# CONVERSION TIMING
# The sequencer's table, cycle by cycle within a conversion of 40.
proc level {signal mode n} {
    set c [expr {$n % 40}]
    switch -- $signal {
        all    { return [expr {$c <= 19}] }
        rst    { return [expr {$c <= 7}] }
        sample { return [expr {$c <= 17 || ($c >= 20 && $c <= 38)}] }
        off    { return [expr {$mode && $c >= 20}] }
    }
}

# A control as a PWL through two conversions. The clock stops for twice the stretch at the start of
# cycle HALT, so the phase that holds there runs on with SAMPLE high and its later values can be read.
proc control {signal mode halt} {
    global cycle edge stretch
    set high [list 0 {{vdd}}]
    set points [list 0 [lindex $high [level $signal $mode 0]]]
    for {set n 1} {$n < 80} {incr n} {
        set before [level $signal $mode [expr {$n - 1}]]
        set after [level $signal $mode $n]
        if {$before == $after} continue
        set time [expr {$n * $cycle + ($n >= $halt ? 2 * $stretch : 0)}]
        lappend points [format %.1fn [expr {$time * 1e9}]] [lindex $high $before] \
            [format %.1fn [expr {($time + $edge) * 1e9}]] [lindex $high $after]
    }
    return "pwl([join $points])"
}

# One analog core with its own reference, sites, controls and ADC load, so that the other copy's
# edges do not reach it. HALT 58 holds phase A of the second conversion, and HALT 79 its phase B.
proc channel {name mode halt} {
    set lines {}
    foreach signal {all rst sample off} {
        lappend lines "v${signal}_$name ${signal}_${name}_s 0 [control $signal $mode $halt]"
        lappend lines "r${signal}_$name ${signal}_${name}_s ${signal}_$name 1k"
    }
    lappend lines "vgain_$name gain_${name}_s 0 {$mode*vdd}" "rgain_$name gain_${name}_s gain_$name 1k" \
        "vref_$name vref_${name}_s 0 0.35" "rref_$name vref_${name}_s vref_$name 1k" \
        "von_$name on_${name}_s 0 {vdd}" "ron_$name on_${name}_s on_$name 1k"
    set all all_$name
    set on on_$name
    lappend lines "xcore_$name vdd 0 vref_$name $on $all $all $all $all $all $all $all $on 0 0 0\
        rst_$name off_$name gain_$name out_$name vg_$name vg_$name vbp_$name vbp_$name\
        e_$name e_${name}_1 e_${name}_2 e_${name}_3 cistemp_core"
    foreach site {{} _1 _2 _3} {
        lappend lines "xsite_$name$site e_$name$site 0 cistemp_site"
    }
    lappend lines "xadc_$name out_$name sample_$name vdd adc_$name adc_load"
    return $lines
}

# RUNS
# Copy "a" holds phase A and copy "b" phase B of the second conversion. Until its halt each copy
# follows the sequencer exactly, so the value at the hold instant is the one that the ADC takes.
# Each point is written as its own deck, and the three run side by side.
proc write_point {label temperature mode} {
    global env cycle stretch
    set folder [file join $env(SIGNOFF_DIR) $label]
    set hold_a [expr {58 * $cycle}]
    set hold_b [expr {79 * $cycle}]
    set lines [list ".temp $temperature" "vdd vdd 0 {vdd}"]
    lappend lines {*}[channel a $mode 58] {*}[channel b $mode 79]
    lappend lines ".control" "save v(adc_a) v(adc_b) v(out_b)"
    lappend lines [format "tran 50n %.6g" [expr {$hold_b + 2 * $stretch + 0.5e-6}]]
    foreach copy {a b} hold [list $hold_a $hold_b] {
        foreach k {0 1 2} {
            lappend lines [format "meas tran %s%d find v(adc_%s) at=%.6g" $copy $k $copy [expr {$hold + $k * $stretch}]]
        }
    }
    lappend lines [format "meas tran out_min_v min v(out_b) from=%.6g to=%.6g" [expr {60 * $cycle + 0.2e-6}] $hold_b]
    lappend lines "print a0 a1 a2 b0 b1 b2 out_min_v" ".endc"
    write_deck $folder "cistemp PGA settling, mode $mode at $temperature C" $lines \
        {spice/cistemp_core.spice benches/adc_load.inc}
    return [list $folder "at $temperature C, mode $mode"]
}

# SETTLING ERROR
# Leakage on the virtual ground ramps a held output. Two later reads, stretch apart, give the ramp,
# and the settled value at the hold instant is the ramp taken back to it.
proc residual_mv {values copy} {
    set v0 [dict get $values ${copy}0]
    set v1 [dict get $values ${copy}1]
    set v2 [dict get $values ${copy}2]
    return [expr {1e3 * ($v0 - (2 * $v1 - $v2))}]
}

set points [list [list wide $env(SIGNOFF_TEMP) 0 12] {zoom_25 25 1 48} {zoom_45 45 1 48}]
set jobs {}
foreach point $points {
    lassign $point label temperature mode gain
    lappend jobs {*}[write_point $label $temperature $mode]
}
run_decks $jobs

set worst 0.0
set lowest {}
foreach point $points {folder what} $jobs {
    lassign $point label temperature mode gain
    set values [read_figures [file join $folder run.log] {a0 a1 a2 b0 b1 b2 out_min_v}]
    set phase_a [residual_mv $values a]
    set phase_b [residual_mv $values b]
    set error [expr {($phase_b - $phase_a) * 1e-3 / ($gain * $per_kelvin)}]
    puts [format "phase_a_%s_mv = %.4f" $label $phase_a]
    puts [format "phase_b_%s_mv = %.4f" $label $phase_b]
    puts [format "error_%s_c = %.4f" $label $error]
    if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    if {$mode} {
        set out_min [dict get $values out_min_v]
        if {$lowest eq {} || $out_min < $lowest} { set lowest $out_min }
    }
}
puts [format "out48_min_v = %.4f" $lowest]
puts [format "error_c = %.4f" $worst]
