#!/usr/bin/env tclsh
# Copies the specification table of a sign-off run into README.md, between the results markers, with a
# column for each further run given, from its values.csv, read at the corner of the sign-off run's worst.
# Usage: tclsh tools/readme_results.tcl RUN_LABEL [TABLE [TITLE LABEL VALUES]...]
# TABLE defaults to build/signoff/cistemp/spec/table.md, which `signoff run signoff/cistemp.toml` writes.

proc fail {message} {
    puts stderr "readme_results: $message"
    exit 1
}

source [file join [file dirname [info script]] spec_tables.tcl]

set columns [lrange $argv 2 end]
lassign $argv label table
if {$label eq {} || [llength $columns] % 3 != 0} {
    puts stderr "usage: readme_results.tcl RUN_LABEL \[TABLE \[TITLE LABEL VALUES\]...\]"
    exit 2
}
if {$table eq {}} { set table build/signoff/cistemp/spec/table.md }
if {![file readable $table]} { fail "no table at $table" }
set file [open $table]
set lines [split [string trim [read $file]] \n]
close $file
if {![string match "| Row |*" [lindex $lines 0]]} { fail "$table does not start with the table's header" }

# Values of each further run, by row name and corner, and each row's name by its about text
set titles {}
set sources {}
set others {}
foreach {title column_label path} $columns {
    lappend titles $title
    lappend sources "the column \"$title\" from $column_label"
    lappend others [read_values $path]
}
set names [dict map {about entry} [read_figures {signoff/cistemp.limits.toml signoff/cistemp.toml}] {lindex $entry 0}]

set rows {}
foreach line $lines {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8} { fail "$table: cannot read '$line'" }
    if {$columns eq {}} {
        lappend rows $line
        continue
    }
    lassign $cells row limit worst unit where least greatest status
    if {$row eq "Row"} {
        set added $titles
    } elseif {[string match ---* $row]} {
        set added [lrepeat [llength $titles] ---]
    } else {
        if {![dict exists $names $row]} { fail "row '$row' is in no \[\[spec\]\] of the configuration" }
        set name [dict get $names $row]
        set added [lmap other $others {expr {[dict exists $other $name $where] ? [dict get $other $name $where] : "—"}}]
    }
    lappend rows "| [join [concat [lrange $cells 0 2] $added [lrange $cells 3 end]] { | }] |"
}

set file [open README.md]
set readme [read $file]
close $file
set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { fail "README.md has no results markers" }
set source "spec/table.md of $label[expr {$sources ne {} ? ", with [join $sources {, and }]" : {}}]"
set block "$begin\nCopied by tools/readme_results.tcl from $source.\n\n[join $rows \n]\n"
set readme "[string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]"
set file [open README.md w]
puts -nonewline $file $readme
close $file
