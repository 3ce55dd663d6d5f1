source [file join [file dirname [info script]] common.tcl]

# ac.txt holds a frequency and magnitude pair for each case of the deck, and the arguments name the cases.
set cases $argv
set columns [read_columns [run_file ac.txt]]
set count [case_count ac.txt $columns 2 "frequency and magnitude pairs" $cases]

# PEAKING AND BANDWIDTH
# Each case is printed, and the row's figures are the largest peaking and the lowest bandwidth.
set peaks {}
set bandwidths {}
for {set i 0} {$i < $count} {incr i} {
    set freqs [lindex $columns [expr {2 * $i}]]
    set magnitude [lindex $columns [expr {2 * $i + 1}]]
    set peak [peaking_db $freqs $magnitude]
    set bandwidth [expr {1e-6 * [bandwidth $freqs $magnitude]}]
    if {[llength $cases] != 0} {
        set case [lindex $cases $i]
        figure [variant_name peaking_${case}_db] $peak
        figure [variant_name bw_${case}_mhz] $bandwidth
    }
    lappend peaks $peak
    lappend bandwidths $bandwidth
}
figure [variant_name peaking_db] [tcl::mathfunc::max {*}$peaks]
figure [variant_name bw_mhz] [tcl::mathfunc::min {*}$bandwidths]
