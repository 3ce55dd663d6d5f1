package require Tcl 8.6

namespace eval ::nouba::measure {
    namespace export read_columns settle_time settle_worst peaking_db \
        bandwidth phase_margin two_point correct residual_worst \
        value_at overshoot excursion drawn_charge fit_line fit_line_minimax line_residuals polar \
        second_order fit_second_order logged_figures error_span capacitance worst_named
}

# HELPERS

proc ::nouba::measure::CheckPair {name xs ys} {
    if {[llength $xs] == 0} {
        error "$name: empty data"
    }
    if {[llength $xs] != [llength $ys]} {
        error "$name: [llength $xs] abscissae against [llength $ys] values"
    }
}

proc ::nouba::measure::Interpolate {x0 y0 x1 y1 y} {
    if {$y1 == $y0} {
        return $x0
    }
    return [expr {$x0 + ($y - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

proc ::nouba::measure::Decibel {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

proc ::nouba::measure::CheckMagnitudes {name freqs mags} {
    CheckPair $name $freqs $mags
    foreach f $freqs m $mags {
        if {$f <= 0} {
            error "$name: frequency $f is not positive"
        }
        if {$m <= 0} {
            error "$name: magnitude $m at $f Hz is not positive"
        }
    }
}

# FILE INPUT

proc ::nouba::measure::read_columns {path} {
    if {![file isfile $path]} {
        error "read_columns: no such file $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set columns {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            # NaN passes string is double, so it is rejected by comparison
            if {![string is double -strict $field] || $field != $field} {
                error "read_columns: $path line $number: \"$field\" is not a number"
            }
        }
        if {$width == 0} {
            set width [llength $fields]
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "read_columns: $path line $number has [llength $fields] fields, expected $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [expr {double([lindex $fields $i])}]
        }
    }
    if {$width == 0} {
        error "read_columns: $path holds no data"
    }
    return $columns
}

# Figures that a log prints as "name = number", as a dict in the order printed. With names, the values
# of those figures in that order, and an error for any that the log does not print.
proc ::nouba::measure::logged_figures {path {names {}}} {
    if {![file isfile $path]} {
        error "logged_figures: no such file $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value] && $value == $value} {
            dict set figures $name $value
        }
    }
    if {[llength $names] == 0} {
        return $figures
    }
    return [lmap name $names {
        if {![dict exists $figures $name]} {
            error "logged_figures: $path prints no $name"
        }
        dict get $figures $name
    }]
}

# SETTLING

proc ::nouba::measure::settle_time {times values t0 final tol} {
    CheckPair settle_time $times $values
    if {$tol <= 0} {
        error "settle_time: tolerance $tol is not positive"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t0 > $last} {
        error "settle_time: t0 $t0 lies outside the data ($first to $last)"
    }
    set deviation [expr {[lindex $values end] - $final}]
    if {abs($deviation) > $tol} {
        error "settle_time: signal is $deviation from its final value at the last sample, outside $tol"
    }

    # Walk back to the last sample outside the band
    set index [expr {[llength $values] - 1}]
    while {$index > 0} {
        set previous [expr {$index - 1}]
        set v [lindex $values $previous]
        if {abs($v - $final) > $tol} {
            break
        }
        set index $previous
    }
    if {$index == 0} {
        return 0.0
    }

    # Entry into the band between the outside sample and the next one
    set outside [expr {$index - 1}]
    set v0 [lindex $values $outside]
    set edge [expr {$v0 > $final ? $final + $tol : $final - $tol}]
    set entry [Interpolate [lindex $times $outside] $v0 \
        [lindex $times $index] [lindex $values $index] $edge]
    return [expr {max(0.0, $entry - $t0)}]
}

proc ::nouba::measure::settle_worst {times values windows tol} {
    CheckPair settle_worst $times $values
    if {[llength $windows] == 0} {
        error "settle_worst: no windows"
    }
    set worst ""
    foreach window $windows {
        if {[llength $window] != 2} {
            error "settle_worst: window \"$window\" is not a {t0 t1} pair"
        }
        lassign $window t0 t1
        if {$t1 <= $t0} {
            error "settle_worst: window $t0 to $t1 is empty"
        }

        # Cut the trace at t1 so the final value is that of this step
        set end [expr {[llength $times] - 1}]
        while {$end >= 0 && [lindex $times $end] > $t1} {
            incr end -1
        }
        if {$end < 0} {
            error "settle_worst: no sample at or before $t1"
        }
        set slice [lrange $times 0 $end]
        set trace [lrange $values 0 $end]
        set time [settle_time $slice $trace $t0 [lindex $trace end] $tol]
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }
    return $worst
}

# FREQUENCY RESPONSE

proc ::nouba::measure::peaking_db {freqs mags} {
    CheckMagnitudes peaking_db $freqs $mags
    set reference [lindex $mags 0]
    set peak [tcl::mathfunc::max {*}$mags]
    if {$peak <= $reference} {
        return 0.0
    }
    return [Decibel [expr {$peak / $reference}]]
}

# The corner is taken at the half-power point, 1/sqrt(2) of the first point.
proc ::nouba::measure::bandwidth {freqs mags} {
    CheckMagnitudes bandwidth $freqs $mags
    set target [expr {-10.0 * log10(2.0)}]
    set reference [lindex $mags 0]
    set previousF [lindex $freqs 0]
    set previousDb 0.0
    foreach f [lrange $freqs 1 end] m [lrange $mags 1 end] {
        set db [Decibel [expr {$m / $reference}]]
        if {$db <= $target} {
            set logF [Interpolate [expr {log10($previousF)}] $previousDb \
                [expr {log10($f)}] $db $target]
            return [expr {10.0 ** $logF}]
        }
        set previousF $f
        set previousDb $db
    }
    error "bandwidth: response never falls 3 dB below its first point"
}

# The phase is unwrapped from the first point, so a loop with extra delay
# can report a margin below -180 degrees.
proc ::nouba::measure::phase_margin {freqs re im} {
    CheckPair phase_margin $freqs $re
    CheckPair phase_margin $freqs $im
    set pi [expr {acos(-1.0)}]

    set logF {}
    set db {}
    set phase {}
    set unwrapped 0.0
    set last ""
    foreach f $freqs x $re y $im {
        if {$f <= 0} {
            error "phase_margin: frequency $f is not positive"
        }
        set magnitude [expr {hypot($x, $y)}]
        if {$magnitude == 0} {
            error "phase_margin: loop gain is zero at $f Hz"
        }
        set angle [expr {atan2($y, $x)}]
        if {$last eq ""} {
            set unwrapped $angle
        } else {
            set step [expr {$angle - $last}]
            set step [expr {$step - 2.0 * $pi * round($step / (2.0 * $pi))}]
            set unwrapped [expr {$unwrapped + $step}]
        }
        set last $angle
        lappend logF [expr {log10($f)}]
        lappend db [Decibel $magnitude]
        lappend phase [expr {$unwrapped * 180.0 / $pi}]
    }

    if {[lindex $db 0] < 0} {
        error "phase_margin: |T| starts below 1"
    }
    for {set i 1} {$i < [llength $db]} {incr i} {
        set upper [lindex $db [expr {$i - 1}]]
        set lower [lindex $db $i]
        if {$upper >= 0 && $lower < 0} {
            set f0 [lindex $logF [expr {$i - 1}]]
            set f1 [lindex $logF $i]
            set crossing [Interpolate $f0 $upper $f1 $lower 0.0]
            set p0 [lindex $phase [expr {$i - 1}]]
            set p1 [lindex $phase $i]
            set angle [expr {$p0 + ($p1 - $p0) * ($crossing - $f0) / ($f1 - $f0)}]
            return [expr {180.0 + $angle}]
        }
    }
    error "phase_margin: |T| never crosses 1"
}

# TWO-POINT CORRECTION

proc ::nouba::measure::two_point {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        error "two_point: both points at x = $x1"
    }
    set gain [expr {double($y2 - $y1) / ($x2 - $x1)}]
    set offset [expr {$y1 - $gain * $x1}]
    return [list $gain $offset]
}

proc ::nouba::measure::correct {y gain offset} {
    if {$gain == 0} {
        error "correct: gain is zero"
    }
    return [expr {($y - $offset) / double($gain)}]
}

proc ::nouba::measure::residual_worst {xs ys gain offset} {
    CheckPair residual_worst $xs $ys
    set worst ""
    foreach x $xs y $ys {
        set residual [expr {[correct $y $gain $offset] - $x}]
        if {$worst eq "" || abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

# TRANSIENT READINGS

proc ::nouba::measure::value_at {times values time} {
    CheckPair value_at $times $values
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: time $time is outside the simulated span"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [Interpolate $v0 $t0 $v1 $t1 $time]
        }
    }
    return [lindex $values end]
}

# Largest excursion past the value at the window's end, in the direction of the step
proc ::nouba::measure::overshoot {times values start stop} {
    set initial [value_at $times $values $start]
    set final [value_at $times $values $stop]
    set sign [expr {$final >= $initial ? 1.0 : -1.0}]
    set peak ""
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        set excursion [expr {$sign * ($v - $final)}]
        if {$peak eq "" || $excursion > $peak} {
            set peak $excursion
        }
    }
    if {$peak eq ""} {
        error "overshoot: no sample between $start and $stop"
    }
    return [expr {max(0.0, $peak)}]
}

# Largest distance outside the band between the values at the window's start and end, in either direction,
# so that a kick against the step counts as well as an overshoot past its end
proc ::nouba::measure::excursion {times values start stop} {
    set initial [value_at $times $values $start]
    set final [value_at $times $values $stop]
    set low [expr {min($initial, $final)}]
    set high [expr {max($initial, $final)}]
    set peak 0.0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        set peak [expr {max($peak, $v - $high, $low - $v)}]
    }
    return $peak
}

# Charge that a source delivers through its resistance into a node from start to stop, less the
# steady current at stop over the same span, in C
proc ::nouba::measure::drawn_charge {times source node resistance start stop} {
    CheckPair drawn_charge $times $source
    CheckPair drawn_charge $times $node
    if {$resistance <= 0} {
        error "drawn_charge: resistance $resistance is not positive"
    }
    set steady [expr {([value_at $times $source $stop] - [value_at $times $node $stop]) / $resistance}]
    set charge 0.0
    set previous ""
    foreach t $times vs $source vn $node {
        if {$t < $start || $t > $stop} {
            continue
        }
        set current [expr {($vs - $vn) / $resistance - $steady}]
        if {$previous ne ""} {
            lassign $previous t0 i0
            set charge [expr {$charge + 0.5 * ($current + $i0) * ($t - $t0)}]
        }
        set previous [list $t $current]
    }
    if {$previous eq ""} {
        error "drawn_charge: no sample between $start and $stop"
    }
    return $charge
}

# LINE FIT

proc ::nouba::measure::CheckNumbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "$name: \"$value\" is not a number"
        }
    }
}

