# Tests of the model bench's own measurements (benches/model_blocks.tcl) and of the model's parameter file.

package require tcltest
namespace import tcltest::*
lappend auto_path [file join $root tcl]
package require cistemp::post
source [file join $root benches deck.tcl]
source [file join $root benches model_blocks.tcl]

proc near {value expected tolerance} { return [expr {abs($value - $expected) <= $tolerance}] }

# A pnp of known parameters at the ten currents that the model bench uses.
proc pnp_points {is n re knee temperature} {
    set thermal [expr {$::boltzmann * ($temperature + 273.15) / $::charge}]
    set points {}
    foreach phase {1.19e-6 9.5e-6} {
        foreach factor {0.8 0.9 1.0 1.1 1.25} {
            set current [expr {$factor * $phase}]
            lappend points [list $current [expr {$n * $thermal * (log($current / $is) + log([knee_factor $current $knee])) + $current * $re}]]
        }
    }
    return $points
}

# PNP FIT
test pnp-fit-known {the fit returns the ideality and emitter resistance of a known pnp} -body {
    set fit [fit_pnp [pnp_points 2e-17 1.011 12.0 0 27] 27]
    list [near [dict get $fit pnp_n] 1.011 1e-6] [near [dict get $fit pnp_re] 12.0 1e-3] \
         [near [expr {[dict get $fit pnp_is] / 2e-17}] 1.0 1e-4] [expr {[dict get $fit fit_uv] < 0.01}]
} -result {1 1 1 1}
test pnp-fit-resistance-doubled {a doubled emitter resistance is seen as doubled} -body {
    near [dict get [fit_pnp [pnp_points 2e-17 1.011 24.0 0 27] 27] pnp_re] 24.0 1e-3
} -result 1
test pnp-fit-cold {the ideality comes out right at -40 C, where V_t is smaller} -body {
    near [dict get [fit_pnp [pnp_points 3e-19 1.02 8.0 0 -40] -40] pnp_n] 1.02 1e-6
} -result 1
test pnp-fit-too-few {two points cannot fix three parameters} -body {
    fit_pnp [lrange [pnp_points 2e-17 1.011 12.0 0 27] 0 1] 27
} -returnCodes error -match glob -result {*cannot fix*}

# ROTATION NOISE
# Rotations alternate between 27.1 and 26.9 C, so the rms is 0.1 C times sqrt(n / (n - 1)).
proc rotation_record {rotations {broken -1}} {
    set conversions {}
    for {set rotation 0} {$rotation < $rotations} {incr rotation} {
        set celsius [expr {$rotation % 2 ? 26.9 : 27.1}]
        set reading [cistemp::post::ideal_reading 0 $celsius]
        for {set pointer 0} {$pointer < 8} {incr pointer} {
            set unit [expr {$rotation == $broken && $pointer == 7 ? 0 : $pointer}]
            lappend conversions [dict create mode 0 temperature 27 pointer $unit vout_a 0.35 vout_b [expr {0.35 + $reading}]]
        }
    }
    return $conversions
}
test rotation-noise-known {alternating rotations 0.2 C apart give 0.1 C rms} -body {
    near [rotation_noise [rotation_record 10] 10] [expr {0.1 * sqrt(10.0 / 9.0)}] 1e-6
} -result 1
test rotation-noise-count {a record shorter than its rotations fails} -body {
    rotation_noise [rotation_record 9] 10
} -returnCodes error -match glob -result {*not 80*}
test rotation-noise-broken {a rotation that repeats a unit fails} -body {
    rotation_noise [rotation_record 10 3] 10
} -returnCodes error -match glob -result {*not one whole rotation*}

# NOISE TERMS
# S^2 = K/f + W up to 1 MHz, on the .noise grid of 40 points a decade. K must come back, and the white
# rms of a sample must be sqrt(W 1 MHz) within the CDS weighting's ripple.
proc spectrum {flicker white} {
    set points {}
    for {set step 0} {$step <= 400} {incr step} {
        set frequency [expr {0.1 * 10.0 ** ($step / 40.0)}]
        set power [expr {$flicker / $frequency + ($frequency <= 1e6 ? $white : 1e-30)}]
        lappend points [list $frequency [expr {sqrt($power)}]]
    }
    return $points
}
test noise-terms-known {flicker coefficient and white rms of a known spectrum} -body {
    set terms [noise_terms [dict create spectrum [spectrum 1e-10 1e-15]] [dict create spectrum [spectrum 3e-10 3e-15]]]
    list [near [dict get $terms noise_flicker] 2e-10 1e-12] \
         [near [expr {[dict get $terms noise_white] / sqrt(2e-15 * 1e6)}] 1.0 0.02]
} -result {1 1}
test noise-terms-grids {spectra on different frequencies fail} -body {
    noise_terms [dict create spectrum [spectrum 1e-10 1e-15]] [dict create spectrum [lrange [spectrum 1e-10 1e-15] 1 end]]
} -returnCodes error -match glob -result {*differ in length*}

# PARAMETER FILE
# The model must refuse a file with a missing, renamed or extra parameter.
file delete -force [file join $root build tests model]
proc model_run {parameters {options {}}} {
    set directory [file join $::root build tests model]
    file mkdir $directory
    set simulation [file join $directory model.vvp]
    if {![file exists $simulation]} {
        exec iverilog -g2012 -o $simulation {*}[lmap path {rtl/cistemp_seq.sv model/cistemp_model.sv tb/cistemp_model_tb.sv} {file join $::root $path}]
    }
    set path [file join $directory parameters.txt]
    set file [open $path w]
    puts -nonewline $file $parameters
    close $file
    set status [catch {exec vvp -n $simulation +params=$path +record=[file join $directory record.txt] +conversions=8 +skip=2 {*}$options 2>@1} output]
    return [expr {$status || [regexp -nocase {fatal} $output] ? "refused" : "read"}]
}
set ideal_parameters [read [open [file join $root tests cases model_ideal_27c.params]]]
test model-parameters-ideal {the ideal parameter file is read} -body {
    model_run $ideal_parameters
} -result read
test model-parameters-missing {a file without its last parameter is refused} -body {
    model_run [join [lrange [split [string trim $ideal_parameters] \n] 0 end-1] \n]
} -result refused
test model-parameters-renamed {a parameter under another name is refused} -body {
    model_run [string map {pnp_re pnp_rb} $ideal_parameters]
} -result refused
test model-parameters-extra {a file with one parameter too many is refused} -body {
    model_run "$ideal_parameters\nspare 1\n"
} -result refused
test model-parameters-garbled {a value that is not a number is refused} -body {
    model_run [string map {"ota_gain 1e12" "ota_gain high"} $ideal_parameters]
} -result refused
test model-parameters-zoom-unmeasured {zoomed terms written as unmeasured serve the wide range} -body {
    model_run [string map {"residue_zoom 0" "residue_zoom unmeasured"} $ideal_parameters]
} -result read
test model-parameters-zoom-refused {the zoomed range is refused when one of its terms is unmeasured} -body {
    model_run [string map {"offset_level 0.35" "offset_level unmeasured"} $ideal_parameters] +mode=1
} -result refused
test model-parameters-noise-refused {noise is refused when its terms are unmeasured} -body {
    model_run [string map {"noise_white 0" "noise_white unmeasured"} $ideal_parameters] +noise=1
} -result refused
test model-parameters-required {a term that every run needs may not be unmeasured} -body {
    model_run [string map {"sense_residue 0" "sense_residue unmeasured"} $ideal_parameters]
} -result refused
