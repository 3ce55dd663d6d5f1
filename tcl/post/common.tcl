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

# Value of a sampled signal at a time, by linear interpolation
proc sample_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the simulated span"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}