# Least-squares straight line, returned as {gain offset} like two_point
proc ::nouba::measure::fit_line {xs ys} {
    CheckPair fit_line $xs $ys
    CheckNumbers fit_line $xs
    CheckNumbers fit_line $ys
    set count [llength $xs]
    if {$count < 3} {
        error "fit_line: $count points, at least 3 are needed"
    }

    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "fit_line: every point is at x = [lindex $xs 0]"
    }
    set gain [expr {$sxy / $sxx}]
    return [list $gain [expr {$meanY - $gain * $meanX}]]
}

# Straight line with the smallest worst-case residual, as {gain offset}. For a given gain the best offset
# centres the residuals, and the worst residual is then convex in the gain, so a golden-section search
# from the least-squares gain finds it.
proc ::nouba::measure::fit_line_minimax {xs ys} {
    lassign [fit_line $xs $ys] gain
    set xMin [tcl::mathfunc::min {*}$xs]
    set xMax [tcl::mathfunc::max {*}$xs]
    set yMin [tcl::mathfunc::min {*}$ys]
    set yMax [tcl::mathfunc::max {*}$ys]
    # Any gain further from the least-squares one than the data's own slope span leaves a worse residual.
    set reach [expr {2.0 * ($yMax - $yMin) / ($xMax - $xMin) + 1e-12}]
    set low [expr {$gain - $reach}]
    set high [expr {$gain + $reach}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 200 && $high - $low > 1e-12 * max(1.0, abs($gain))} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [CenteredLine $xs $ys $left] 1] <= [lindex [CenteredLine $xs $ys $right] 1]} {
            set high $right
        } else {
            set low $left
        }
    }
    set gain [expr {($low + $high) / 2.0}]
    return [list $gain [lindex [CenteredLine $xs $ys $gain] 0]]
}

