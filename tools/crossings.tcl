#!/usr/bin/env tclsh
# Runs each block's shortest bench at the crossings of process, supply, temperature and passives that the
# specification's ranges allow, and writes doc/crossings.md from what signoff sim printed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CROSSINGS
# name process vdd temp passives
set crossings {
    {ss_cold         ss 1.6 -40 high}
    {ss_cold_plow    ss 1.6 -40 low}
    {ss_hot_lowv     ss 1.6 125 high}
    {ss_hot_plow     ss 1.6 125 low}
    {ff_hot_lowv     ff 1.6 125 low}
    {ff_hot_phigh    ff 1.6 125 high}
    {ff_cold_phigh   ff 1.6 -40 high}
}

# BLOCKS
# configuration, benches, and the block each bench stands for
set groups {
    {signoff/cistemp.toml {
        {startup    "bias: start-up from a supply ramp"}
        {loops      "bias and PGA: loop gains"}
        {mux_switch "site mux: gate resistance, drop and leakage"}
        {fc_gain    "PGA OTA: open-loop gain over the output span"}
        {fc_kick    "PGA OTA: recovery from a virtual-ground kick"}
        {settle     "PGA: settling at the ADC's hold instants"}
        {seq_cosim  "sequencer: conversion table through d_cosim"}
        {function   "whole channel: one DEM rotation"}
    }}
    {signoff/cistemp_demarray.toml {
        {demarray   "DEM unit array, extracted: current ratio"}
    }}
    {signoff/cistemp_pgacap.toml {
        {pgacap     "PGA capacitor array, extracted: charge ratios"}
    }}
}

set cores [expr {[info exists env(CROSSING_CORES)] ? $env(CROSSING_CORES) : 4}]
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
file mkdir build/crossings

proc corner_entries {list} {
    set text ""
    foreach crossing $list {
        lassign $crossing name process vdd temp passives
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$passives\"\ncap = \"$passives\"\n"
    }
    return $text
}

# RUNS
set sections {}
foreach group $groups {
    lassign $group config benches
    set name [file rootname [file tail $config]]
    if {![file exists $config]} {
        lappend sections [list $name $config {} "not run: $config does not exist" {}]
        continue
    }
    set present {}
    set missing {}
    set text [exec cat $config]
    if {[regexp {include = "([^"]+)"} $text -> included] && [file exists $included]} {
        append text \n [exec cat $included]
    }
    foreach bench $benches {
        if {[regexp "name = \"[lindex $bench 0]\"" $text]} { lappend present $bench } else { lappend missing $bench }
    }

    # The crossings' own configuration includes the project's and adds the corners, whose names it must not repeat.
    set crossing_config build/crossings/${name}_crossings.toml
    set file [open $crossing_config w]
    puts $file "include = \"$config\""
    set corners {}
    foreach crossing $crossings {
        lassign $crossing corner
        if {![regexp "name = \"$corner\"" $text]} { lappend corners $crossing }
    }
    puts $file [corner_entries $corners]
    close $file

    set command [list signoff sim $crossing_config {*}[lmap bench $present {lindex $bench 0}] \
        --corner [join [lmap crossing $crossings {lindex $crossing 0}] ,] -j $cores --out build/crossings/$name]
    puts "crossings: [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    set file [open build/crossings/$name.log w]
    puts $file $output
    close $file
    lappend sections [list $name $command $present $output $missing $status]
}

# REPORT
set out [open doc/crossings.md w]
puts $out "# Crossings\n"
puts $out "Written by tools/crossings.tcl (`make crossings`) on $date from commit $commit$dirty. Each block's shortest bench runs once at the crossings below, outside CI, with `signoff sim`. The figures and verdicts are copied as signoff printed them, failures too. A row's limit is judged here at every crossing, including rows that the sign-off holds at fewer corners.\n"
puts $out "| Crossing | Process | Supply | Temperature | Resistors and capacitors |"
puts $out "|---|---|---|---|---|"
foreach crossing $crossings {
    lassign $crossing name process vdd temp passives
    puts $out "| $name | $process | $vdd V | $temp C | $passives |"
}
foreach section $sections {
    lassign $section name command present output missing status
    puts $out "\n## $name\n"
    if {$command eq {}} {
        puts $out "$output\n"
        continue
    }
    puts $out "Command: `[join $command]`, exit status $status.\n"
    puts $out "| Bench | Block |"
    puts $out "|---|---|"
    foreach bench $present { puts $out "| [lindex $bench 0] | [lindex $bench 1] |" }
    foreach bench $missing { puts $out "| [lindex $bench 0] | [lindex $bench 1]: not run, the bench is not in the configuration |" }
    puts $out "\nFigures:\n\n```"
    foreach line [split $output \n] {
        if {[regexp {^\S+ \S+: \S+=} $line]} { puts $out $line }
    }
    puts $out "```\n\nVerdicts:\n\n```"
    foreach line [split $output \n] {
        if {[regexp {^(row |Not a sign-off|Error|error|signoff:)} $line] || [regexp {fail|FAIL} $line]} { puts $out $line }
    }
    puts $out "```"
}
close $out
puts "crossings: wrote doc/crossings.md"
