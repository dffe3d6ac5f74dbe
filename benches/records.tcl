#!/usr/bin/env tclsh
# Records too long for CI, from the real-number model at one corner. Without a mismatch seed: the wide and
# zoomed linearity in 5 C steps, each through the two-point trim of tcl/bin/trim.tcl. With one: long
# records at 27 C with the DEM running and stopped, and the noise against the number of rotations averaged.
# Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_SEED.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cistemp::post
source [file join $root benches deck.tcl]
source [file join $root benches model_blocks.tcl]

require_environment
set directory $env(SIGNOFF_DIR)
set simulation [compile_model $directory]

# The model's record of one rotation at each of TEMPERATURES in MODE, each from the parameters of its own
# block benches in DIRECTORY/NAME, appended to RECORD in order. The zoomed range's terms are measured for
# the zoomed records alone, and no noise spectra.
proc model_points {name temperatures mode record} {
    global directory simulation
    set parameters [extract_parameters [file join $directory $name] $temperatures {} [expr {$mode ? $temperatures : {}}] {}]
    foreach temperature $temperatures {
        set folder [temperature_folder [file join $directory $name] $temperature]
        write_parameters [file join $folder parameters.txt] [dict get $parameters $temperature]
        run_model $simulation [file join $folder parameters.txt] [file join $folder record.txt] $mode 8 {}
        set file [open [file join $folder record.txt]]
        set lines [lrange [split [string trim [read $file]] \n] 1 end]
        close $file
        set file [open $record a]
        puts $file [join $lines \n]
        close $file
    }
}

proc trim {record low high} {
    global root
    if {[catch {exec tclsh [file join $root tcl bin trim.tcl] $record $low $high} output]} { fail "trim of $record: $output" }
    if {![regexp -line {^trim_error_signed_c = (\S+)$} $output -> signed]} { fail "trim of $record printed no error" }
    return $signed
}

proc rms {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set total 0.0
    foreach value $values { set total [expr {$total + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($total / ([llength $values] - 1))}]]
}

if {$env(SIGNOFF_SEED) eq {}} {
    # LINEARITY
    foreach range {wide zoom} mode {0 1} first {-40 25} last {125 45} low {0 25} high {85 45} {
        set record [file join $directory $range.rec]
        set file [open $record w]
        puts $file "# mode temperature_c pointer vout_a_v vout_b_v"
        close $file
        set temperatures {}
        for {set temperature $first} {$temperature <= $last} {incr temperature 5} { lappend temperatures $temperature }
        model_points $range $temperatures $mode $record
        if {[catch {cistemp::post::rotations [cistemp::post::read_record $record]} averages]} { fail $averages }
        foreach average $averages {
            set celsius [cistemp::post::temperature $mode [dict get $average reading]]
            puts [format "%s_raw_%s_c = %.4f" $range [string map {- m} [format %g [dict get $average temperature]]] $celsius]
        }
        set signed [trim $record $low $high]
        puts [format "%s_trim_error_signed_c = %.4f" $range $signed]
        puts [format "%s_trim_error_c = %.4f" $range [expr {abs($signed)}]]
    }
} else {
    # DEM RUNNING AND STOPPED
    set rotations 2000
    set parameters [dict get [extract_parameters [file join $directory blocks] 27 {} {} 27] 27]
    set parameter_file [file join $directory parameters.txt]
    write_parameters $parameter_file $parameters
    foreach state {running stopped} hold {0 1} {
        set record [file join $directory $state.rec]
        run_model $simulation $parameter_file $record 0 [expr {8 * $rotations}] [list +noise=1 +seed=$env(SIGNOFF_SEED) +hold=$hold]
        if {[catch {cistemp::post::read_record $record} conversions]} { fail $conversions }
        set readings [lmap conversion $conversions {cistemp::post::temperature 0 [cistemp::post::reading $conversion]}]
        foreach count {1 8 16 32 64 128 256} {
            set averages {}
            for {set start 0} {$start + $count <= [llength $readings]} {incr start $count} {
                lappend averages [expr {[tcl::mathop::+ {*}[lrange $readings $start [expr {$start + $count - 1}]]] / $count}]
            }
            lassign [rms $averages] mean sigma
            puts [format "%s_noise_%d_c = %.4f" $state $count $sigma]
            if {$count == 8} { puts [format "%s_error_c = %.4f" $state [expr {$mean - 27.0}]] }
        }
    }
}
