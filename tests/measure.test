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

# Expected results are {value tolerance}
proc within {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}
customMatch within within

proc pairs_within {expected actual} {
    foreach want $expected got $actual {
        if {$got eq "" || ![within $want $got]} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch pairs pairs_within

set pi [expr {acos(-1.0)}]

# READ_COLUMNS

test read-1 {a time trace gives two columns of every row} -body {
    set columns [case settle_rise.txt]
    list [llength $columns] [llength [lindex $columns 0]] \
        [expr {[lindex $columns 1 0] == 0.8}] [expr {[lindex $columns 0 end] == 3e-6}]
} -result {2 3001 1 1}

test read-2 {a complex trace gives three columns} -body {
    llength [case loop_two_pole.txt]
} -result 3

test read-3 {a missing file fails} -body {
    case absent.txt
} -returnCodes error -match glob -result {*no such file*}

test read-4 {a garbled field fails with its line} -body {
    case garbled.txt
} -returnCodes error -match glob -result {*line 2: "8.0O0000000e-01" is not a number}

test read-5 {rows of unequal length fail} -body {
    case ragged.txt
} -returnCodes error -match glob -result {*line 2 has 1 fields, expected 2}

test read-6 {an empty file fails} -body {
    case empty.txt
} -returnCodes error -match glob -result {*holds no data}

# LOGGED_FIGURES

set figures_log [file join [file dirname [file normalize [info script]]] cases figures.log]

test figures-1 {numeric figures in the order printed, other lines and NaN left out} -body {
    logged_figures $figures_log
} -result {error_peak_mv -1.20527 reset_unknowns 0 settle_ns 8.00246e+02 gain 1.00497}

test figures-2 {named figures come back in the order asked} -body {
    logged_figures $figures_log {gain error_peak_mv}
} -result {1.00497 -1.20527}

test figures-3 {a figure that the log does not print fails} -body {
    logged_figures $figures_log {gain label}
} -returnCodes error -match glob -result {*prints no label}

test figures-4 {a missing log fails} -body {
    logged_figures [file join [file dirname $figures_log] absent.log]
} -returnCodes error -match glob -result {*no such file*}

# SETTLE_TIME

# A step of 0.4 V with tau = 100 ns that starts 50 ns after t0 enters a 1 mV
# band at 50 ns + tau ln(400).
test settle-1 {rising first-order step} -body {
    lassign [case settle_rise.txt] times values
    settle_time $times $values 1e-6 1.2 1e-3
} -match within -result [list [expr {50e-9 + 100e-9 * log(400.0)}] 0.1e-9]

test settle-2 {falling first-order step enters through the upper edge} -body {
    lassign [case settle_fall.txt] times values
    settle_time $times $values 1e-6 0.8 1e-3
} -match within -result [list [expr {50e-9 + 100e-9 * log(400.0)}] 0.1e-9]

test settle-3 {a signal that leaves the band again settles at its last entry} -body {
    lassign [case settle_reentry.txt] times values
    settle_time $times $values 50e-9 1.0 0.01
} -match within -result [list [expr {(450.0 + 100.0 / 3.0 - 50.0) * 1e-9}] 1e-15]

test settle-4 {a signal already inside the band settles at once} -body {
    lassign [case settle_rise.txt] times values
    settle_time $times $values 2.9e-6 1.2 1e-3
} -result 0.0

test settle-5 {t0 outside the data fails} -body {
    lassign [case settle_rise.txt] times values
    settle_time $times $values 4e-6 1.2 1e-3
} -returnCodes error -match glob -result {*outside the data*}

test settle-6 {a signal outside the band at the last sample fails} -body {
    lassign [case settle_rise.txt] times values
    settle_time $times $values 1e-6 1.3 1e-3
} -returnCodes error -match glob -result {*last sample*}

# SETTLE_WORST

test worst-1 {slow step first: 0.4 V with tau = 150 ns} -body {
    lassign [case settle_slow_first.txt] times values
    settle_worst $times $values {{1e-6 3.4e-6} {3.5e-6 6e-6}} 1e-3
} -match within -result [list [expr {150e-9 * log(400.0)}] 0.2e-9]

test worst-2 {slow step last: 0.3 V with tau = 150 ns to its own final value} -body {
    lassign [case settle_slow_last.txt] times values
    settle_worst $times $values {{1e-6 3.4e-6} {3.5e-6 6e-6}} 1e-3
} -match within -result [list [expr {150e-9 * log(300.0)}] 0.2e-9]

test worst-3 {a window with no sample before its end fails} -body {
    lassign [case settle_slow_last.txt] times values
    settle_worst $times $values {{-2e-6 -1e-6}} 1e-3
} -returnCodes error -match glob -result {*no sample*}

# PEAKING_DB

# Low-pass peak Q / sqrt(1 - 1/(4 Q^2))
test peak-1 {second-order low-pass at Q = 1} -body {
    lassign [case lowpass_q1.txt] freqs mags
    peaking_db $freqs $mags
} -match within -result [list [expr {20.0 * log10(1.0 / sqrt(0.75))}] 1e-3]

# The follower peaks at x^2 = (sqrt(1 + 2a) - 1)/a with a = 1/Q^2, where
# |H|^2 = (1 + a x^2) / ((1 - x^2)^2 + a x^2).
proc follower_peak {q} {
    set a [expr {1.0 / ($q * $q)}]
    set u [expr {(sqrt(1.0 + 2.0 * $a) - 1.0) / $a}]
    return [expr {10.0 * log10((1.0 + $a * $u) / ((1.0 - $u) ** 2 + $a * $u))}]
}

test peak-2 {follower response at Q = 0.43, relative to its low-frequency gain} -body {
    lassign [case follower_q043.txt] freqs mags
    peaking_db $freqs $mags
} -match within -result [list [follower_peak 0.43] 1e-3]

test peak-3 {a response that never rises gives 0} -body {
    lassign [case lowpass_q05.txt] freqs mags
    peaking_db $freqs $mags
} -result 0.0

test peak-4 {empty lists fail} -body {
    peaking_db {} {}
} -returnCodes error -match glob -result {*empty*}

test peak-5 {unequal lists fail} -body {
    peaking_db {1 2 3} {1 1}
} -returnCodes error -match glob -result {*3 abscissae against 2 values*}

test peak-6 {a non-positive magnitude fails} -body {
    peaking_db {1 2 3} {1 0 1}
} -returnCodes error -match glob -result {*not positive*}

# BANDWIDTH

test bandwidth-1 {first-order low-pass at 2 MHz} -body {
    lassign [case first_order.txt] freqs mags
    bandwidth $freqs $mags
} -match within -result {2e6 2e3}

# Half power of the follower at x^2 = ((2 + a) + sqrt((2 + a)^2 + 4)) / 2
test bandwidth-2 {follower response at Q = 0.35} -body {
    lassign [case follower_q035.txt] freqs mags
    bandwidth $freqs $mags
} -match within -result [list [expr {
    1e6 * sqrt((2.0 + 1.0 / 0.35 ** 2 + sqrt((2.0 + 1.0 / 0.35 ** 2) ** 2 + 4.0)) / 2.0)
}] 2e3]

test bandwidth-3 {a response that never falls 3 dB fails} -body {
    lassign [case flat.txt] freqs mags
    bandwidth $freqs $mags
} -returnCodes error -match glob -result {*never falls 3 dB*}

# PHASE_MARGIN

# |T| = 1 where (1 + y/p1^2)(1 + y/p2^2) = A0^2 with y = f^2
proc two_pole_margin {} {
    set a [expr {1.0 / (1e3 ** 2 * 1e6 ** 2)}]
    set b [expr {1.0 / 1e3 ** 2 + 1.0 / 1e6 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    return [expr {180.0 - (atan($crossover / 1e3) + atan($crossover / 1e6)) * 180.0 / acos(-1.0)}]
}

test margin-1 {two-pole loop} -body {
    lassign [case loop_two_pole.txt] freqs re im
    phase_margin $freqs $re $im
} -match within -result [list [two_pole_margin] 0.01]

test margin-2 {delayed loop with its phase unwrapped past -180 degrees} -body {
    lassign [case loop_delay.txt] freqs re im
    phase_margin $freqs $re $im
} -match within -result [list [expr {
    180.0 - atan(sqrt(100.0 ** 2 - 1.0)) * 180.0 / $pi - 360.0 * 1e4 * sqrt(100.0 ** 2 - 1.0) * 500e-9
}] 0.01]

test margin-3 {a loop gain that starts below 1 fails} -body {
    lassign [case loop_below.txt] freqs re im
    phase_margin $freqs $re $im
} -returnCodes error -match glob -result {*starts below 1*}

test margin-4 {a loop gain that never crosses 1 fails} -body {
    lassign [case loop_short.txt] freqs re im
    phase_margin $freqs $re $im
} -returnCodes error -match glob -result {*never crosses 1*}

# TWO-POINT CORRECTION

# The die has 7.3 mV of offset and a gain of 0.9962.
test correct-1 {two points of a linear die} -body {
    lassign [case dc_linear.txt] xs ys
    two_point [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
} -match pairs -result {{0.9962 1e-12} {0.0073 1e-12}}

test correct-2 {correction returns the input} -body {
    correct [expr {0.9962 * 1.05 + 0.0073}] 0.9962 0.0073
} -match within -result {1.05 1e-12}

test correct-3 {a linear die leaves no residual} -body {
    lassign [case dc_linear.txt] xs ys
    lassign [two_point [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]] gain offset
    residual_worst $xs $ys $gain $offset
} -match within -result {0.0 1e-12}

# Curvature c (x - 1)^2 lifts both end points by 0.04 c, so the fit keeps the
# gain, takes 0.04 c into the offset and leaves -0.04 c / gain at 1.0 V.
test correct-4 {two points of a curved die} -body {
    lassign [case dc_curved.txt] xs ys
    two_point [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
} -match pairs -result {{0.9962 1e-12} {0.0079 1e-12}}

test correct-5 {a curved die leaves its residual at mid-range} -body {
    lassign [case dc_curved.txt] xs ys
    lassign [two_point [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]] gain offset
    residual_worst $xs $ys $gain $offset
} -match within -result [list [expr {-0.04 * 0.015 / 0.9962}] 1e-12]

test correct-6 {points at the same input fail} -body {
    two_point 1.0 1.0 1.0 1.1
} -returnCodes error -match glob -result {*both points at x = 1.0}

test correct-7 {a zero gain fails} -body {
    correct 1.0 0 0.0073
} -returnCodes error -match glob -result {*gain is zero*}

# RESIDUAL_WORST

set inputs {0.8 0.9 1.0 1.1 1.2}

proc offsets {inputs errors} {
    return [lmap x $inputs e $errors {expr {$x + $e}}]
}

test residual-1 {the larger error is negative} -body {
    residual_worst $inputs [offsets $inputs {0 0.5e-3 -0.8e-3 0.2e-3 0}] 1.0 0.0
} -match within -result {-0.8e-3 1e-12}

test residual-2 {the larger error is positive} -body {
    residual_worst $inputs [offsets $inputs {0 0.9e-3 -0.4e-3 0 0}] 1.0 0.0
} -match within -result {0.9e-3 1e-12}

test residual-3 {the larger error is positive and comes last} -body {
    residual_worst $inputs [offsets $inputs {-0.4e-3 0 0 0 0.9e-3}] 1.0 0.0
} -match within -result {0.9e-3 1e-12}

test residual-4 {the larger error is negative and comes first} -body {
    residual_worst $inputs [offsets $inputs {-0.8e-3 0 0 0 0.5e-3}] 1.0 0.0
} -match within -result {-0.8e-3 1e-12}

test residual-5 {the residual is taken after correction} -body {
    residual_worst {0.8 1.2} [list [expr {0.9962 * 0.8 + 0.0073 + 1e-3}] [expr {0.9962 * 1.2 + 0.0073}]] 0.9962 0.0073
} -match within -result [list [expr {1e-3 / 0.9962}] 1e-12]

# VALUE_AT

test value-1 {a value between samples is interpolated} -body {
    value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9
} -match within -result {2.0 1e-12}

test value-2 {a time outside the trace fails} -body {
    value_at {0 1e-9} {0.0 1.0} 2e-9
} -returnCodes error -match glob -result {*outside the simulated span}

# OVERSHOOT

test overshoot-1 {the peak above the final value of a step} -body {
    lassign [case overshoot_step.txt] times values
    overshoot $times $values 100e-9 1e-6
} -match within -result {0.05 1e-9}

test overshoot-2 {a window that holds only the settled part gives zero} -body {
    lassign [case overshoot_step.txt] times values
    overshoot $times $values 500e-9 1e-6
} -match within -result {0.0 1e-12}

test overshoot-3 {a falling step with no excursion below its end gives zero} -body {
    lassign [case settle_fall.txt] times values
    overshoot $times $values 1e-6 3e-6
} -match within -result {0.0 1e-12}

test overshoot-4 {a falling step that dips 50 mV below its end} -body {
    lassign [case overshoot_step.txt] times values
    overshoot $times [lmap v $values {expr {2.0 - $v}}] 100e-9 1e-6
} -match within -result {0.05 1e-9}

test overshoot-5 {a window with no samples fails} -body {
    overshoot {0 1e-9} {0.0 1.0} 2e-9 3e-9
} -returnCodes error -match glob -result {*outside the simulated span}

# EXCURSION

test excursion-1 {an overshoot past the end counts as in overshoot} -body {
    lassign [case overshoot_step.txt] times values
    excursion $times $values 0 1e-6
} -match within -result {0.05 1e-9}

test excursion-2 {a falling step that kicks 130 mV up before it falls} -body {
    lassign [case kick_step.txt] times values
    list [excursion $times $values 0 1e-6] [overshoot $times $values 0 1e-6]
} -match pairs -result {{0.13 1e-9} {0.0 1e-12}}

test excursion-3 {the same kick mirrored into a rising step} -body {
    lassign [case kick_step.txt] times values
    excursion $times [lmap v $values {expr {1.0 - $v}}] 0 1e-6
} -match within -result {0.13 1e-9}

test excursion-4 {a window after the kick holds no excursion} -body {
    lassign [case kick_step.txt] times values
    excursion $times $values 300e-9 1e-6
} -match within -result {0.0 1e-12}

test excursion-5 {a window outside the trace fails} -body {
    lassign [case kick_step.txt] times values
    excursion $times $values 0 2e-6
} -returnCodes error -match glob -result {*outside the simulated span}

# DRAWN_CHARGE

test charge-1 {an RC recharge of 0.1 V through 10 kohm with tau 100 ns draws 1 pC} -body {
    lassign [case charge_rc.txt] times source node
    drawn_charge $times $source $node 10e3 0 2e-6
} -match within -result {1e-12 5e-15}

test charge-2 {a node at its source draws nothing} -body {
    lassign [case charge_rc.txt] times source node
    drawn_charge $times $source $source 10e3 0 2e-6
} -match within -result {0.0 1e-20}

test charge-3 {a resistance of zero fails} -body {
    lassign [case charge_rc.txt] times source node
    drawn_charge $times $source $node 0 0 2e-6
} -returnCodes error -match glob -result {*not positive}

test charge-4 {a garbled trace fails before any reading} -body {
    lassign [case garbled.txt] times values
    drawn_charge $times $values $values 10e3 0 1e-6
} -returnCodes error -match glob -result {*is not a number}

test charge-5 {start and stop swapped fail} -body {
    lassign [case charge_rc.txt] times source node
    drawn_charge $times $source $node 10e3 2e-6 0
} -returnCodes error -match glob -result {*no sample between*}

test charge-6 {a node pulled above its source draws a negative charge} -body {
    lassign [case charge_rc.txt] times source node
    drawn_charge $times [lmap v $source {expr {-$v}}] [lmap v $node {expr {-$v}}] 10e3 0 2e-6
} -match within -result {-1e-12 5e-15}

# CAPACITANCE

test capacitance-1 {10 pF in parallel with 1 Mohm reads 10 pF from the imaginary part alone} -body {
    lassign [case admittance_parallel.txt] freqs re im
    capacitance $freqs $im
} -match within -result {10e-12 1e-16}

test capacitance-2 {the current of a reversed ammeter fails as not capacitive} -body {
    lassign [case admittance_parallel.txt] freqs re im
    capacitance $freqs [lmap value $im {expr {-$value}}]
} -returnCodes error -match glob -result {*is not capacitive}

test capacitance-3 {the real part in place of the imaginary one fails} -body {
    lassign [case admittance_parallel.txt] freqs re im
    capacitance $freqs $re
} -returnCodes error -match glob -result {*not capacitive over the span}

test capacitance-4 {10 pF behind 2 Mohm falls between 1 kHz and 10 kHz and fails} -body {
    lassign [case admittance_series.txt] freqs re im
    capacitance $freqs $im
} -returnCodes error -match glob -result {*at 10000.0 Hz against 9.845e-12 F*}

test capacitance-5 {the same pin with a loose tolerance reads its 1 kHz value} -body {
    lassign [case admittance_series.txt] freqs re im
    capacitance $freqs $im 0.8
} -match within -result {9.8445e-12 1e-15}

test capacitance-6 {frequencies that fall fail} -body {
    lassign [case admittance_parallel.txt] freqs re im
    capacitance [lreverse $freqs] [lreverse $im]
} -returnCodes error -match glob -result {*do not rise at 1000.0 Hz}

test capacitance-7 {one frequency fails} -body {
    capacitance {1e3} {6.283185307e-08}
} -returnCodes error -match glob -result {*at least 2 are needed}

test capacitance-8 {a garbled current fails} -body {
    capacitance {1e3 1e4} {6.28e-08 6.28e-O7}
} -returnCodes error -match glob -result {*"6.28e-O7" is not a number}

test capacitance-9 {unequal lists fail} -body {
    capacitance {1e3 1e4} {6.28e-08}
} -returnCodes error -match glob -result {*2 abscissae against 1 values}

# WORST_NAMED

test named-1 {the larger magnitude wins when it is negative and comes last} -body {
    worst_named {a 0.4 b -1.2 c 0.9}
} -result {b -1.2}

test named-2 {the larger magnitude wins when it is positive and comes first} -body {
    worst_named {b 1.2 a -0.4 c -0.9}
} -result {b 1.2}

test named-3 {a left-out figure is passed over even when it is the largest} -body {
    worst_named {a 0.4 b -1.2 c 0.9} {b}
} -result {c 0.9}

test named-4 {a name to leave out that is not there fails} -body {
    worst_named {a 0.4 b -1.2} {d}
} -returnCodes error -match glob -result {*no figure d to leave out}

test named-5 {a garbled value fails, also one left out} -body {
    worst_named {a 0.4 b 1.2x} {b}
} -returnCodes error -match glob -result {*"1.2x" is not a number}

test named-6 {no figures left fails} -body {
    worst_named {a 0.4} {a}
} -returnCodes error -match glob -result {*no figures}

test named-7 {an odd list fails} -body {
    worst_named {a 0.4 b}
} -returnCodes error -match glob -result {*not a list of names and values}

# FIT_LINE

test line-1 {a linear die gives its gain and offset} -body {
    lassign [case dc_linear.txt] xs ys
    fit_line $xs $ys
} -match pairs -result {{0.9962 1e-12} {0.0073 1e-12}}

# Curvature c (x - 1)^2 over 0.8 to 1.2 V in 10 mV steps adds c times its mean, 0.014 V^2, to the
# offset and leaves the gain, because the inputs are symmetric about 1.0 V.
test line-2 {a curved die keeps its gain and shifts its offset by the mean curvature} -body {
    lassign [case dc_curved.txt] xs ys
    fit_line $xs $ys
} -match pairs -result {{0.9962 1e-12} {0.00751 1e-12}}

test line-3 {an inverting line at uneven inputs} -body {
    lassign [case line_inverting.txt] xs ys
    fit_line $xs $ys
} -match pairs -result {{-1.75 1e-12} {0.042 1e-12}}

test line-4 {residuals of the curved die at 0.8, 1.0 and 1.2 V} -body {
    lassign [case dc_curved.txt] xs ys
    lassign [fit_line $xs $ys] gain offset
    set residuals [line_residuals $xs $ys $gain $offset]
    list [lindex $residuals 0] [lindex $residuals 20] [lindex $residuals end]
} -match pairs -result {{0.00039 1e-12} {-0.00021 1e-12} {0.00039 1e-12}}

# The line closest in the worst case to x^2 over 0 to 1 is x - 1/8, which misses by 1/8 at 0, 1/2 and 1.
test minimax-1 {x squared over 0 to 1 gives x - 1/8} -body {
    set xs {}
    for {set i 0} {$i <= 100} {incr i} { lappend xs [expr {$i / 100.0}] }
    fit_line_minimax $xs [lmap x $xs {expr {$x * $x}}]
} -match pairs -result {{1.0 1e-9} {-0.125 1e-9}}

test minimax-2 {the same points in the other order give the same line} -body {
    set xs {}
    for {set i 100} {$i >= 0} {incr i -1} { lappend xs [expr {$i / 100.0}] }
    fit_line_minimax $xs [lmap x $xs {expr {$x * $x}}]
} -match pairs -result {{1.0 1e-9} {-0.125 1e-9}}

# The curved die's residuals run from 0 at 1.0 V to 0.6 mV at the ends; the best line centres them.
test minimax-3 {the curved die keeps its gain and misses by half its curvature} -body {
    lassign [case dc_curved.txt] xs ys
    lassign [fit_line_minimax $xs $ys] gain offset
    set worst [tcl::mathfunc::max {*}[lmap r [line_residuals $xs $ys $gain $offset] {expr {abs($r)}}]]
    list $gain $offset $worst
} -match pairs -result {{0.9962 1e-9} {0.0076 1e-9} {0.0003 1e-9}}

test minimax-4 {a garbled value fails} -body {
    fit_line_minimax {0.8 1.0 1.2} {0.8 1.O 1.2}
} -returnCodes error -match glob -result {fit_line: "1.O" is not a number}

test line-5 {a missing file fails} -body {
    fit_line {*}[case absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test line-6 {a garbled file fails} -body {
    fit_line {*}[case garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test line-7 {a garbled value fails} -body {
    fit_line {0.8 1.0 1.2} {0.8 1.O 1.2}
} -returnCodes error -match glob -result {fit_line: "1.O" is not a number}

test line-8 {two points are too few} -body {
    fit_line {0.8 1.2} {0.8 1.2}
} -returnCodes error -match glob -result {*2 points, at least 3*}

test line-9 {points at one input fail} -body {
    fit_line {1.0 1.0 1.0} {0.9 1.0 1.1}
} -returnCodes error -match glob -result {*every point is at x = 1.0}

test line-10 {an empty file fails} -body {
    fit_line {*}[case empty.txt]
} -returnCodes error -match glob -result {*holds no data}

# FIT_SECOND_ORDER

# At f0 the response is (1 + j/Q) / (j/Q) = 1 - jQ.
test second-1 {the response at f0} -body {
    second_order 6.2e6 6.2e6 0.58
} -match pairs -result {{1.0 1e-12} {-0.58 1e-12}}

test second-2 {well above f0 the zero leaves a 20 dB per decade slope} -body {
    lassign [second_order 6.2e9 6.2e6 0.58] re im
    expr {hypot($re, $im)}
} -match within -result [list [expr {1.0 / (1000.0 * 0.58)}] 1e-6]

test fit-1 {magnitude alone, f0 = 1 MHz, Q = 0.43, gain 0.97} -body {
    lassign [case follower_q043.txt] freqs mags
    set fit [fit_second_order $freqs $mags]
    list [dict get $fit f0] [dict get $fit q] [dict get $fit gain] [dict get $fit rms]
} -match pairs -result {{1e6 10} {0.43 1e-5} {0.97 1e-6} {0.0 1e-6}}

test fit-2 {a complex response, f0 = 6.2 MHz, Q = 0.58, gain 0.995} -body {
    lassign [case follower_complex.txt] freqs re im
    set fit [fit_second_order $freqs {*}[polar $re $im]]
    list [dict get $fit f0] [dict get $fit q] [dict get $fit gain] [dict get $fit rms]
} -match pairs -result {{6.2e6 62} {0.58 1e-5} {0.995 1e-6} {0.0 1e-6}}

test fit-3 {magnitude and phase, f0 = 4.7 MHz, Q = 1.3} -body {
    lassign [case follower_polar.txt] freqs mags - phases
    set fit [fit_second_order $freqs $mags $phases]
    list [dict get $fit f0] [dict get $fit q]
} -match pairs -result {{4.7e6 47} {1.3 1e-5}}

test fit-4 {a response with its phase negated does not fit} -body {
    lassign [case follower_polar.txt] freqs mags - phases
    if {[catch {fit_second_order $freqs $mags [lmap phase $phases {expr {-$phase}}]} fit]} {
        return rejected
    }
    expr {[dict get $fit rms] > 0.1 ? "rejected" : "fitted"}
} -result rejected

test fit-5 {a first-order response has no second-order fit} -body {
    lassign [case first_order.txt] freqs mags
    fit_second_order $freqs $mags
} -returnCodes error -match glob -result {*outside*}

test fit-6 {a response that stays flat over the data fails} -body {
    lassign [case flat.txt] freqs mags
    fit_second_order $freqs $mags
} -returnCodes error -match glob -result {*outside*}

test fit-7 {four points are too few} -body {
    lassign [case follower_q043.txt] freqs mags
    fit_second_order [lrange $freqs 0 3] [lrange $mags 0 3]
} -returnCodes error -match glob -result {*4 points, at least 5*}

test fit-8 {a missing file fails} -body {
    fit_second_order {*}[case absent.txt]
} -returnCodes error -match glob -result {*no such file*}

test fit-9 {a garbled file fails} -body {
    fit_second_order {*}[case garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test fit-10 {a garbled magnitude fails} -body {
    fit_second_order {1e3 1e4 1e5 1e6 1e7} {1 1 nan 1 0.5}
} -returnCodes error -match glob -result {*"nan" is not a number}

test fit-11 {an empty file fails} -body {
    fit_second_order {*}[case empty.txt]
} -returnCodes error -match glob -result {*holds no data}

test fit-12 {falling frequencies fail} -body {
    lassign [case follower_q043.txt] freqs mags
    fit_second_order [lreverse $freqs] [lreverse $mags]
} -returnCodes error -match glob -result {*do not rise*}

# ERROR_SPAN

set sweep {0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}

test span-1 {the follower's span ends where its error reaches -4 mV below and +4 mV above} -body {
    lassign [case span_follower.txt] inputs errors
    error_span $inputs $errors 1.0 4e-3
} -match pairs -result {{0.7 1e-6} {1.2 1e-6}}

test span-2 {the twin's span ends where its error reaches +4 mV below and -4 mV above} -body {
    lassign [case span_twin.txt] inputs errors
    error_span $inputs $errors 0.5 4e-3
} -match pairs -result {{0.15 1e-6} {0.75 1e-6}}

test span-3 {each end is interpolated between the last sample inside and the first outside} -body {
    error_span $sweep {-0.020 -0.008 -0.002 -0.001 0 0.001 0.002 0.003 0.006 0.012} 1.0 4e-3
} -match pairs -result [list [list [expr {0.7 - 0.1 / 3}] 1e-9] [list [expr {1.2 + 0.1 / 3}] 1e-9]]

test span-4 {the same errors with their signs and places swapped give other ends} -body {
    error_span $sweep {0.009 0.005 0.003 0.001 0 -0.001 -0.003 -0.005 -0.009 -0.020} 1.0 4e-3
} -match pairs -result {{0.65 1e-9} {1.15 1e-9}}

test span-5 {an error that comes back inside beyond an excursion does not extend the span} -body {
    error_span $sweep {0 0 0.010 0 0 0 0 0 -0.010 0} 1.0 4e-3
} -match pairs -result [list [list [expr {0.7 + 0.1 * 0.6}] 1e-9] [list [expr {1.2 + 0.1 * 0.4}] 1e-9]]

test span-6 {a span that reaches the sweep's ends stops there} -body {
    error_span $sweep {0 0 0 0 0 0 0 0 0 0.003} 1.0 4e-3
} -result {0.5 1.4}

test span-7 {the sample nearest the center starts the span} -body {
    error_span $sweep {0.010 0.010 0.010 0 0 0.010 0.010 0.010 0.010 0.010} 0.94 4e-3
} -match pairs -result {{0.76 1e-9} {0.94 1e-9}}

test span-8 {an error outside the limit at the sample nearest the center fails} -body {
    error_span $sweep {0 0 0 0 0 0.005 0 0 0 0} 0.96 4e-3
} -returnCodes error -match glob -result {*at 1.0 is outside*}

test span-9 {a center outside the sweep fails} -body {
    error_span $sweep {0 0 0 0 0 0 0 0 0 0} 1.5 4e-3
} -returnCodes error -match glob -result {*lies outside the sweep*}

test span-10 {empty lists fail} -body {
    error_span {} {} 1.0 4e-3
} -returnCodes error -match glob -result {*empty data}

test span-11 {unequal lists fail} -body {
    error_span $sweep {0 0 0} 1.0 4e-3
} -returnCodes error -match glob -result {*10 abscissae against 3 values}

test span-12 {a garbled error fails} -body {
    error_span $sweep {0 0 0 0 0 0 0.0O1 0 0 0} 1.0 4e-3
} -returnCodes error -match glob -result {*"0.0O1" is not a number}

test span-13 {a NaN error fails} -body {
    error_span $sweep {0 0 0 0 0 0 NaN 0 0 0} 1.0 4e-3
} -returnCodes error -match glob -result {*"NaN" is not a number}

test span-14 {a sweep that does not rise fails} -body {
    error_span [lreverse $sweep] {0 0 0 0 0 0 0 0 0 0} 1.0 4e-3
} -returnCodes error -match glob -result {*does not rise*}

test span-15 {a limit that is not positive fails} -body {
    error_span $sweep {0 0 0 0 0 0 0 0 0 0} 1.0 0
} -returnCodes error -match glob -result {*not positive}

test span-16 {a missing file fails} -body {
    error_span {*}[case absent.txt] 1.0 4e-3
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
