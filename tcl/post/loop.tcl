source [file join [file dirname [info script]] common.tcl]

# wrdata gives frequency and real part, then frequency and imaginary part
set columns [read_columns [run_file loop.txt]]
figure [variant_name phase_margin_deg] [phase_margin [lindex $columns 0] [lindex $columns 1] [lindex $columns 3]]