# Offset that centres the residuals of a line of the given gain, and the worst residual left
proc ::nouba::measure::CenteredLine {xs ys gain} {
    set residuals [lmap x $xs y $ys {expr {$y - $gain * $x}}]
    set top [tcl::mathfunc::max {*}$residuals]
    set bottom [tcl::mathfunc::min {*}$residuals]
    return [list [expr {($top + $bottom) / 2.0}] [expr {($top - $bottom) / 2.0}]]
}

proc ::nouba::measure::line_residuals {xs ys gain offset} {
    CheckPair line_residuals $xs $ys
    return [lmap x $xs y $ys {expr {$y - $offset - $gain * $x}}]
}

# SECOND-ORDER FIT

proc ::nouba::measure::polar {re im} {
    CheckPair polar $re $im
    set mags {}
    set phases {}
    foreach x $re y $im {
        lappend mags [expr {hypot($x, $y)}]
        lappend phases [expr {atan2($y, $x)}]
    }
    return [list $mags $phases]
}

# H(s) = (1 + s/(Q w0)) / (1 + s/(Q w0) + s^2/w0^2) at f, as {re im}
proc ::nouba::measure::second_order {f f0 q} {
    set x [expr {double($f) / $f0}]
    set zero [expr {$x / $q}]
    set real [expr {1.0 - $x * $x}]
    set denominator [expr {$real * $real + $zero * $zero}]
    return [list [expr {($real + $zero * $zero) / $denominator}] \
        [expr {($zero * $real - $zero) / $denominator}]]
}

