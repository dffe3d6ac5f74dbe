#!/usr/bin/env tclsh
# Usage: records_doc.tcl RUN COMMIT_FILE. Writes doc/records.md, on standard output, from the figures that
# the records bench printed in each corner and sample folder of RUN (build/signoff/cistemp_records.sim.records).
# COMMIT_FILE holds the commit that the run was made on.

if {[llength $argv] != 2} {
    puts stderr "usage: records_doc.tcl RUN COMMIT_FILE"
    exit 2
}
lassign $argv run commit_file

proc figures {path} {
    if {![file readable $path]} { error "$path: cannot be read" }
    set file [open $path]
    set values [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    close $file
    return $values
}

set folders [lsort [glob -nocomplain -type d [file join $run spec records *]]]
if {$folders eq {}} {
    puts stderr "records_doc: no runs under $run/spec/records"
    exit 1
}
set nominal {}
set samples {}
foreach folder $folders {
    if {[catch {figures [file join $folder command.log]} values]} {
        puts stderr "records_doc: $values"
        exit 1
    }
    if {[dict exists $values wide_trim_error_c]} {
        lappend nominal [file tail $folder] $values
    } elseif {[dict exists $values running_noise_8_c]} {
        lappend samples [file tail $folder] $values
    } else {
        puts stderr "records_doc: [file tail $folder] printed neither linearity nor DEM figures"
        exit 1
    }
}
if {$nominal eq {} || $samples eq {}} {
    puts stderr "records_doc: the run lacks the linearity or the DEM records"
    exit 1
}

if {[catch {open $commit_file} file]} {
    puts stderr "records_doc: $file"
    exit 1
}
set commit [string trim [read $file]]
close $file
if {$commit eq {}} {
    puts stderr "records_doc: $commit_file is empty"
    exit 1
}

puts "# Model records"
puts ""
puts "These records are too long for CI and come from the real-number model (model/cistemp_model.sv) behind the"
puts "sequencer's RTL, with its parameters taken from the block benches at each temperature and corner."
puts "They were made by `make records` on commit $commit, which runs `signoff sim records/cistemp_records.toml records`"
puts "and writes this file with tools/records_doc.tcl. Every figure below is from the model, none from the transistors."
puts ""
puts "## Linearity"
puts ""
puts "From `signoff sim records/cistemp_records.toml records --corner tt,ss_cold,ff_hot`, the runs without a mismatch"
puts "sample. Each temperature is one DEM rotation of eight conversions after two that set the pointers. The error is"
puts "after the two-point trim of tcl/bin/trim.tcl, at 0 and 85 °C for the wide range and 25 and 45 °C for the"
puts "zoomed range. The specification's limits are ±0.6 °C and ±0.2 °C."
puts ""
puts "| Corner | Wide, largest error after trim (°C) | Zoomed, largest error after trim (°C) |"
puts "|---|---|---|"
foreach {corner values} $nominal {
    puts [format "| %s | %+.3f | %+.4f |" $corner [dict get $values wide_trim_error_signed_c] [dict get $values zoom_trim_error_signed_c]]
}
puts ""
puts "Untrimmed readings of the wide range, in °C:"
puts ""
set header "| Temperature (°C) |"
set rule "|---|"
foreach {corner values} $nominal { append header " $corner |"; append rule "---|" }
puts $header
puts $rule
for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
    set row "| $temperature |"
    foreach {corner values} $nominal {
        set name wide_raw_[string map {- m} $temperature]_c
        append row [expr {[dict exists $values $name] ? [format " %.3f |" [dict get $values $name]] : " missing |"}]
    }
    puts $row
}
puts ""
puts "## DEM running and stopped"
puts ""
puts "From the same command with `--samples 5`, five mismatch samples at each corner's process and supply. Each"
puts "sample runs 2000 rotations (16000 conversions) at 27 °C with the"
puts "noise sources on, once with the DEM running and once stopped at unit 0. The error is the mean reading"
puts "less 27 °C before any trim, so it holds the untrimmed gain error of the pnp and PGA as well as the"
puts "units' mismatch. The noise is the rms of averages over N consecutive conversions (N = 8 is one rotation)."
puts "Both states run on the same noise seed, so over whole rotations their rms is the same. With the DEM running"
puts "a single conversion also carries its unit's mismatch, which a whole rotation cancels."
puts ""
puts "| Sample | Error, running (°C) | Error, stopped (°C) | Rms of one rotation, running (°C) | Rms of one rotation, stopped (°C) |"
puts "|---|---|---|---|---|"
foreach {sample values} $samples {
    puts [format "| %s | %+.3f | %+.3f | %.4f | %.4f |" $sample [dict get $values running_error_c] [dict get $values stopped_error_c] \
        [dict get $values running_noise_8_c] [dict get $values stopped_noise_8_c]]
}
puts ""
puts "Noise against the number of conversions averaged, DEM running, in °C rms:"
puts ""
set counts {1 8 16 32 64 128 256}
puts "| Sample | [join [lmap count $counts {format "%d" $count}] { | }] |"
puts "|---|[string repeat {---|} [llength $counts]]"
foreach {sample values} $samples {
    puts "| $sample | [join [lmap count $counts {format %.4f [dict get $values running_noise_${count}_c]}] { | }] |"
}
