#!/usr/bin/env tclsh
# Usage: function.tcl [RECORD [VREF]]. The record defaults to record.txt in SIGNOFF_DIR.

lappend auto_path [file join [file dirname [file normalize [info script]]] ..]
package require cistemp::post

if {[llength $argv] > 2} {
    puts stderr "usage: function.tcl \[RECORD \[VREF\]\]"
    exit 2
}
lassign $argv record vref
if {$record eq {}} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "function: no record given and SIGNOFF_DIR is not set"
        exit 2
    }
    set record [file join $env(SIGNOFF_DIR) record.txt]
}
if {$vref eq {}} { set vref 0.35 }

if {[catch {
    set conversions [cistemp::post::read_record $record]
    set averages [cistemp::post::rotations $conversions]
    if {[llength $averages] != 1} { error "expected one temperature, found [llength $averages]" }
    set average [lindex $averages 0]
    set error [cistemp::post::error_pct $average $vref]
    set mode [dict get $average mode]
    set celsius [cistemp::post::temperature $mode [dict get $average reading] $vref]
    # DEM stopped: the first conversion alone, at one pointer
    set first [lindex $conversions 0]
    set stopped [cistemp::post::temperature $mode [cistemp::post::reading $first] $vref]
} message]} {
    puts stderr "function: $message"
    exit 1
}
puts [format "reading_mv = %.6f" [expr {1e3 * [dict get $average reading]}]]
puts [format "reading_c = %.4f" $celsius]
puts [format "reading_stopped_c = %.4f" $stopped]
puts [format "error_pct = %.4f" $error]
