package require Tcl 8.6

namespace eval ::nouba::logic {
    namespace export line_names word_lines word_hiz read_words cover_sequence stimulus pwl_lines \
        read_traces crossings check_register

    variable lines {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown}
    variable nodes {in0 in1 in2 sense in3 in4 in5 in6}   ;# channel nodes in code order
    variable ranges {1 {0.8 1.2} 3 {0.2 0.8}}           ;# V, input range of each observe mode's follower
}

# DECODE

proc ::nouba::logic::line_names {} {
    variable lines
    return $lines
}

proc ::nouba::logic::CheckWord {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 31} {
        error "\"$word\" is not a register word (0 to 31)"
    }
}

# Levels of the switch lines that a word asks for once its gap has closed
proc ::nouba::logic::word_lines {word} {
    CheckWord $word
    set mode [expr {$word >> 3}]
    set channel [expr {$word & 7}]
    set connected [expr {$mode != 0}]
    set levels {}
    for {set k 0} {$k < 8} {incr k} {
        lappend levels [expr {$connected && $channel == $k}]
    }
    lappend levels [expr {$mode == 1}] [expr {$mode == 3}] [expr {$mode == 1 || $mode == 3}] \
        [expr {$mode == 2}] [expr {!$connected}]
    return $levels
}

# Mode 0 is the only Hi-Z code: every switch open with the pull-down on.
proc ::nouba::logic::word_hiz {word} {
    CheckWord $word
    return [expr {$word >> 3 == 0}]
}

# Observe words whose channel level lies inside the range of that mode's follower, so that the
# pad can be read against the model. levels gives the channel sources in code order.
proc ::nouba::logic::read_words {levels} {
    variable ranges
    if {[llength $levels] != 8} {
        error "read_words: [llength $levels] channel levels, expected 8"
    }
    set words {}
    foreach mode {1 3} {
        lassign [dict get $ranges $mode] low high
        set channel 0
        foreach level $levels {
            if {$level >= $low && $level <= $high} {
                lappend words [expr {($mode << 3) | $channel}]
            }
            incr channel
        }
    }
    return [lsort -integer $words]
}

# SEQUENCE
# Words to apply so that every word follows each preload at least once. The walk takes an
# uncovered transition out of a preload where it can, and otherwise returns to a preload with
# transitions left, so each word outside the preloads costs one extra application.
proc ::nouba::logic::cover_sequence {preloads start} {
    CheckWord $start
    if {[llength $preloads] == 0} {
        error "cover_sequence: no preloads"
    }
    set remaining 0
    foreach preload $preloads {
        CheckWord $preload
        # Each preload visits the words in its own rotation, so the walk does not repeat one order.
        set todo($preload) {}
        for {set k 0} {$k < 32} {incr k} {
            lappend todo($preload) [expr {($preload + 7 * $k) % 32}]
        }
        incr remaining 32
    }

    set sequence {}
    set current $start
    set limit [expr {3 * $remaining + [llength $preloads]}]
    for {set step 0} {$step < $limit && $remaining > 0} {incr step} {
        if {[info exists todo($current)] && [llength $todo($current)] > 0} {
            # Prefer a word that is itself a preload with work left, to chain without a return.
            set pick 0
            set index 0
            foreach word $todo($current) {
                if {$word != $current && [info exists todo($word)] && [llength $todo($word)] > 0} {
                    set pick $index
                    break
                }
                incr index
            }
            set next [lindex $todo($current) $pick]
            set todo($current) [lreplace $todo($current) $pick $pick]
            incr remaining -1
        } else {
            set next ""
            foreach preload $preloads {
                if {[llength $todo($preload)] > 0} {
                    set next $preload
                    break
                }
            }
        }
        lappend sequence $next
        set current $next
    }
    if {$remaining > 0} {
        error "cover_sequence: $remaining transitions left after $limit steps"
    }
    return $sequence
}

