source [file join [file dirname [info script]] common.tcl]

# Error limit of the specification's error row, in V
set limit 4e-3

# Each follower's span is taken around the middle of its range.
lassign [read_columns [run_file range.txt]] inputs errors
lassign [error_span $inputs $errors 1.0 $limit] follower_bottom follower_top
lassign [read_columns [run_file range_low.txt]] inputs_low errors_low
lassign [error_span $inputs_low $errors_low 0.5 $limit] twin_bottom twin_top

foreach {name value sweep} [list follower_bottom $follower_bottom $inputs follower_top $follower_top $inputs \
        twin_bottom $twin_bottom $inputs_low twin_top $twin_top $inputs_low] {
    if {$value == [lindex $sweep 0] || $value == [lindex $sweep end]} {
        puts "note: $name stops at the end of the sweep, so the span reaches at least that far"
    }
    figure ${name}_mv [expr {1e3 * $value}]
}
figure overlap_mv [expr {1e3 * ($twin_top - $follower_bottom)}]
