#!/usr/bin/env tclsh
# The sequencer's self-checking bench around the model, and its reset test, in Icarus. Works in SIGNOFF_DIR,
# or in build/sequencer when run by hand.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build sequencer]}]
file mkdir $directory

# Compiles SOURCES into NAME.vvp, runs it with OPTIONS, and returns the figure FIGURE that it printed.
proc run_bench {name sources options figure} {
    global root directory
    set simulation [file join $directory $name.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $simulation {*}$paths 2>@1} message]} { fail "iverilog, $name: $message" }
    set status [catch {exec vvp -n $simulation {*}$options 2>@1} log]
    set file [open [file join $directory $name.log] w]
    puts $file $log
    close $file
    if {$status} { fail "$name exited with an error (see $directory/$name.log)" }
    if {![regexp -line "^$figure = (\\d+)$" $log -> value]} { fail "$name printed no $figure (see $directory/$name.log)" }
    foreach line [split $log \n] { if {[string match FAIL* $line] || [string match "unknown output*" $line]} { puts stderr $line } }
    return $value
}

set failures [run_bench sequencer_bench {rtl/cistemp_seq.sv model/cistemp_model.sv tb/cistemp_seq_tb.sv} \
    [list +params=[file join $root tests cases model_ideal_27c.params]] failures]
set unknown [run_bench sequencer_reset {rtl/cistemp_seq.sv tb/cistemp_seq_reset_tb.sv} {} unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