# Log-magnitude residuals in nepers, then phase residuals in radians. The gain that the data
# carries is taken out as the mean of the log-magnitude error.
proc ::nouba::measure::SecondOrderResiduals {freqs logMags phases f0 q} {
    set pi [expr {acos(-1.0)}]
    set magnitudeErrors {}
    set phaseErrors {}
    foreach f $freqs logMag $logMags phase $phases {
        set zero [expr {$f / $f0 / $q}]
        set real [expr {1.0 - ($f / $f0) ** 2}]
        lappend magnitudeErrors [expr {
            0.5 * log(1.0 + $zero * $zero) - 0.5 * log($real * $real + $zero * $zero) - $logMag
        }]
        if {$phase ne ""} {
            set error [expr {atan($zero) - atan2($zero, $real) - $phase}]
            lappend phaseErrors [expr {$error - 2.0 * $pi * round($error / (2.0 * $pi))}]
        }
    }
    set scale [expr {[tcl::mathop::+ {*}$magnitudeErrors] / [llength $magnitudeErrors]}]
    set residuals [lmap error $magnitudeErrors {expr {$error - $scale}}]
    return [list [concat $residuals $phaseErrors] $scale]
}

proc ::nouba::measure::SumSquares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Solves the 2 x 2 system {{a b} {b d}} x = {e f}
proc ::nouba::measure::Solve2 {a b d e f} {
    set determinant [expr {$a * $d - $b * $b}]
    if {$determinant == 0} {
        return ""
    }
    return [list [expr {($d * $e - $b * $f) / $determinant}] [expr {($a * $f - $b * $e) / $determinant}]]
}

