source [file join [file dirname [info script]] common.tcl]

set columns [read_columns [run_file charge.txt]]
set times [lindex $columns 0]
set channels {in0 in1 in2 sense in3 known}
set names [list pad {*}[concat {*}[lmap channel $channels {list ${channel}_source $channel}]]]
if {[llength $columns] != [llength $names] + 1} {
    error "charge.txt has [llength $columns] columns, expected [expr {[llength $names] + 1}]"
}
foreach name $names column [lrange $columns 1 end] {
    set signal($name) $column
}

# Channel source resistance of the testbench fixture
set source_ohm 10e3

# A node still moving at the end of its window would leave part of its charge out. A held transition may
# wake a follower that never settles outside its range, so it gets a note instead.
set settled_span 300e-9
set settled_tolerance 0.5e-3

set charges [dict create]
set held {}
set known 0
foreach row [window_rows [file join [file dirname [info script]] .. .. bench charge_windows.txt]] {
    lassign $row name kind start stop node
    switch -- $kind {
        charge - held {
            if {![info exists signal($node)]} { error "$name: no trace of $node" }
            set last [value_at $times $signal($node) $stop]
            set moved 0.0
            foreach t $times v $signal($node) {
                if {$t >= $stop - $settled_span && $t <= $stop && abs($v - $last) > abs($moved)} {
                    set moved [expr {$v - $last}]
                }
            }
            if {abs($moved) > $settled_tolerance} {
                set message [format "%s: %s moves by %.2f mV in the last %.0f ns of its window" \
                    $name $node [expr {1e3 * $moved}] [expr {1e9 * $settled_span}]]
                if {$kind eq "charge"} { error $message }
                puts "note: $message"
            }
            set charge [drawn_charge $times $signal(${node}_source) $signal($node) $source_ohm $start $stop]
            dict set charges $name $charge
            if {$kind eq "held"} { lappend held $name }
            figure ${name}_pc [expr {1e12 * $charge}]
        }
        known {
            set charge [drawn_charge $times $signal(${node}_source) $signal($node) $source_ohm $start $stop]
            if {abs($charge - 1e-12) > 5e-15} {
                error [format "the 1 pC check reads %.4f pC" [expr {1e12 * $charge}]]
            }
            incr known
        }
        setup {}
        end {
            if {[lindex $times end] < $start} { error "the transient stopped at [lindex $times end] s" }
        }
        default { error "unknown window kind $kind" }
    }
}

if {$known != 1} { error "$known checks of a known charge, expected 1" }

# A follower woken outside its own range is printed but left out of the row.
lassign [worst_named $charges $held] worst charge
puts "largest charge: $worst"
figure connect_charge_pc [expr {1e12 * abs($charge)}]
