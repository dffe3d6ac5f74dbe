#!/usr/bin/env tclsh
# Real-number model at one corner: block benches give its parameters, Icarus runs it behind the sequencer,
# and whole-channel transistor runs at -40 C, the corner's temperature and 125 C are read beside it.
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cistemp::post
source [file join $root benches deck.tcl]
source [file join $root benches model_blocks.tcl]

require_environment
if {![info exists env(SIGNOFF_TEMP)]} { fail "SIGNOFF_TEMP is not set" }
set temperature [format %g $env(SIGNOFF_TEMP)]
set rotations 500

# Agreement is judged at -40 C, the corner's own temperature and 125 C, each with the parameters from the
# block benches at that temperature; the noise at the corner's temperature alone.
set temperatures [lsort -real -unique [list -40 $temperature 125]]

# TRANSISTORS, written here and run beside the first stage of the block benches
set jobs {}
foreach point $temperatures {
    set folder [file join [temperature_folder $env(SIGNOFF_DIR) $point] channel]
    write_deck $folder "cistemp whole channel at $point C for the model's agreement" \
        [list ".temp $point" ".param vdd=$env(SIGNOFF_VDD) mode=0 site0=0 site1=0 hold=0"] \
        {spice/cistemp.spice benches/channel.inc benches/record.ctl}
    lappend jobs $folder "in the whole channel at $point C"
}

# PARAMETERS
# The bench runs the model in the wide range alone, so the zoomed range's terms are not measured, and
# the noise spectra only at the corner's temperature.
set parameters [extract_parameters $env(SIGNOFF_DIR) $temperatures $jobs {} [list $temperature]]

# MODEL AND FIGURES
set simulation [compile_model $env(SIGNOFF_DIR)]
set agreement 0.0
foreach point $temperatures {
    set folder [temperature_folder $env(SIGNOFF_DIR) $point]
    set parameter_file [file join $folder parameters.txt]
    write_parameters $parameter_file [dict get $parameters $point]
    set model_record [file join $folder model_wide.rec]
    run_model $simulation $parameter_file $model_record 0 8 {}
    if {[catch {
        set transistors [lindex [cistemp::post::rotations [cistemp::post::read_record [file join $folder channel record.txt]]] 0]
        set model [lindex [cistemp::post::rotations [cistemp::post::read_record $model_record]] 0]
        set transistor_c($point) [cistemp::post::temperature 0 [dict get $transistors reading]]
        set model_c($point) [cistemp::post::temperature 0 [dict get $model reading]]
    } message]} {
        fail $message
    }
    set agreement [expr {max($agreement, abs($model_c($point) - $transistor_c($point)))}]
}
set folder [temperature_folder $env(SIGNOFF_DIR) $temperature]
set noise_record [file join $folder model_noise.rec]
run_model $simulation [file join $folder parameters.txt] $noise_record 0 [expr {8 * $rotations}] {+noise=1 +seed=1}
if {[catch {rotation_noise [cistemp::post::read_record $noise_record] $rotations} averaged]} { fail $averaged }

set own [dict get $parameters $temperature]
foreach name {pnp_n pnp_re pnp_ikf ota_gain residue_wide} {
    puts [format "%s = %.6g" $name [dict get $own $name]]
}
puts [format "pnp_fit_uv = %.3f" [dict get $own fit_uv]]
puts [format "unit_ratio = %.6f" [dict get $own unit_ratio]]
puts [format "gain_wide = %.6f" [dict get $own gain_wide]]
puts [format "single_c = %.4f" [dict get $own single_c]]
foreach point $temperatures {
    set tag [string map {- m} $point]
    puts [format "residue_wide_%s = %.6g" $tag [dict get $parameters $point residue_wide]]
    puts [format "transistor_%s_c = %.4f" $tag $transistor_c($point)]
    puts [format "model_%s_c = %.4f" $tag $model_c($point)]
    puts [format "difference_%s_c = %.4f" $tag [expr {$model_c($point) - $transistor_c($point)}]]
}
puts [format "agreement_c = %.4f" $agreement]
puts [format "noise_averaged_c = %.4f" $averaged]
