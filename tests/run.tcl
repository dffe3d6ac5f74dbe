#!/usr/bin/env tclsh
# Runs every tests/*.test file and ends with 'N passed, N failed'.

package require tcltest
set root [file dirname [file dirname [file normalize [info script]]]]
tcltest::configure -verbose {e}

# LISTED MISSES
# A test that fails today is named in tests/misses.txt with its reason. It still runs and counts as failed,
# and only a failure that is not listed fails the run.
set misses [dict create]
set listing [file join $root tests misses.txt]
if {[file exists $listing]} {
    set file [open $listing]
    foreach line [split [read $file] \n] {
        if {[regexp {^([^#\s]\S*)\s+(.+)$} $line -> name reason]} { dict set misses $name $reason }
    }
    close $file
}

set failed_names {}
rename tcltest::test tcltest::test_plain
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_plain $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_names $name }
}

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    source $file
}

set unlisted {}
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    if {$name ni $failed_names} { puts "listed miss now passes, take it off tests/misses.txt: $name" }
}
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {[llength $unlisted] > 0}]
