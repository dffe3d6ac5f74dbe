# Tests of the conversion-record post-processing, on the records of tests/cases.

package require tcltest
namespace import tcltest::*
lappend auto_path [file join $root tcl]
package require cistemp::post

proc case {name} { return [file join $::root tests cases $name] }
proc trim_of {name low high} {
    return [cistemp::post::trim_error [cistemp::post::rotations [cistemp::post::read_record [case $name]]] $low $high]
}
proc near {value expected tolerance} { return [expr {abs($value - $expected) <= $tolerance}] }

# CONSTANTS
# 53.8 mV at 27 C and 0.179 mV/K, as the specification writes them.
test ideal-27c {ΔVBE at 27 C is 53.8 mV} -body {
    near [expr {[cistemp::post::ideal_reading 0 27] / 12}] 0.0538 0.00005
} -result 1
test ideal-slope {ΔVBE slope is 0.179 mV/K} -body {
    near [expr {([cistemp::post::ideal_reading 0 28] - [cistemp::post::ideal_reading 0 27]) / 12}] 0.000179 0.0000005
} -result 1
test zoom-span {zoomed output spans about 172 mV from 25 to 45 C} -body {
    near [expr {[cistemp::post::ideal_reading 1 45] - [cistemp::post::ideal_reading 1 25]}] 0.172 0.001
} -result 1
test temperature-inverse {temperature undoes the ideal reading in both modes} -body {
    list [near [cistemp::post::temperature 0 [cistemp::post::ideal_reading 0 -40]] -40 1e-9] \
         [near [cistemp::post::temperature 1 [cistemp::post::ideal_reading 1 37]] 37 1e-9]
} -result {1 1}

# KNOWN ANSWERS
test trim-ideal {an ideal PTAT record trims to no error} -body {
    near [trim_of wide_ideal.rec 0 85] 0 1e-5
} -result 1
test trim-worst-hot {worst error -0.45 C at 125 C} -body {
    near [trim_of wide_worst_hot.rec 0 85] -0.45 1e-6
} -result 1
test trim-worst-decimal {temperatures written as 0.000000 and 85.000000 still find their trim points} -body {
    near [trim_of wide_worst_hot_decimal.rec 0 85] -0.45 1e-6
} -result 1
test trim-worst-cold {worst error -0.45 C at -40 C, same figures in the other order} -body {
    near [trim_of wide_worst_cold.rec 0 85] -0.45 1e-6
} -result 1
test trim-worst-positive {a positive worst of 0.55 C beats a negative -0.40 C} -body {
    near [trim_of wide_worst_positive.rec 0 85] 0.55 1e-6
} -result 1
test trim-zoom {zoomed record with its offset trims to -0.12 C worst} -body {
    near [trim_of zoom_bowed.rec 25 45] -0.12 1e-6
} -result 1
test rotation-average {unit mismatch cancels over one rotation, leaving a gain error of 1.5 %} -body {
    set average [lindex [cistemp::post::rotations [cistemp::post::read_record [case single_27c_gain.rec]]] 0]
    near [cistemp::post::error_pct $average] 1.5 1e-6
} -result 1
test rotation-single-conversion {one conversion alone carries its unit's mismatch} -body {
    set conversion [lindex [cistemp::post::read_record [case single_27c_gain.rec]] 2]
    near [expr {[cistemp::post::reading $conversion] / (1.015 * [cistemp::post::ideal_reading 0 27])}] 1.02 1e-6
} -result 1
test trim-missing-point {a trim point missing from the record is an error} -body {
    trim_of wide_ideal.rec 10 85
} -returnCodes error -match glob -result {trim point 10 C is not in the record*}

# BROKEN RECORDS
test cds-swapped {Vout(A) and Vout(B) swapped are caught} -body {
    trim_of wide_cds_swapped.rec 0 85
} -returnCodes error -match glob -result {*CDS samples are out of order*}
test garbled-missing-field {a line with four fields fails} -body {
    cistemp::post::read_record [case garbled_missing_field.rec]
} -returnCodes error -match glob -result {*expected 5 fields*}
test garbled-not-number {a garbled number fails} -body {
    cistemp::post::read_record [case garbled_not_number.rec]
} -returnCodes error -match glob -result {*vout_b '0.7x12' is not a number*}
test garbled-nan {nan is not a number} -body {
    cistemp::post::read_record [case garbled_nan.rec]
} -returnCodes error -match glob -result {*vout_a 'nan' is not a number*}
test garbled-short-rotation {seven conversions are not a rotation} -body {
    cistemp::post::rotations [cistemp::post::read_record [case garbled_short_rotation.rec]]
} -returnCodes error -match glob -result {*not one whole rotation*}
test garbled-repeated-pointer {a repeated pointer is not a rotation} -body {
    cistemp::post::rotations [cistemp::post::read_record [case garbled_repeated_pointer.rec]]
} -returnCodes error -match glob -result {*not one whole rotation*}
test garbled-empty {a record with no conversions fails} -body {
    cistemp::post::read_record [case garbled_empty.rec]
} -returnCodes error -match glob -result {*no conversions*}
test missing-file {a missing record fails} -body {
    cistemp::post::read_record [case no_such_record.rec]
} -returnCodes error -match glob -result {*cannot be read*}

# COMMAND LINE
proc run_tool {script args} {
    set status [catch {exec tclsh [file join $::root tcl bin $script] {*}$args 2>@1} output]
    return [list $status $output]
}
test cli-trim {trim.tcl prints the figure} -body {
    lassign [run_tool trim.tcl [case wide_worst_hot.rec] 0 85] status output
    list $status [regexp -line {^trim_error_c = 0\.450000$} $output]
} -result {0 1}
test cli-trim-garbled {trim.tcl exits non-zero and prints no figure on a garbled record} -body {
    lassign [run_tool trim.tcl [case garbled_not_number.rec] 0 85] status output
    list $status [regexp {trim_error_c} $output]
} -result {1 0}
test cli-function {function.tcl prints the gain error} -body {
    lassign [run_tool function.tcl [case single_27c_gain.rec]] status output
    list $status [regexp -line {^error_pct = 1\.5000$} $output]
} -result {0 1}
test cli-function-swapped {function.tcl refuses a swapped record} -body {
    lassign [run_tool function.tcl [case wide_cds_swapped.rec]] status output
    list $status [regexp {error_pct} $output]
} -result {1 0}
