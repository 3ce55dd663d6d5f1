package require Tcl 8.6

namespace eval ::nouba::measure {
    namespace export read_columns settle_time settle_worst peaking_db \
        bandwidth phase_margin two_point correct residual_worst \
        value_at overshoot drawn_charge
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

package provide nouba::measure 1.0
