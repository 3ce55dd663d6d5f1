source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file correction.txt]]
set inputs [lindex $columns 0]
set pad [lindex $columns 1]

# The tester's two points and the two checked between them. The twin's points sit inside its range at
# every corner, because a point at the range's edge moves every corrected reading by most of its error.
if {$variant eq ""} {
    lassign {0.8 1.2 {0.9 1.1}} low high checks
} else {
    lassign {0.2 0.7 {0.3 0.6}} low high checks
}
foreach level [list $low $high {*}$checks] {
    set reading($level) [value_at $inputs $pad $level]
}
lassign [two_point $low $reading($low) $high $reading($high)] gain offset
set readings {}
foreach level $checks {
    lappend readings $reading($level)
}
figure [variant_name gain] $gain
figure [variant_name offset_mv] [expr {1e3 * $offset}]

# The residual rows bound the error's magnitude, so the figure is printed without its sign.
set residual [residual_worst $checks $readings $gain $offset]
puts [format "worst residual: %.3f mV" [expr {1e3 * $residual}]]
figure [variant_name residual_mv] [expr {1e3 * abs($residual)}]