# STIMULUS
# Segments are {period cycles words}: each word is shifted in least significant bit first on rising
# TCK, TDI moving on the falling edge, then applied with UPDATE held high for the given number of
# TCK cycles. RST_N is released at release and the first word starts one period later. Returns a
# dict with the PWL corners of each input (tck tdi update rst_n), every applying edge as
# {time word period} (edges), every applied word as {time word period cycles} (words) and the end.
# After each word in rested, TCK stays low for dwell, so that the pad can settle before the next
# word is shifted in and read.
proc ::nouba::logic::stimulus {segments release edge {dwell 0} {rested {}}} {
    if {$edge <= 0} {
        error "stimulus: edge time $edge is not positive"
    }
    foreach name {tck tdi update rst_n} {
        set level($name) 0
        set corners($name) [list [list 0 0]]
    }
    set time $release
    Toggle corners level rst_n $time 1 $edge

    set edges {}
    set words {}
    set first 1
    foreach segment $segments {
        if {[llength $segment] != 3} {
            error "stimulus: segment \"$segment\" is not {period cycles words}"
        }
        lassign $segment period cycles list
        if {$period < 20 * $edge} {
            error "stimulus: period $period is too short for edges of $edge"
        }
        if {$cycles < 1} {
            error "stimulus: UPDATE must be held for at least one cycle"
        }
        set half [expr {$period / 2.0}]
        set quarter [expr {$period / 4.0}]
        if {$first} {
            set time [expr {$time + $period}]
            set first 0
        }
        foreach word $list {
            CheckWord $word
            for {set bit 0} {$bit < 5} {incr bit} {
                set t [expr {$time + $bit * $period}]
                Toggle corners level tdi $t [expr {($word >> $bit) & 1}] $edge
                Toggle corners level tck [expr {$t + $half}] 1 $edge
                Toggle corners level tck [expr {$t + $period}] 0 $edge
            }
            set t [expr {$time + 5 * $period}]
            Toggle corners level update [expr {$t - $quarter}] 1 $edge
            Toggle corners level tdi $t 0 $edge
            lappend words [list [expr {$t + $half}] $word $period $cycles]
            for {set cycle 0} {$cycle < $cycles} {incr cycle} {
                set rise [expr {$t + $cycle * $period + $half}]
                Toggle corners level tck $rise 1 $edge
                Toggle corners level tck [expr {$rise + $half}] 0 $edge
                lappend edges [list $rise $word $period]
            }
            set time [expr {$t + $cycles * $period}]
            Toggle corners level update [expr {$time + $quarter}] 0 $edge
            if {$word in $rested} {
                set time [expr {$time + $dwell}]
            }
        }
    }
    if {[llength $words] == 0} {
        error "stimulus: no words"
    }

    # The last word is read 1 us after its last closing edge, with TCK parked low.
    lassign [lindex $edges end] last - period
    set end [expr {$last + $period / 2.0 + 1e-6}]
    return [dict create tck $corners(tck) tdi $corners(tdi) update $corners(update) \
        rst_n $corners(rst_n) edges $edges words $words end $end]
}

proc ::nouba::logic::Toggle {cornersName levelName name time value edge} {
    upvar 1 $cornersName corners $levelName level
    if {$level($name) == $value} {
        return
    }
    if {$time <= [lindex $corners($name) end 0]} {
        error "stimulus: $name moves at $time, before its last corner"
    }
    lappend corners($name) [list $time $level($name)] [list [expr {$time + $edge}] $value]
    set level($name) $value
}

# A PWL source at logic levels of {vdd}, split over continuation lines
proc ::nouba::logic::pwl_lines {name node corners} {
    set text "$name $node 0 pwl("
    set count 0
    foreach corner $corners {
        lassign $corner time value
        if {$count > 0 && $count % 6 == 0} {
            append text "\n+"
        }
        append text [format " %.4fn %s" [expr {$time * 1e9}] [expr {$value ? "{vdd}" : "0"}]]
        incr count
    }
    return "$text )"
}

