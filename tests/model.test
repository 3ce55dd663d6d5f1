package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require nouba::model

set cases [file join $root tests cases]

proc pairs_within {expected actual} {
    foreach want $expected got $actual {
        lassign $want value tolerance
        if {$got eq "" || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch pairs pairs_within

# FIT_RESULTS

# The source has offset -4 mV, gain 1.0046, rout 25 Ohm, f0 = 5 MHz and Q = 0.3, and is read across
# 1 MOhm and 20 pF, so the fit must take out the divider and the pole that the load adds.
test results-1 {a source read across the tester load} -body {
    set fit [::nouba::model::fit_results $cases fit_]
    lmap key {offset gain rout f0 q} {dict get $fit $key}
} -match pairs -result {{-0.004 1e-9} {1.0046 1e-9} {25.0 1e-3} {5e6 50} {0.3 1e-5}}

test results-2 {a load step that raises the pad fails} -body {
    ::nouba::model::fit_results $cases fit_reversed_
} -returnCodes error -match glob -result {*not credible}

test results-4 {a single-pole response keeps the static fit and reports the dynamics unfitted} -body {
    set fit [::nouba::model::fit_results $cases fit_first_order_]
    list {*}[lmap key {offset gain rout} {format %.6g [dict get $fit $key]}] [dict exists $fit f0] \
        [string match "*lies outside*" [dict get $fit dynamics]]
} -result {-0.004 1.0046 25 0 1}

test results-5 {a fitted response reports no dynamics message} -body {
    dict get [::nouba::model::fit_results $cases fit_] dynamics
} -result {}

test bandwidth-1 {a single pole at 3 MHz gets the shape's -3 dB point at 3 MHz} -body {
    set equivalent [::nouba::model::bandwidth_equivalent $cases fit_first_order_]
    lassign [::nouba::measure::second_order 3e6 [dict get $equivalent f0] [dict get $equivalent q]] re im
    list [format %.3g [dict get $equivalent bandwidth]] [format %.4f [expr {hypot($re, $im)}]] \
        [dict get $equivalent q]
} -result {3e+06 0.7071 0.01}

test bandwidth-2 {the same pole at half the frequency halves f0} -setup {
    set scaled [file join [::tcltest::temporaryDirectory] scaled]
    file mkdir $scaled
    set rows {}
    foreach {f re im} [join [lmap line [split [string trim [::nouba::model::ReadFile \
            [file join $cases fit_first_order_ac.txt]]] \n] {string trim $line}]] {
        lappend rows [format "%.9e %s %s" [expr {$f / 2.0}] $re $im]
    }
    ::nouba::model::WriteFile [file join $scaled ac.txt] "[join $rows \n]\n"
} -body {
    set full [dict get [::nouba::model::bandwidth_equivalent $cases fit_first_order_] f0]
    set half [dict get [::nouba::model::bandwidth_equivalent $scaled] f0]
    format %.4f [expr {$half / $full}]
} -cleanup {
    file delete -force $scaled
} -result 0.5000

test bandwidth-3 {a missing response fails} -body {
    ::nouba::model::bandwidth_equivalent $cases absent_
} -returnCodes error -match glob -result {*no such file*}

test results-3 {missing result files fail} -body {
    ::nouba::model::fit_results $cases absent_
} -returnCodes error -match glob -result {*no such file*}

# WRITE_PARAMETERS

test card-1 {the parameters become a model card} -setup {
    set path [makeFile {} card.inc]
} -body {
    ::nouba::model::write_parameters $path {offset -0.004 gain 1.0046 rout 25 f0 5e6 q 0.3 fit_rms 0}
    string trim [viewFile card.inc]
} -cleanup {
    removeFile card.inc
} -result {.model nouba_fitted nouba_buffer offset=-0.004 gain=1.0046 rout=25 f0=5000000 q=0.3}

test card-2 {a missing parameter fails} -body {
    ::nouba::model::write_parameters [file join [temporaryDirectory] card.inc] {offset 0 gain 1 rout 25 f0 5e6}
} -returnCodes error -match glob -result {*key "q" not known*}

# CHARACTERISE

test characterise-1 {without the simulator's files the characterisation fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    ::nouba::model::characterise [file join [temporaryDirectory] characterise]
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

# FOLLOWERS

test follower-1 {each follower is observed in its own mode over its own range} -body {
    lmap name {nmos low} {
        set settings [::nouba::model::follower $name]
        list [dict get $settings mode] [dict get $settings from] [dict get $settings to]
    }
} -result {{1 0.8 1.2} {3 0.2 0.8}}

test follower-2 {an unknown follower fails before anything runs} -body {
    ::nouba::model::characterise [file join [temporaryDirectory] characterise] "" "" pmos
} -returnCodes error -result {unknown follower "pmos", expected one of: nmos, low}

cleanupTests
