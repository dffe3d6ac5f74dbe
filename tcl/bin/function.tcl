#!/usr/bin/env tclsh
# Usage: function.tcl RECORD [VREF]

lappend auto_path [file join [file dirname [file normalize [info script]]] ..]
package require cistemp::post

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: function.tcl RECORD \[VREF\]"
    exit 2
}
lassign $argv record vref
if {$vref eq {}} { set vref 0.35 }

if {[catch {
    set averages [cistemp::post::rotations [cistemp::post::read_record $record]]
    if {[llength $averages] != 1} { error "expected one temperature, found [llength $averages]" }
    set average [lindex $averages 0]
    set error [cistemp::post::error_pct $average $vref]
    set celsius [cistemp::post::temperature [dict get $average mode] [dict get $average reading] $vref]
} message]} {
    puts stderr "function: $message"
    exit 1
}
puts [format "reading_mv = %.6f" [expr {1e3 * [dict get $average reading]}]]
puts [format "reading_c = %.4f" $celsius]
puts [format "error_pct = %.4f" $error]
