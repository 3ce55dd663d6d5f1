source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file settle.txt]]
set times [lindex $columns 0]
set pad [lindex $columns 1]

set windows {}
set hiz ""
# The windows file may be given, as the 1 MHz crossing run does; paths are from the project's root.
set windows_file [lindex $argv 0]
if {$windows_file eq ""} { set windows_file [file join [file dirname [info script]] .. .. bench settle_windows.txt] }
# A window may give a name of its own as a fourth field, under which its overshoot past the final value and its
# excursion outside the span of the step, which also counts a kick against the step, are printed.
set overshoots {}
foreach row [window_rows $windows_file] {
    lassign $row name start stop overshoot
    lappend windows [list $start $stop]
    if {$name eq "hiz_to_observe"} { set hiz [list $start $stop] }
    if {$overshoot ne ""} { lappend overshoots $overshoot $start $stop }
}
if {$hiz eq ""} { error "$windows_file has no hiz_to_observe window" }

figure [variant_name settle_ns] [expr {1e9 * [settle_worst $times $pad $windows 1e-3]}]
figure [variant_name hiz_settle_ns] [expr {1e9 * [settle_worst $times $pad [list $hiz] 1e-3]}]
figure [variant_name hiz_overshoot_mv] [expr {1e3 * [overshoot $times $pad {*}$hiz]}]
foreach {name start stop} $overshoots {
    figure [variant_name ${name}_overshoot_mv] [expr {1e3 * [overshoot $times $pad $start $stop]}]
    figure [variant_name ${name}_excursion_mv] [expr {1e3 * [excursion $times $pad $start $stop]}]
}
