#!/usr/bin/env tclsh
# Writes the specification table of doc/datasheet.md, between its spec markers, from the table.md of a
# sign-off run and, for each further column, the values.csv of another run, read at the corner of the
# sign-off run's worst.
# Usage: tclsh tools/datasheet_table.tcl RUN_LABEL TABLE [TITLE LABEL VALUES]...

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

source [file join [file dirname [info script]] spec_tables.tcl]

set columns [lrange $argv 2 end]
lassign $argv label table
if {$label eq {} || $table eq {} || [llength $columns] % 3 != 0} {
    puts stderr "usage: datasheet_table.tcl RUN_LABEL TABLE \[TITLE LABEL VALUES\]..."
    exit 2
}

# Rows of a table.md, by their first column: {limit worst unit where status}
proc read_table {path} {
    if {![file readable $path]} { fail "no table at $path" }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {![string match "| Row |*" [lindex $lines 0]]} { fail "$path does not start with the table's header" }
    set rows [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} { fail "$path: cannot read '$line'" }
        lassign $cells row limit worst unit where least greatest status
        dict set rows $row [list $limit $worst $unit $where $status]
    }
    return $rows
}

# Benches whose netlist holds the drawn arrays
set with_array {function current spread wide zoom supply noise settle model loops fc_kick}

proc source_of {figure} {
    global with_array
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model     { return "model, parameters from transistors" }
        sequencer { return "RTL in Icarus" }
        flow      { return "routed sequencer, OpenSTA" }
        seq_cosim { return "RTL in ngspice through d_cosim, kit cells" }
    }
    if {$bench in $with_array} { return "transistors, both arrays extracted" }
    return "transistors, block alone"
}

set rows [read_table $table]
set figures [read_figures {signoff/cistemp.limits.toml signoff/cistemp.toml}]
set titles {}
set sources {}
set others {}
foreach {title column_label values} $columns {
    lappend titles $title
    lappend sources "the column \"$title\" from $column_label"
    lappend others [read_values $values]
}

set lines {}
lappend lines "Written by tools/datasheet_table.tcl from spec/table.md of $label[expr {$sources ne {} ? ", with [join $sources {, and }]" : {}}]."
lappend lines ""
lappend lines "| Row | Limit | Worst, sign-off run | [join [concat $titles {Unit Where From Status}] { | }] |"
lappend lines "|[string repeat ---| [expr {[llength $titles] + 7}]]"
dict for {row values} $rows {
    lassign $values limit worst unit where status
    if {![dict exists $figures $row]} { fail "row '$row' is in no \[\[spec\]\] of the configuration" }
    lassign [dict get $figures $row] name figure
    set source [source_of $figure]
    set cells [list $row $limit $worst]
    foreach other $others {
        lappend cells [expr {[dict exists $other $name $where] ? [dict get $other $name $where] : "—"}]
    }
    lappend lines "| [join [concat $cells [list $unit $where $source $status]] { | }] |"
}

set path doc/datasheet.md
if {![file readable $path]} { fail "no $path" }
set file [open $path]
set text [read $file]
close $file
set begin "<!-- spec begin -->"
set end "<!-- spec end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} { fail "$path has no spec markers" }
set text "[string range $text 0 [expr {$first - 1}]]$begin\n[join $lines \n]\n[string range $text $last end]"
set file [open $path w]
puts -nonewline $file $text
close $file
