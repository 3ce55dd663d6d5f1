package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require nouba::logic
namespace import ::nouba::logic::*

set cases [file join $root tests cases]
set columns {time tck update sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force
    pulldown pad in0 in1 in2 sense in3 in4 in5 in6}
set channel_levels {0.85 1.0 1.15 0.95 0.25 0.4 0.55 0.7}

# The plan of the logic_*.txt cases: words 9, 25, 29, 18 and 5 at 10 MHz from RST_N released at 200 ns
proc case_setup {} {
    set stimulus [stimulus {{100e-9 1 {9 25 29 18 5}}} 200e-9 2e-9]
    return [dict merge $stimulus [dict create vdd 1.8 release 200e-9 offset -1e-3 gain 0.998 \
        offset_low 2e-3 gain_low 0.995 tolerance 1.5e-3 settle 5e-9 read [read_words $::channel_levels]]]
}

proc check_case {name} {
    set traces [read_traces [file join $::cases $name] $::columns]
    return [check_register $traces [case_setup]]
}

proc counts {result} {
    set list {}
    foreach key {failures exclusive gap late pad hiz decode} {
        lappend list $key [dict get $result $key]
    }
    return $list
}

# DECODE

test decode-1 {each mode closes its own lines on the selected channel} -body {
    list [word_lines 9] [word_lines 18] [word_lines 27] [word_lines 23]
} -result {{0 1 0 0 0 0 0 0 1 0 1 0 0} {0 0 1 0 0 0 0 0 0 0 0 1 0} {0 0 0 1 0 0 0 0 0 1 1 0 0} {0 0 0 0 0 0 0 1 0 0 0 1 0}}

test decode-2 {mode 0 gives Hi-Z on every channel code} -body {
    set levels {}
    for {set word 0} {$word < 8} {incr word} {
        lappend levels [word_lines $word] [word_hiz $word]
    }
    lsort -unique $levels
} -result {{0 0 0 0 0 0 0 0 0 0 0 0 1} 1}

test decode-3 {modes 1 to 3 on channels 4 to 7 select IN3 to IN6 and are not Hi-Z} -body {
    set found {}
    foreach word {12 15 20 23 28 31} {
        lappend found [lsearch [lrange [word_lines $word] 0 7] 1] [word_hiz $word]
    }
    set found
} -result {4 0 7 0 4 0 7 0 4 0 7 0}

test decode-4 {a word outside 0 to 31 fails} -body {
    word_lines 32
} -returnCodes error -result {"32" is not a register word (0 to 31)}

test decode-5 {every word closes one channel or none, one of the mode lines or none, never force with
        the output switch or the pull-down with a channel} -body {
    set bad {}
    for {set word 0} {$word < 32} {incr word} {
        set levels [word_lines $word]
        set channels [tcl::mathop::+ {*}[lrange $levels 0 7]]
        lassign [lrange $levels 8 end] observe low output force pulldown
        if {$channels > 1 || $observe + $low + $force > 1 || ($force && $output) ||
                ($pulldown && ($channels || $force)) || $output != ($observe || $low)} {
            lappend bad $word
        }
    }
    set bad
} -result {}

test read-1 {the pad is read where the channel lies in the range of the mode's follower} -body {
    read_words $channel_levels
} -result {8 9 10 11 28 29 30 31}

test read-2 {a level on the shared edge is read in both observe modes} -body {
    read_words {0.8 1.3 0.1 0.5 1.0 0.8 0.2 1.2}
} -result {8 12 13 15 24 27 29 30}

test read-3 {a wrong number of levels fails} -body {
    read_words {0.8 1.0}
} -returnCodes error -result {read_words: 2 channel levels, expected 8}

# SEQUENCE

test sequence-1 {every word follows every preload} -body {
    set preloads {0 9 18}
    set sequence [cover_sequence $preloads 5]
    set seen {}
    set previous 5
    foreach word $sequence {
        if {$previous in $preloads} {
            lappend seen "$previous $word"
        }
        set previous $word
    }
    list [llength [lsort -unique $seen]] [expr {[llength $sequence] < 3 * 32 * 2}]
} -result {96 1}

test sequence-2 {no preloads fails} -body {
    cover_sequence {} 0
} -returnCodes error -result {cover_sequence: no preloads}

# STIMULUS

