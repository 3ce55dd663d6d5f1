source [file join [file dirname [info script]] common.tcl]

# wrdata gives frequency and real part, then frequency and imaginary part, for each case of the deck, and the
# arguments name the cases.
set cases $argv
set columns [read_columns [run_file loop.txt]]
set count [case_count loop.txt $columns 4 "groups of frequency, real part, frequency and imaginary part" $cases]

# Each case is printed, and the row's figure is the smallest margin.
set margins {}
for {set i 0} {$i < $count} {incr i} {
    set group [lrange $columns [expr {4 * $i}] [expr {4 * $i + 3}]]
    set margin [phase_margin [lindex $group 0] [lindex $group 1] [lindex $group 3]]
    if {[llength $cases] != 0} {
        figure [variant_name phase_margin_[lindex $cases $i]_deg] $margin
    }
    lappend margins $margin
}
figure [variant_name phase_margin_deg] [tcl::mathfunc::min {*}$margins]
