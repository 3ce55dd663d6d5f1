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

# The twin's benches pass "low" as their first argument, and their figures carry _low before the unit
# (peaking_low_db, gain_low), so that no figure of the twin shares a name with one of the follower.
set variant ""
if {[lindex $argv 0] eq "low"} {
    set variant _low
    set argv [lrange $argv 1 end]
}
proc variant_name {name} {
    global variant
    if {$variant eq ""} { return $name }
    set split [string last _ $name]
    if {$split < 0} { return $name$variant }
    return "[string range $name 0 [expr {$split - 1}]]${variant}[string range $name $split end]"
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

# Cases in a file of column groups, each width columns wide, checked against the case names that the post was
# given in the deck's order; a file of one case needs no name
proc case_count {name columns width layout cases} {
    if {[llength $columns] % $width != 0} {
        error "$name has [llength $columns] columns, not $layout"
    }
    set count [expr {[llength $columns] / $width}]
    if {[llength $cases] == 0 && $count != 1} {
        error "$name holds $count cases and none is named"
    }
    if {[llength $cases] != 0 && [llength $cases] != $count} {
        error "$name holds $count cases against [llength $cases] names"
    }
    return $count
}
