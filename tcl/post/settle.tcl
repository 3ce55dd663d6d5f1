source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file settle.txt]]
set times [lindex $columns 0]
set pad [lindex $columns 1]

set windows {}
foreach row [window_rows [file join [file dirname [info script]] .. .. bench settle_windows.txt]] {
    lassign $row name start stop
    lappend windows [list $start $stop]
}
figure settle_ns [expr {1e9 * [settle_worst $times $pad $windows 1e-3]}]
