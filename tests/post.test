package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require nouba::measure
namespace import ::nouba::measure::*

set cases [file join $root tests cases]

proc case {name} {
    return [read_columns [file join $::cases $name]]
}

# Runs a post script of tcl/post on a run folder that holds the files given as name and rows, and returns
# its figures as a dict
proc run_post {script files args} {
    set folder [makeDirectory post_run]
    foreach file [glob -nocomplain -directory $folder *] { file delete $file }
    foreach {name rows} $files {
        set handle [open [file join $folder $name] w]
        foreach row $rows { puts $handle [join $row " "] }
        close $handle
    }
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $::root tcl post $script] {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# Rows of wrdata's layout from lists of columns
proc rows_of {columns} {
    set rows {}
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        lappend rows [lmap column $columns {lindex $column $i}]
    }
    return $rows
}

proc within {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

proc follower_peak {q} {
    set a [expr {1.0 / ($q * $q)}]
    set u [expr {(sqrt(1.0 + 2.0 * $a) - 1.0) / $a}]
    return [expr {10.0 * log10((1.0 + $a * $u) / ((1.0 - $u) ** 2 + $a * $u))}]
}

# Half power of the follower with f0 at 1 MHz, in MHz
proc follower_bandwidth {q} {
    set a [expr {1.0 / ($q * $q)}]
    return [expr {sqrt((2.0 + $a + sqrt((2.0 + $a) ** 2 + 4.0)) / 2.0)}]
}

# Phase margin of A0 / ((1 + j f/1 kHz) (1 + j f/1 MHz))
proc two_pole_margin {gain} {
    set a [expr {1.0 / (1e3 ** 2 * 1e6 ** 2)}]
    set b [expr {1.0 / 1e3 ** 2 + 1.0 / 1e6 ** 2}]
    set c [expr {1.0 - $gain ** 2}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    return [expr {180.0 - (atan($crossover / 1e3) + atan($crossover / 1e6)) * 180.0 / acos(-1.0)}]
}

lassign [case follower_q043.txt] frequencies q043
lassign [case follower_q035.txt] - q035

# AC POST

foreach {order first second} {1 q043 q035 2 q035 q043} {
    test ac-$order "the largest peaking and the lowest bandwidth over two cases, $first first" -body {
        set figures [run_post ac.tcl [list ac.txt [rows_of [list $frequencies [set $first] $frequencies [set $second]]]] \
            $first $second]
        list [within [list [follower_peak 0.43] 1e-3] [dict get $figures peaking_db]] \
            [within [list [follower_bandwidth 0.43] 2e-3] [dict get $figures bw_mhz]] \
            [within [list [follower_peak 0.35] 1e-3] [dict get $figures peaking_q035_db]] \
            [within [list [follower_bandwidth 0.35] 2e-3] [dict get $figures bw_q035_mhz]]
    } -result {1 1 1 1}
}

test ac-3 {one case needs no name} -body {
    set figures [run_post ac.tcl [list ac.txt [rows_of [list $frequencies $q035]]]]
    list [dict keys $figures] [within [list [follower_peak 0.35] 1e-3] [dict get $figures peaking_db]]
} -result {{peaking_db bw_mhz} 1}

test ac-4 {cases without names fail} -body {
    run_post ac.tcl [list ac.txt [rows_of [list $frequencies $q043 $frequencies $q035]]]
} -returnCodes error -match glob -result {*holds 2 cases and none is named*}

test ac-5 {more names than cases fail} -body {
    run_post ac.tcl [list ac.txt [rows_of [list $frequencies $q043 $frequencies $q035]]] a b c
} -returnCodes error -match glob -result {*holds 2 cases against 3 names*}

test ac-6 {a column without its frequency fails} -body {
    run_post ac.tcl [list ac.txt [rows_of [list $frequencies $q043 $q035]]] a b
} -returnCodes error -match glob -result {*not frequency and magnitude pairs*}

test ac-7 {a missing file fails} -body {
    run_post ac.tcl {} a
} -returnCodes error -match glob -result {*no such file*}

# LOOP POST

lassign [case loop_two_pole.txt] loop_frequencies loop_real loop_imag
set half_real [lmap value $loop_real {expr {$value / 2.0}}]
set half_imag [lmap value $loop_imag {expr {$value / 2.0}}]
set full [list $loop_frequencies $loop_real $loop_frequencies $loop_imag]
set half [list $loop_frequencies $half_real $loop_frequencies $half_imag]

foreach {order first second} {1 full half 2 half full} {
    test loop-$order "the smallest margin over two openings, $first first" -body {
        set figures [run_post loop.tcl [list loop.txt [rows_of [concat [set $first] [set $second]]]] $first $second]
        list [within [list [two_pole_margin 1000.0] 0.01] [dict get $figures phase_margin_deg]] \
            [within [list [two_pole_margin 500.0] 0.01] [dict get $figures phase_margin_half_deg]]
    } -result {1 1}
}

test loop-3 {columns that are not groups of four fail} -body {
    run_post loop.tcl [list loop.txt [rows_of [list $loop_frequencies $loop_real $loop_imag]]]
} -returnCodes error -match glob -result {*not groups of frequency*}

test loop-4 {cases without names fail} -body {
    run_post loop.tcl [list loop.txt [rows_of [concat $full $half]]]
} -returnCodes error -match glob -result {*holds 2 cases and none is named*}

test loop-5 {a garbled value fails} -body {
    set rows [rows_of $full]
    lset rows 10 1 nan
    run_post loop.tcl [list loop.txt $rows]
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
