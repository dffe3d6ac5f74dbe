# Procedures shared by tools/datasheet_table.tcl and tools/readme_results.tcl, which each define fail.

package require csv

# A figure to five significant digits, as signoff's own table prints it
proc figure {value} {
    if {[string is double -strict $value]} { return [format %.5g $value] }
    return $value
}

# Values of a values.csv, by row name and corner
proc read_values {path} {
    if {![file readable $path]} { fail "no values at $path" }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path does not start with the values' header" }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set cells [csv::split $line]
        if {[llength $cells] != 5} { fail "$path: cannot read '$line'" }
        dict set values [lindex $cells 0] [lindex $cells 1] [figure [lindex $cells 2]]
    }
    return $values
}

# The name and figure of each row, from the [[spec]] entries of the configuration and its lock.
proc read_figures {paths} {
    set figures [dict create]
    foreach path $paths {
        if {![file readable $path]} { fail "no configuration $path" }
        set file [open $path]
        set text [read $file]
        close $file
        foreach block [split [regsub -all {\n(?=\[)} $text "\x01"] \x01] {
            if {![string match {\[\[spec\]\]*} $block]} continue
            if {[regexp -line {^name = "([^"]+)"} $block -> name] && [regexp -line {^figure = "([^"]+)"} $block -> figure]
                    && [regexp -line {^about = "([^"]+)"} $block -> about]} {
                dict set figures $about [list $name $figure]
            }
        }
    }
    return $figures
}
