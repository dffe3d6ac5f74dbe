#!/usr/bin/env tclsh

set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set design [file join $root flow cistemp_seq]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set results [file join $work results sky130hd cistemp_seq base]
set logs [file join $work logs sky130hd cistemp_seq base]
set reports [file join $work reports sky130hd cistemp_seq base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ONE CORNER
# The same file runs inside openroad, once for each corner's Liberty.
if {[info exists env(SEQUENCER_LIBERTY)]} {
    read_liberty $env(SEQUENCER_LIBERTY)
    read_db [file join $results 6_final.odb]
    read_spef [file join $results 6_final.spef]
    set ::clock_tree_built 1
    read_sdc [file join $design constraint.sdc]

    # The SDC's derates as the timer holds them, read back through write_sdc
    set applied [file join $work applied_$env(SEQUENCER_CORNER).sdc]
    write_sdc $applied
    set channel [open $applied]
    foreach line [split [read $channel] \n] {
        if {![regexp {^set_timing_derate\s+(.*?)\s+([0-9.]+)\s*$} $line -> options value]} continue
        set types [regexp -all -inline -- {-(?:cell_delay|net_delay|cell_check)} $options]
        if {![llength $types]} { set types {-cell_delay -net_delay} }
        foreach type $types {
            foreach side {early late} {
                if {"-$side" in $options} { set factor($type,$side) $value }
            }
        }
    }
    close $channel
    set percent {}
    foreach type {-cell_delay -net_delay} {
        if {![info exists factor($type,early)] || ![info exists factor($type,late)]} {
            fail "no early and late $type derate in the timing session"
        }
        lappend percent [expr {100.0 * (1.0 - $factor($type,early))}] [expr {100.0 * ($factor($type,late) - 1.0)}]
    }

    if {[llength [get_clocks clk]] != 1 || ![get_property [get_clocks clk] is_propagated]} {
        fail "clk is missing or not propagated"
    }
    if {![check_setup -verbose]} { fail "the constraints leave paths out" }

    # Setup with recovery, hold with removal
    puts "corner_setup_ns = [sta::worst_slack -max]"
    puts "corner_hold_ns = [sta::worst_slack -min]"
    puts "corner_derate_pct = [tcl::mathfunc::min {*}$percent]"
    exit 0
}

# FLOW
file delete -force $work
file mkdir $work
cd $work
if {[catch {
    exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $design config.mk] \
        WORK_HOME=$work NUM_CORES=2 >& [file join $work make.log]
}]} {
    fail "the flow stopped, see [file join $work make.log]"
}
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} { fail "no $name" }
}

# ROUTING AND ANTENNA VIOLATIONS
# The router's count after its last pass, and the antenna check that follows it
foreach name {5_route_drc.rpt drt_antennas.log} {
    if {![file exists [file join $reports $name]]} { fail "no report $name" }
}
set channel [open [file join $logs 5_2_route.log]]
set route_log [read $channel]
close $channel
set routing [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $route_log]
set antenna [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $route_log]
if {![llength $routing] || ![llength $antenna]} { fail "no routing or antenna count in 5_2_route.log" }
set violations [expr {[lindex $routing end] + [lindex $antenna end]}]

# CORNER TIMING
# Each corner with the Liberty that the flow's final report read for it
set channel [open [file join $logs 6_report.log]]
set corners [regexp -all -inline -line {^read_liberty -corner (\S+) (\S+)$} [read $channel]]
close $channel
set names [lmap {line corner liberty} $corners { set corner }]
if {[lsort $names] ne {fast slow}} { fail "6_report.log reads corners '$names', not slow and fast" }
foreach {line corner liberty} $corners {
    set env(SEQUENCER_CORNER) $corner
    set env(SEQUENCER_LIBERTY) $liberty
    set log [file join $work timing_$corner.log]
    if {[catch { exec openroad -no_init -no_splash -exit $script >& $log }]} {
        fail "timing at the $corner corner failed, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach name {setup_ns hold_ns derate_pct} {
        if {![regexp -line "^corner_$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "no $name at the $corner corner, see $log"
        }
        lappend figure($name) $value
    }
}

puts "violations = $violations"
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$figure(setup_ns)]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$figure(hold_ns)]]"
puts "derate_pct = [format %.3g [tcl::mathfunc::min {*}$figure(derate_pct)]]"