# Fits f0 and Q of the follower's response to magnitudes, or to magnitudes and phases in radians.
# A grid over the data's span finds the start and Levenberg-Marquardt on log f0 and log Q refines it.
proc ::nouba::measure::fit_second_order {freqs mags {phases {}}} {
    CheckPair fit_second_order $freqs $mags
    CheckNumbers fit_second_order $freqs
    CheckNumbers fit_second_order $mags
    CheckMagnitudes fit_second_order $freqs $mags
    if {[llength $phases] > 0} {
        CheckPair fit_second_order $freqs $phases
        CheckNumbers fit_second_order $phases
    } else {
        set phases [lrepeat [llength $freqs] ""]
    }
    set count [llength $freqs]
    if {$count < 5} {
        error "fit_second_order: $count points, at least 5 are needed"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "fit_second_order: frequencies do not rise at $f Hz"
        }
        set previous $f
    }
    set logMags [lmap m $mags {expr {log($m)}}]
    set low [lindex $freqs 0]
    set high [lindex $freqs end]

    # COARSE GRID
    # The grid sees about a hundred points to keep it fast; the refinement uses them all.
    set stride [expr {max(1, $count / 100)}]
    set gridFreqs {}
    set gridMags {}
    set gridPhases {}
    for {set i 0} {$i < $count} {incr i $stride} {
        lappend gridFreqs [lindex $freqs $i]
        lappend gridMags [lindex $logMags $i]
        lappend gridPhases [lindex $phases $i]
    }
    set best ""
    set decades [expr {log10($high / $low)}]
    set steps [expr {int(ceil(20 * $decades))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set f0 [expr {$low * 10.0 ** ($decades * $i / $steps)}]
        for {set j 0} {$j <= 40} {incr j} {
            set q [expr {0.1 * 10.0 ** ($j / 20.0)}]
            set cost [SumSquares [lindex [SecondOrderResiduals $gridFreqs $gridMags $gridPhases $f0 $q] 0]]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost [expr {log($f0)}] [expr {log($q)}]]
            }
        }
    }

    # REFINEMENT
    lassign $best cost p1 p2
    set cost [SumSquares [lindex [SecondOrderResiduals $freqs $logMags $phases \
        [expr {exp($p1)}] [expr {exp($p2)}]] 0]]
    set lambda 1e-3
    set step 1e-6
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set residuals [lindex [SecondOrderResiduals $freqs $logMags $phases [expr {exp($p1)}] [expr {exp($p2)}]] 0]
        set column1 [lindex [SecondOrderResiduals $freqs $logMags $phases [expr {exp($p1 + $step)}] [expr {exp($p2)}]] 0]
        set column2 [lindex [SecondOrderResiduals $freqs $logMags $phases [expr {exp($p1)}] [expr {exp($p2 + $step)}]] 0]
        set a 0.0; set b 0.0; set d 0.0; set e 0.0; set f 0.0
        foreach r $residuals r1 $column1 r2 $column2 {
            set j1 [expr {($r1 - $r) / $step}]
            set j2 [expr {($r2 - $r) / $step}]
            set a [expr {$a + $j1 * $j1}]
            set b [expr {$b + $j1 * $j2}]
            set d [expr {$d + $j2 * $j2}]
            set e [expr {$e - $j1 * $r}]
            set f [expr {$f - $j2 * $r}]
        }
        set accepted 0
        for {set tries 0} {$tries < 30 && !$accepted} {incr tries} {
            set delta [Solve2 [expr {$a * (1.0 + $lambda)}] $b [expr {$d * (1.0 + $lambda)}] $e $f]
            if {$delta eq ""} {
                break
            }
            lassign $delta d1 d2
            set trial [SumSquares [lindex [SecondOrderResiduals $freqs $logMags $phases \
                [expr {exp($p1 + $d1)}] [expr {exp($p2 + $d2)}]] 0]]
            if {$trial <= $cost} {
                set accepted 1
                set p1 [expr {$p1 + $d1}]
                set p2 [expr {$p2 + $d2}]
                set improvement [expr {$cost - $trial}]
                set cost $trial
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
            } else {
                set lambda [expr {$lambda * 10.0}]
            }
        }
        if {!$accepted || (abs($d1) < 1e-12 && abs($d2) < 1e-12) || $improvement <= 1e-15 * $cost} {
            break
        }
    }

    set f0 [expr {exp($p1)}]
    set q [expr {exp($p2)}]
    if {$f0 <= $low || $f0 >= $high} {
        error "fit_second_order: f0 of [format %.4g $f0] Hz lies outside the data ($low to $high Hz)"
    }
    if {$q < 0.1 || $q > 10.0} {
        error "fit_second_order: Q of [format %.4g $q] lies outside 0.1 to 10"
    }
    lassign [SecondOrderResiduals $freqs $logMags $phases $f0 $q] residuals scale
    return [dict create f0 $f0 q $q gain [expr {exp(-$scale)}] \
        rms [expr {sqrt([SumSquares $residuals] / [llength $residuals])}]]
}

