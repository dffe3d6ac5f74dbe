#!/usr/bin/env tclsh
# Real-number model at one corner: block benches give its parameters, Icarus runs it behind the sequencer,
# and one whole-channel transistor run at the corner's temperature is read beside it.
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cistemp::post
source [file join $root benches deck.tcl]
source [file join $root benches model_blocks.tcl]

require_environment
if {![info exists env(SIGNOFF_TEMP)]} { fail "SIGNOFF_TEMP is not set" }
set temperature $env(SIGNOFF_TEMP)
set rotations 500

# PARAMETERS
set parameters [extract_parameters $env(SIGNOFF_DIR) $temperature]
set parameter_file [file join $env(SIGNOFF_DIR) parameters.txt]
write_parameters $parameter_file $parameters

# MODEL
set simulation [compile_model $env(SIGNOFF_DIR)]
set model_record [file join $env(SIGNOFF_DIR) model_wide.rec]
run_model $simulation $parameter_file $model_record 0 8 {}
set noise_record [file join $env(SIGNOFF_DIR) model_noise.rec]
run_model $simulation $parameter_file $noise_record 0 [expr {8 * $rotations}] {+noise=1 +seed=1}

# TRANSISTORS
set folder [file join $env(SIGNOFF_DIR) channel]
write_deck $folder "cistemp whole channel at $temperature C for the model's agreement" \
    [list ".temp $temperature" ".param vdd=$env(SIGNOFF_VDD) mode=0 site0=0 site1=0 hold=0"] \
    {spice/cistemp.spice benches/channel.inc benches/record.ctl}
run_deck $folder "in the whole channel"

# FIGURES
if {[catch {
    set transistors [lindex [cistemp::post::rotations [cistemp::post::read_record [file join $folder record.txt]]] 0]
    set model [lindex [cistemp::post::rotations [cistemp::post::read_record $model_record]] 0]
    set transistor_c [cistemp::post::temperature 0 [dict get $transistors reading]]
    set model_c [cistemp::post::temperature 0 [dict get $model reading]]
    set averaged [rotation_noise [cistemp::post::read_record $noise_record] $rotations]
} message]} {
    fail $message
}
foreach name {pnp_n pnp_re pnp_ikf ota_gain residue_wide residue_zoom} {
    puts [format "%s = %.6g" $name [dict get $parameters $name]]
}
puts [format "pnp_fit_uv = %.3f" [dict get $parameters fit_uv]]
puts [format "unit_ratio = %.6f" [dict get $parameters unit_ratio]]
puts [format "gain_wide = %.6f" [dict get $parameters gain_wide]]
puts [format "single_c = %.4f" [dict get $parameters single_c]]
puts [format "transistor_c = %.4f" $transistor_c]
puts [format "model_c = %.4f" $model_c]
puts [format "agreement_c = %.4f" [expr {abs($model_c - $transistor_c)}]]
puts [format "noise_averaged_c = %.4f" $averaged]