# TRACES
# A wrdata file written with wr_singlescale and wr_vecnames: a header of vector names, then one
# row of numbers per time point. A column named tck may be headed tck or v(tck). Returns a dict
# from each name to its column.
proc ::nouba::logic::read_traces {path names} {
    if {![file isfile $path]} {
        error "read_traces: no such file $path"
    }
    set handle [open $path r]
    try {
        set header [gets $handle]
        set fields [regexp -all -inline {\S+} $header]
        if {[llength $fields] != [llength $names]} {
            error "read_traces: $path has the columns \"$fields\", expected [llength $names]"
        }
        foreach field $fields name $names {
            if {![string equal -nocase $field $name] && ![string equal -nocase $field "v($name)"]} {
                error "read_traces: $path has column \"$field\" where \"$name\" was expected"
            }
        }
        set width [llength $names]
        set columns [lrepeat $width {}]
        set number 1
        while {[gets $handle line] >= 0} {
            incr number
            set values [regexp -all -inline {\S+} $line]
            if {[llength $values] == 0} {
                continue
            }
            if {[llength $values] != $width} {
                error "read_traces: $path line $number has [llength $values] fields, expected $width"
            }
            set column 0
            foreach value $values {
                if {![string is double -strict $value] || $value != $value} {
                    error "read_traces: $path line $number: \"$value\" is not a number"
                }
                lset columns $column end+1 $value
                incr column
            }
        }
    } finally {
        close $handle
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "read_traces: $path holds no data"
    }
    set times [lindex $columns 0]
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "read_traces: $path runs back in time at $t"
        }
        set previous $t
    }
    set traces {}
    foreach name $names column $columns {
        dict set traces $name $column
    }
    return $traces
}

