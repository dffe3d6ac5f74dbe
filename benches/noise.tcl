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

source [file join $root benches spectra.tcl]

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
