#!/usr/bin/env tclsh
# Copies the specification table of a sign-off run into README.md, between the results markers, with a
# column from a run of every block from its schematic (signoff sim --schematic) where one is given, read
# at the corner of the sign-off run's worst.
# Usage: tclsh tools/readme_results.tcl RUN_LABEL [TABLE [SCHEMATIC_LABEL SCHEMATIC_VALUES]]
# TABLE defaults to build/signoff/cistemp/spec/table.md, which `signoff run signoff/cistemp.toml` writes.

proc fail {message} {
    puts stderr "readme_results: $message"
    exit 1
}

lassign $argv label table schematic_label schematic_values
if {$label eq {} || ($schematic_label ne {} && $schematic_values eq {})} {
    puts stderr "usage: readme_results.tcl RUN_LABEL \[TABLE \[SCHEMATIC_LABEL SCHEMATIC_VALUES\]\]"
    exit 2
}
if {$table eq {}} { set table build/signoff/cistemp/spec/table.md }
if {![file readable $table]} { fail "no table at $table" }
set file [open $table]
set lines [split [string trim [read $file]] \n]
close $file
if {![string match "| Row |*" [lindex $lines 0]]} { fail "$table does not start with the table's header" }

# Values of the schematic run, by row name and corner; rows by their about text, from the configuration
set schematic [dict create]
set names [dict create]
if {$schematic_values ne {}} {
    if {![file readable $schematic_values]} { fail "no values at $schematic_values" }
    set file [open $schematic_values]
    set values [split [string trim [read $file]] \n]
    close $file
    if {[lindex $values 0] ne "row,where,value,unit,netlist"} { fail "$schematic_values does not start with the values' header" }
    foreach line [lrange $values 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != 5} { fail "$schematic_values: cannot read '$line'" }
        dict set schematic [lindex $cells 0] [lindex $cells 1] [lindex $cells 2]
    }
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
    if {$schematic_label eq {}} {
        lappend rows $line
        continue
    }
    lassign $cells row limit worst unit where least greatest status
    if {$row eq "Row"} {
        set other "From the schematics"
    } elseif {[string match ---* $row]} {
        set other "---"
    } else {
        if {![dict exists $names $row]} { fail "row '$row' is in no \[\[spec\]\] of the configuration" }
        set name [dict get $names $row]
        set other [expr {[dict exists $schematic $name $where] ? [dict get $schematic $name $where] : "—"}]
    }
    lappend rows "| [join [linsert $cells 3 $other] { | }] |"
}

set file [open README.md]
set readme [read $file]
close $file
set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { fail "README.md has no results markers" }
set source "spec/table.md of $label[expr {$schematic_label ne {} ? ", with the schematic column from $schematic_label" : {}}]"
set block "$begin\nCopied by tools/readme_results.tcl from $source.\n\n[join $rows \n]\n"
set readme "[string range $readme 0 [expr {$first - 1}]]$block[string range $readme $last end]"
set file [open README.md w]
puts -nonewline $file $readme
close $file
