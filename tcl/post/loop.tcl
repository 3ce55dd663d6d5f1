source [file join [file dirname [info script]] common.tcl]

# wrdata gives frequency and real part, then frequency and imaginary part, for each case of the deck. The
# arguments name the cases in the deck's order, and a deck with one case needs no name.
set cases $argv
set columns [read_columns [run_file loop.txt]]
if {[llength $columns] % 4 != 0} {
    error "loop.txt has [llength $columns] columns, not groups of frequency, real part, frequency and imaginary part"
}
set count [expr {[llength $columns] / 4}]
if {[llength $cases] == 0 && $count != 1} {
    error "loop.txt holds $count cases and none is named"
}
if {[llength $cases] != 0 && [llength $cases] != $count} {
    error "loop.txt holds $count cases against [llength $cases] names"
}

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