# Threshold crossings as {time direction}, direction 1 rising and 0 falling, interpolated
proc ::nouba::logic::crossings {times values level} {
    set found {}
    set t0 ""
    foreach t $times v $values {
        if {$t0 ne ""} {
            if {$v0 < $level && $v >= $level} {
                lappend found [list [Cross $t0 $v0 $t $v $level] 1]
            } elseif {$v0 >= $level && $v < $level} {
                lappend found [list [Cross $t0 $v0 $t $v $level] 0]
            }
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

proc ::nouba::logic::Cross {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Index of the last sample at or before time, by bisection
proc ::nouba::logic::Before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the simulated span"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::nouba::logic::ValueAt {times values time} {
    set i [Before $times $time]
    if {$i == [llength $times] - 1} {
        return [lindex $values $i]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Last entry of a sorted list of times at or before time, or -1
proc ::nouba::logic::LastAtOrBefore {list time} {
    set low -1
    set high [llength $list]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $list $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# CHECKS
# traces holds time, tck, update, the switch lines, pad and the channel nodes. setup is the stimulus
# dict plus vdd, release, the model's offset and gain for each follower (offset gain, offset_low
# gain_low, in V), tolerance (V), settle, the longest time a line may take to close after the falling
# edge that ends its gap, and read, the words whose pad is checked. Returns a dict of counts, the
# smallest gap seen, the pad readings and worst pad error of each follower, and a list of messages.
proc ::nouba::logic::check_register {traces setup} {
    variable lines
    variable nodes
    foreach key [list time tck update pad {*}$nodes {*}$lines] {
        if {![dict exists $traces $key]} {
            error "check_register: no trace $key"
        }
    }
    foreach key {vdd release offset gain offset_low gain_low tolerance settle edges words end read} {
        if {![dict exists $setup $key]} {
            error "check_register: no setting $key"
        }
    }
    dict with setup {}
    set times [dict get $traces time]
    if {[lindex $times end] < $end * (1 - 1e-9)} {
        error "check_register: the transient stopped at [lindex $times end] s, before $end s"
    }
    set threshold [expr {$vdd / 2.0}]
    set messages {}
    foreach kind {exclusive gap late pad hiz decode} {
        set count($kind) 0
    }

    # APPLYING EDGES
    # Each rising TCK with UPDATE high must match an applying edge of the stimulus within 5 ns.
    set measured {}
    set closing {}
    set falls {}
    foreach crossing [crossings $times [dict get $traces tck] $threshold] {
        lassign $crossing time direction
        if {$direction} {
            if {[ValueAt $times [dict get $traces update] $time] > $threshold} {
                lappend measured $time
            }
        } else {
            lappend falls $time
        }
    }
    if {[llength $measured] != [llength $edges]} {
        error "check_register: [llength $measured] applying edges in the traces, [llength $edges] in the stimulus"
    }
    foreach time $measured nominal $edges {
        if {$nominal eq "" || abs($time - [lindex $nominal 0]) > 5e-9} {
            error "check_register: applying edge at $time s, expected near [lindex $nominal 0] s"
        }
        set index [LastAtOrBefore $falls $time]
        set next [lindex $falls [expr {$index + 1}]]
        if {$next eq ""} {
            error "check_register: no falling TCK edge after the applying edge at $time s"
        }
        lappend closing $next
    }

    # LINES KEPT BY EACH EDGE
    # A line that the words before and after an applying edge both close must stay closed through
    # the gap. Before the first edge the register holds the reset state, which is Hi-Z.
    set before [word_lines 0]
    set kept {}
    foreach nominal $edges {
        set after [word_lines [lindex $nominal 1]]
        lappend kept [lmap old $before new $after {expr {$old && $new}}]
        set before $after
    }

    # CLOSING TIMES
    # A line may close only after the falling edge that follows the last applying edge, and within
    # settle of it. A kept line that opens fails the gap.
    set gapSmallest ""
    set position 0
    foreach name $lines {
        foreach crossing [crossings $times [dict get $traces $name] $threshold] {
            lassign $crossing time direction
            if {$time < $release} {
                continue
            }
            set index [LastAtOrBefore $measured $time]
            if {$index < 0} {
                if {$direction} {
                    incr count(late)
                    lappend messages [format "%s closes at %.1f ns before any word was applied" $name [expr {$time * 1e9}]]
                }
                continue
            }
            set applied [lindex $measured $index]
            if {!$direction} {
                if {[lindex $kept $index $position]} {
                    incr count(gap)
                    lappend messages [format "%s opens %.1f ns after the applying edge of word %d at %.1f ns, which keeps it closed" \
                        $name [expr {($time - $applied) * 1e9}] [lindex $edges $index 1] [expr {$applied * 1e9}]]
                }
                continue
            }
            set close [lindex $closing $index]
            set gap [expr {$time - $applied}]
            if {$gapSmallest eq "" || $gap < $gapSmallest} {
                set gapSmallest $gap
            }
            if {$time < $close} {
                incr count(gap)
                lappend messages [format "%s closes %.1f ns after the applying edge at %.1f ns, %.1f ns before the falling edge" \
                    $name [expr {$gap * 1e9}] [expr {$applied * 1e9}] [expr {($close - $time) * 1e9}]]
            } elseif {$time > $close + $settle} {
                incr count(late)
                lappend messages [format "%s closes %.1f ns after the falling edge at %.1f ns" \
                    $name [expr {($time - $close) * 1e9}] [expr {$close * 1e9}]]
            }
        }
        incr position
    }

    # EXCLUSIVE LINES
    # Forbidden: two channels, two of OBSERVE, OBSERVE_LOW and FORCE, FORCE with OUTPUT_SWITCH, and
    # PULLDOWN with a channel or FORCE. Each entry into a forbidden combination counts once.
    set kinds {channels modes force_output pulldown}
    foreach kind $kinds {
        set inside($kind) 0
    }
    set columns [lmap name $lines {dict get $traces $name}]
    foreach t $times s0 [lindex $columns 0] s1 [lindex $columns 1] s2 [lindex $columns 2] \
        s3 [lindex $columns 3] s4 [lindex $columns 4] s5 [lindex $columns 5] s6 [lindex $columns 6] \
        s7 [lindex $columns 7] o [lindex $columns 8] ol [lindex $columns 9] sw [lindex $columns 10] \
        f [lindex $columns 11] p [lindex $columns 12] {
        if {$t < $release} {
            continue
        }
        set selected [expr {($s0 > $threshold) + ($s1 > $threshold) + ($s2 > $threshold) + ($s3 > $threshold) \
            + ($s4 > $threshold) + ($s5 > $threshold) + ($s6 > $threshold) + ($s7 > $threshold)}]
        set forced [expr {$f > $threshold}]
        set state(channels) [expr {$selected > 1}]
        set state(modes) [expr {($o > $threshold) + ($ol > $threshold) + $forced > 1}]
        set state(force_output) [expr {$forced && $sw > $threshold}]
        set state(pulldown) [expr {$p > $threshold && ($selected > 0 || $forced)}]
        foreach kind $kinds {
            if {$state($kind) && !$inside($kind)} {
                incr count(exclusive)
                lappend messages [format "%s not exclusive at %.1f ns" $kind [expr {$t * 1e9}]]
            }
            set inside($kind) $state($kind)
        }
    }

    # SETTLED STATE
    # Each word is read just before the next applying edge, or at the end of the run. The pad of a
    # word in read follows the model of its mode's follower.
    set model(1) [list $offset $gain]
    set model(3) [list $offset_low $gain_low]
    foreach mode {1 3} {
        set padWorst($mode) 0.0
        set padCount($mode) 0
    }
    set wordCount [llength $words]
    for {set k 0} {$k < $wordCount} {incr k} {
        lassign [lindex $words $k] applied word
        if {$k + 1 < $wordCount} {
            set reading [expr {[lindex $words $k+1 0] - 10e-9}]
        } else {
            set reading [expr {$end - 10e-9}]
        }
        set levels {}
        foreach name $lines {
            lappend levels [expr {[ValueAt $times [dict get $traces $name] $reading] > $threshold}]
        }
        set expected [word_lines $word]
        if {$levels ne $expected} {
            if {[word_hiz $word]} {
                incr count(hiz)
            } else {
                incr count(decode)
            }
            lappend messages [format "word %d at %.1f ns: lines %s, expected %s" $word \
                [expr {$applied * 1e9}] [join $levels ""] [join $expected ""]]
        }
        if {$word ni $read} {
            continue
        }
        set mode [expr {$word >> 3}]
        if {![info exists model($mode)]} {
            error "check_register: word $word is read but does not observe"
        }
        lassign $model($mode) modelOffset modelGain
        set input [ValueAt $times [dict get $traces [lindex $nodes [expr {$word & 7}]]] $reading]
        set pad [ValueAt $times [dict get $traces pad] $reading]
        set wanted [expr {$modelOffset + $modelGain * $input}]
        set error [expr {$pad - $wanted}]
        incr padCount($mode)
        if {abs($error) > abs($padWorst($mode))} {
            set padWorst($mode) $error
        }
        if {abs($error) > $tolerance} {
            incr count(pad)
            lappend messages [format "word %d at %.1f ns: pad %.4f V, model %.4f V" $word \
                [expr {$applied * 1e9}] $pad $wanted]
        }
    }

    set result [dict create messages $messages applied [llength $measured] words $wordCount \
        pad_readings $padCount(1) pad_worst $padWorst(1) pad_readings_low $padCount(3) \
        pad_worst_low $padWorst(3) gap_smallest $gapSmallest]
    set total 0
    foreach kind {exclusive gap late pad hiz decode} {
        dict set result $kind $count($kind)
        incr total $count($kind)
    }
    dict set result failures $total
    return $result
}

package provide nouba::logic 1.0
