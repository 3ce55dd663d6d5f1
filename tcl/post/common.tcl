lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require nouba::measure
namespace import ::nouba::measure::*

proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set" }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Rows of a windows file written by bench/stimulus.tcl, comments dropped
proc window_rows {path} {
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} { error "no rows in $path" }
    return $rows
}