test stimulus-1 {applying edges come after five shift cycles, one per UPDATE cycle} -body {
    set stimulus [stimulus {{100e-9 2 {9 18}}} 200e-9 2e-9]
    set times {}
    foreach edge [dict get $stimulus edges] {
        lappend times [format %.1f [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1]
    }
    list $times [format %.1f [expr {[dict get $stimulus end] * 1e9}]]
} -result {{850.0 9 950.0 9 1550.0 18 1650.0 18} 2700.0}

test stimulus-dwell {TCK rests for the dwell after a rested word only} -body {
    set stimulus [stimulus {{100e-9 1 {9 18 17}}} 200e-9 2e-9 1e-6 {9 29}]
    set times {}
    foreach edge [dict get $stimulus edges] {
        lappend times [format %.1f [expr {[lindex $edge 0] * 1e9}]]
    }
    set times
} -result {850.0 2450.0 3050.0}

test stimulus-2 {TDI carries the word least significant bit first} -body {
    set stimulus [stimulus {{100e-9 1 {9}}} 200e-9 2e-9]
    set rises {}
    foreach corner [dict get $stimulus tdi] {
        lassign $corner time level
        lappend rises [format %.1f [expr {$time * 1e9}]] $level
    }
    set rises
} -result {0.0 0 300.0 0 302.0 1 400.0 1 402.0 0 600.0 0 602.0 1 700.0 1 702.0 0}

test stimulus-3 {UPDATE brackets the applying edge by a quarter period} -body {
    set stimulus [stimulus {{1e-6 1 {3}}} 200e-9 2e-9]
    set times {}
    foreach corner [lrange [dict get $stimulus update] 1 end] {
        lappend times [format %.1f [expr {[lindex $corner 0] * 1e9}]]
    }
    list $times [format %.1f [expr {[lindex [dict get $stimulus edges] 0 0] * 1e9}]]
} -result {{5950.0 5952.0 7450.0 7452.0} 6700.0}

test stimulus-4 {a period too short for the edges fails} -body {
    stimulus {{10e-9 1 {3}}} 200e-9 2e-9
} -returnCodes error -match glob -result {*too short*}

# TRACES

test traces-1 {columns are read by name} -body {
    set traces [read_traces [file join $cases logic_good.txt] $columns]
    list [llength [dict get $traces time]] [lindex [dict get $traces pulldown] 0] [lindex [dict get $traces in6] end]
} -result {165 1.8000000000e+00 7.0000000000e-01}

test traces-2 {a missing file fails} -body {
    read_traces [file join $cases absent.txt] $columns
} -returnCodes error -match glob -result {*no such file*}

test traces-3 {a garbled field fails with its line} -body {
    read_traces [file join $cases logic_garbled.txt] $columns
} -returnCodes error -match glob -result {*line 4: "1.8O00000000e+00" is not a number}

test traces-4 {a column out of place fails} -body {
    read_traces [file join $cases logic_good.txt] [lreplace $columns 1 2 update tck]
} -returnCodes error -match glob -result {*column "v(tck)" where "update" was expected}

test traces-5 {a file in another layout fails} -body {
    read_traces [file join $cases settle_rise.txt] $columns
} -returnCodes error -match glob -result {*has the columns*}

test crossings-1 {crossings are interpolated in both directions} -body {
    set found {}
    foreach crossing [crossings {0 1 2 3 4} {0 0.4 1.6 1.8 0.2} 0.9] {
        lappend found [format %.4f [lindex $crossing 0]] [lindex $crossing 1]
    }
    set found
} -result {1.4167 1 3.5625 0}

# CHECKS

test check-1 {a register with its gap passes} -body {
    set result [check_case logic_good.txt]
    list [counts $result] [dict get $result words] [dict get $result applied] [dict get $result pad_readings] \
        [dict get $result pad_readings_low]
} -result {{failures 0 exclusive 0 gap 0 late 0 pad 0 hiz 0 decode 0} 5 5 1 1}

test check-2 {the gap reads from the applying edge to the first closing line} -body {
    format %.3f [expr {1e9 * [dict get [check_case logic_good.txt] gap_smallest]}]
} -result 51.000

test check-3 {lines that close on the applying edge fail once each} -body {
    counts [check_case logic_no_gap.txt]
} -result {failures 8 exclusive 0 gap 8 late 0 pad 0 hiz 0 decode 0}

test check-4 {two channels selected at once fail} -body {
    counts [check_case logic_overlap.txt]
} -result {failures 1 exclusive 1 gap 0 late 0 pad 0 hiz 0 decode 0}

test check-5 {a line that closes 20 ns after its edge fails} -body {
    counts [check_case logic_late.txt]
} -result {failures 1 exclusive 0 gap 0 late 1 pad 0 hiz 0 decode 0}

test check-6 {a pad 2 mV off through the twin fails and one 1 mV off through the follower passes} -body {
    set result [check_case logic_pad.txt]
    list [counts $result] [format %.4f [expr {1e3 * [dict get $result pad_worst]}]] \
        [format %.4f [expr {1e3 * [dict get $result pad_worst_low]}]]
} -result {{failures 1 exclusive 0 gap 0 late 0 pad 1 hiz 0 decode 0} 1.0000 2.0000}

test check-7 {a Hi-Z word that selects a channel fails} -body {
    counts [check_case logic_hiz.txt]
} -result {failures 1 exclusive 0 gap 0 late 0 pad 0 hiz 1 decode 0}

test check-11 {an output switch that opens between the two observe modes fails} -body {
    counts [check_case logic_kept.txt]
} -result {failures 1 exclusive 0 gap 1 late 0 pad 0 hiz 0 decode 0}

test check-8 {a transient that stopped early fails} -body {
    check_case logic_short.txt
} -returnCodes error -match glob -result {*transient stopped*}

test check-9 {a missing applying edge fails} -body {
    set traces [read_traces [file join $cases logic_good.txt] $columns]
    set setup [case_setup]
    dict set setup edges [lrange [dict get $setup edges] 0 end-1]
    check_register $traces $setup
} -returnCodes error -result {check_register: 5 applying edges in the traces, 4 in the stimulus}

test check-10 {a missing trace fails} -body {
    set traces [read_traces [file join $cases logic_good.txt] $columns]
    check_register [dict remove $traces pad] [case_setup]
} -returnCodes error -result {check_register: no trace pad}

cleanupTests
