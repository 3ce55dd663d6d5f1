source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file ac.txt]]
set freqs [lindex $columns 0]
set magnitude [lindex $columns 1]

figure [variant_name peaking_db] [peaking_db $freqs $magnitude]
figure [variant_name bw_mhz] [expr {1e-6 * [bandwidth $freqs $magnitude]}]
