#!/usr/bin/env tclsh
# Copies the specification table of a sign-off run into README.md, between the results markers, with a
# column for each further run given, from its values.csv, read at the corner of the sign-off run's worst.
# Usage: tclsh tools/readme_results.tcl RUN_LABEL [TABLE [TITLE LABEL VALUES]...]
# TABLE defaults to build/signoff/cistemp/spec/table.md, which `signoff run signoff/cistemp.toml` writes.

package require csv

# A figure to five significant digits, as signoff's own table prints it
proc figure {value} {
    if {[string is double -strict $value]} { return [format %.5g $value] }
    return $value
}

proc fail {message} {
    puts stderr "readme_results: $message"
    exit 1
}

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

# Values of each further run, by row name and corner; rows by their about text, from the configuration
set titles {}
set sources {}
set others {}
set names [dict create]
foreach {title column_label path} $columns {
    if {![file readable $path]} { fail "no values at $path" }
    set file [open $path]
    set values [split [string trim [read $file]] \n]
    close $file
    if {[lindex $values 0] ne "row,where,value,unit,netlist"} { fail "$path does not start with the values' header" }
    set other [dict create]
    foreach line [lrange $values 1 end] {
        set cells [csv::split $line]
        if {[llength $cells] != 5} { fail "$path: cannot read '$line'" }
        dict set other [lindex $cells 0] [lindex $cells 1] [figure [lindex $cells 2]]
    }
    lappend titles $title
    lappend sources "the column \"$title\" from $column_label"
    lappend others $other
}
if {$columns ne {}} {
    foreach path {signoff/cistemp.limits.toml signoff/cistemp.toml} {
        set file [open $path]
        set text [read $file]
        close $file
        foreach block [split [regsub -all {\n(?=\[)} $text "\x01"] \x01] {
            if {[string match {\[\[spec\]\]*} $block] && [regexp -line {^name = "([^"]+)"} $block -> name]
                    && [regexp -line {^about = "([^"]+)"} $block -> about]} {
                dict set names $about $name
            }
        }
    }
}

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