# ERROR SPAN

# Ends of the contiguous span around center over which |error| <= limit, as {bottom top}. Each end is
# interpolated to where the error reaches the limit on the side that it leaves by, and an end that the
# sweep does not reach is the sweep's own end.
proc ::nouba::measure::error_span {xs errors center limit} {
    CheckPair error_span $xs $errors
    CheckNumbers error_span $xs
    CheckNumbers error_span $errors
    CheckNumbers error_span [list $center $limit]
    if {$limit <= 0} {
        error "error_span: limit $limit is not positive"
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "error_span: the sweep does not rise at [lindex $xs $i]"
        }
    }
    if {$center < [lindex $xs 0] || $center > [lindex $xs end]} {
        error "error_span: center $center lies outside the sweep ([lindex $xs 0] to [lindex $xs end])"
    }

    # Sample nearest the center
    set start 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $xs $i] - $center) < abs([lindex $xs $start] - $center)} {
            set start $i
        }
    }
    if {abs([lindex $errors $start]) > $limit} {
        error "error_span: error [lindex $errors $start] at [lindex $xs $start] is outside $limit"
    }

    set ends {}
    foreach step {-1 1} last [list 0 [expr {$count - 1}]] {
        set inside $start
        while {$inside != $last && abs([lindex $errors [expr {$inside + $step}]]) <= $limit} {
            incr inside $step
        }
        if {$inside == $last} {
            lappend ends [lindex $xs $last]
            continue
        }
        set outside [expr {$inside + $step}]
        set e1 [lindex $errors $outside]
        set edge [expr {$e1 > 0 ? $limit : -$limit}]
        lappend ends [Interpolate [lindex $xs $inside] [lindex $errors $inside] \
            [lindex $xs $outside] $e1 $edge]
    }
    return $ends
}

# ADMITTANCE

# Capacitance of a pin driven with 1 V of AC, Im(I)/(2 pi f), at the lowest frequency. Every other frequency
# must give the same value within the relative tolerance, which shows that the pin is capacitive there and
# not behind a resistance.
proc ::nouba::measure::capacitance {freqs imags {tolerance 0.02}} {
    CheckPair capacitance $freqs $imags
    CheckNumbers capacitance $freqs
    CheckNumbers capacitance $imags
    if {[llength $freqs] < 2} {
        error "capacitance: one frequency, at least 2 are needed"
    }
    set pi [expr {acos(-1.0)}]
    set values {}
    set previous 0.0
    foreach f $freqs current $imags {
        if {$f <= $previous} {
            error "capacitance: frequencies do not rise at $f Hz"
        }
        set previous $f
        lappend values [expr {$current / (2.0 * $pi * $f)}]
    }
    set value [lindex $values 0]
    if {$value <= 0} {
        error "capacitance: [format %.4g $value] F at [lindex $freqs 0] Hz is not capacitive"
    }
    foreach f $freqs other $values {
        if {abs($other - $value) > $tolerance * $value} {
            error "capacitance: [format %.4g $other] F at $f Hz against [format %.4g $value] F at\
                [lindex $freqs 0] Hz, not capacitive over the span"
        }
    }
    return $value
}

# NAMED FIGURES

# Name and value of the figure of largest magnitude in a dict of names and values, leaving out the names
# given, each of which must be there
proc ::nouba::measure::worst_named {figures {excluded {}}} {
    if {[catch {dict size $figures}]} {
        error "worst_named: \"$figures\" is not a list of names and values"
    }
    foreach name $excluded {
        if {![dict exists $figures $name]} {
            error "worst_named: no figure $name to leave out"
        }
    }
    set worst ""
    dict for {name value} $figures {
        CheckNumbers worst_named [list $value]
        if {$name in $excluded} {
            continue
        }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    if {$worst eq ""} {
        error "worst_named: no figures"
    }
    return $worst
}

package provide nouba::measure 1.0
