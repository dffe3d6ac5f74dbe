#!/usr/bin/env tclsh
# Usage: trim.tcl RECORD LOW HIGH [VREF]

lappend auto_path [file join [file dirname [file normalize [info script]]] ..]
package require cistemp::post

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: trim.tcl RECORD LOW HIGH \[VREF\]"
    exit 2
}
lassign $argv record low high vref
if {$vref eq {}} { set vref 0.35 }

if {[catch {
    set averages [cistemp::post::rotations [cistemp::post::read_record $record]]
    set worst [cistemp::post::trim_error $averages $low $high $vref]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
foreach average [lsort -real -index 1 $averages] {
    puts [format "reading_%s_mv = %.6f" [string map {- m . p} [dict get $average temperature]] [expr {1e3 * [dict get $average reading]}]]
}
puts [format "trim_error_c = %.6f" [expr {abs($worst)}]]
puts [format "trim_error_signed_c = %.6f" $worst]
