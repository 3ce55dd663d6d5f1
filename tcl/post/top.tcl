source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file top.txt]]
set times [lindex $columns 0]
set channels {in0 in1 in2 sense in3 in4 in5 in6}
set names [list pad {*}[lmap channel $channels {string cat $channel _source}] {*}$channels \
    drive_current pad_current]
if {[llength $columns] != 2 * [llength $names]} {
    error "top.txt has [llength $columns] columns, expected [expr {2 * [llength $names]}]"
}
set index 1
foreach name $names {
    set signal($name) [lindex $columns $index]
    incr index 2
}

# Channel source resistance of the testbench fixture
set source_ohm 10e3

# OBSERVE AND FORCE READINGS
set worst 0.0
set observed 0
set charge_worst 0.0
set charges 0
set force_worst 0.0
set gap_worst 0.0
set rows [window_rows [file join [file dirname [info script]] .. .. bench top_windows.txt]]
foreach row $rows {
    lassign $row name kind time node
    switch -- $kind {
        observe {
            set error [expr {[value_at $times $signal(pad) $time] - [value_at $times $signal($node) $time]}]
            puts [format "%s: pad minus %s %.3f mV" $name $node [expr {1e3 * $error}]]
            if {abs($error) > abs($worst)} { set worst $error }
            incr observed
        }
        force {
            set error [expr {[value_at $times $signal($node) $time] - [value_at $times $signal(pad) $time]}]
            puts [format "%s: %s minus pad %.3f mV" $name $node [expr {1e3 * $error}]]
            if {abs($error) > abs($force_worst)} { set force_worst $error }
        }
        gap {
            # The tester keeps driving while the channel changes, so any current here is a short.
            set stop $node
            foreach t $times current $signal(drive_current) {
                if {$t >= $time && $t <= $stop && abs($current) > abs($gap_worst)} { set gap_worst $current }
            }
        }
        charge {
            lassign [lrange $row 2 end] start stop node
            set charge [drawn_charge $times $signal(${node}_source) $signal($node) $source_ohm $start $stop]
            figure ${name}_pc [expr {1e12 * $charge}]
            if {abs($charge) > abs($charge_worst)} { set charge_worst $charge }
            incr charges
        }
        hiz {
            set hiz_current [value_at $times $signal(pad_current) $time]
        }
        end {
            if {[lindex $times end] < $time} { error "the transient stopped at [lindex $times end] s" }
        }
        default { error "unknown window kind $kind" }
    }
}

# Each channel is observed once by each follower.
if {$observed != 2 * [llength $channels]} { error "$observed observe readings, expected [expr {2 * [llength $channels]}]" }
if {$charges != $observed} { error "$charges charge readings for $observed observe readings" }
if {![info exists hiz_current]} { error "no Hi-Z reading" }

# The function rows bound the error's magnitude, so the worst reading is printed without its sign.
puts [format "worst reading: %.3f mV" [expr {1e3 * $worst}]]
figure error_worst_mv [expr {1e3 * abs($worst)}]
figure force_error_mv [expr {1e3 * $force_worst}]
figure force_gap_ua [expr {1e6 * abs($gap_worst)}]
figure hiz_leak_na [expr {1e9 * abs($hiz_current)}]
figure charge_worst_pc [expr {1e12 * $charge_worst}]
