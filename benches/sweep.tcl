#!/usr/bin/env tclsh
# Runs the whole channel at several temperatures or supplies, one ngspice run a point, and prints the figures
# of one command bench: wide, zoom or supply. Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cistemp::post
source [file join $root benches deck.tcl]

require_environment
set bench [lindex $argv 0]
switch -- $bench {
    wide   { set points [lmap t {-40 -20 0 25 50 85 105 125} {list $t $env(SIGNOFF_VDD) 0}] }
    zoom   { set points [lmap t {25 30 35 40 45} {list $t $env(SIGNOFF_VDD) 1}] }
    supply { set points {{27 1.6 0} {27 2.0 0} {125 1.6 0} {125 2.0 0}} }
    default { fail "unknown bench '$bench': wide, zoom or supply" }
}

# RUNS
# Every point is its own run in its own folder, and the points run side by side.
set jobs {}
set index 0
foreach point $points {
    lassign $point temperature vdd mode
    set folder [file join $env(SIGNOFF_DIR) point[incr index]]
    write_deck $folder "cistemp whole channel at $temperature C, $vdd V, mode $mode" \
        [list ".temp $temperature" ".param vdd=$vdd mode=$mode site0=0 site1=0 hold=0"] \
        {spice/cistemp.spice benches/channel.inc benches/record.ctl}
    lappend jobs $folder "at $temperature C, $vdd V"
}
run_decks $jobs

set records {}
foreach point $points {folder what} $jobs {
    lassign $point temperature vdd mode
    if {![file exists [file join $folder record.txt]]} { fail "no record $what" }
    lappend records [list $temperature $vdd $mode [cistemp::post::read_record [file join $folder record.txt]]]
}

# FIGURES
if {[catch {
    switch -- $bench {
        wide - zoom {
            set conversions [concat {*}[lmap record $records {lindex $record 3}]]
            set averages [cistemp::post::rotations $conversions]
            lassign [expr {$bench eq "wide" ? {0 85} : {25 45}}] low high
            set worst [cistemp::post::trim_error $averages $low $high]
            foreach average $averages {
                set celsius [cistemp::post::temperature [dict get $average mode] [dict get $average reading]]
                puts [format "raw_%s_c = %.4f" [string map {- m} [dict get $average temperature]] $celsius]
            }
            puts [format "trim_error_c = %.4f" [expr {abs($worst)}]]
        }
        supply {
            set readings [dict create]
            foreach record $records {
                lassign $record temperature vdd mode conversions
                set average [lindex [cistemp::post::rotations $conversions] 0]
                dict set readings $temperature $vdd [cistemp::post::temperature $mode [dict get $average reading]]
            }
            set worst 0.0
            dict for {temperature levels} $readings {
                set shift [expr {[dict get $levels 2.0] - [dict get $levels 1.6]}]
                puts [format "shift_%s_c = %.4f" $temperature $shift]
                if {abs($shift) > $worst} { set worst [expr {abs($shift)}] }
            }
            puts [format "shift_c = %.4f" $worst]
        }
    }
} message]} {
    fail $message
}
