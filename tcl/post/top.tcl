source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file top.txt]]
set times [lindex $columns 0]
set index 1
foreach name {pad in0_source in1_source in2_source sense_source in0 in1 in2 sense drive_current pad_current} {
    set signal($name) [lindex $columns $index]
    incr index 2
}

# Channel source resistance of the testbench fixture
set source_ohm 10e3

# OBSERVE AND FORCE READINGS
set worst 0.0
set charge_worst 0.0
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
        }
        hiz {
            set hiz_current [value_at $times $signal(pad_current) $time]
        }
        reserved {
            set reserved_current [value_at $times $signal(pad_current) $time]
        }
        end {
            if {[lindex $times end] < $time} { error "the transient stopped at [lindex $times end] s" }
        }
        default { error "unknown window kind $kind" }
    }
}
if {![info exists hiz_current]} { error "no Hi-Z reading" }
if {![info exists reserved_current]} { error "no reading with a reserved channel code" }
if {$charge_worst == 0.0} { error "no charge reading" }

figure error_worst_mv [expr {1e3 * $worst}]
figure force_error_mv [expr {1e3 * $force_worst}]
figure force_gap_ua [expr {1e6 * abs($gap_worst)}]
figure hiz_leak_na [expr {1e9 * abs($hiz_current)}]
figure reserved_pad_na [expr {1e9 * abs($reserved_current)}]
figure charge_worst_pc [expr {1e12 * $charge_worst}]
