source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file correction.txt]]
set inputs [lindex $columns 0]
set pad [lindex $columns 1]

foreach level {0.8 0.9 1.1 1.2} {
    set reading($level) [value_at $inputs $pad $level]
}
lassign [two_point 0.8 $reading(0.8) 1.2 $reading(1.2)] gain offset
figure gain $gain
figure offset_mv [expr {1e3 * $offset}]
figure residual_mv [expr {1e3 * [residual_worst {0.9 1.1} [list $reading(0.9) $reading(1.1)] $gain $offset]}]
