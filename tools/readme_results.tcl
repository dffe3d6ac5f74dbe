#!/usr/bin/env tclsh
# Copies the specification table of a sign-off run into README.md, between the results markers.
# Usage: tclsh tools/readme_results.tcl RUN_LABEL [TABLE]
# TABLE defaults to build/signoff/cistemp/spec/table.md, which `signoff run signoff/cistemp.toml` writes.

lassign $argv label table
if {$label eq {}} {
    puts stderr "usage: readme_results.tcl RUN_LABEL \[TABLE\]"
    exit 2
}
if {$table eq {}} { set table build/signoff/cistemp/spec/table.md }
if {![file readable $table]} {
    puts stderr "readme_results: no table at $table"
    exit 1
}
set file [open $table]
set rows [string trim [read $file]]
close $file
if {![string match "| Row |*" $rows]} {
    puts stderr "readme_results: $table does not start with the table's header"
    exit 1
}

set file [open README.md]
set readme [read $file]
close $file
set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} {
    puts stderr "readme_results: README.md has no results markers"
    exit 1
}
set block "$begin\nCopied by tools/readme_results.tcl from spec/table.md of $label.\n\n$rows\n"
set readme "[string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]"
set file [open README.md w]
puts -nonewline $file $readme
close $file
