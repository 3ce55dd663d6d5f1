source [file join [file dirname [info script]] common.tcl]

# Capacitance at each level of a file whose rows give frequency, level and the real and imaginary parts
# of one or more ammeters, as a dict from level to farads for the ammeter given (0 for the first)
proc level_capacitances {path {meter 0}} {
    set columns [read_columns [run_file $path]]
    set imags [lindex $columns [expr {3 + 2 * $meter}]]
    if {$imags eq ""} { error "$path has no ammeter $meter" }
    set rows {}
    foreach f [lindex $columns 0] level [lindex $columns 1] imag $imags {
        dict lappend rows $level [list $f $imag]
    }
    set result [dict create]
    dict for {level points} $rows {
        if {[llength $points] != 2} { error "$path holds [llength $points] frequencies at $level V, expected 2" }
        dict set result $level [capacitance [lmap point $points {lindex $point 0}] \
            [lmap point $points {lindex $point 1}]]
    }
    return $result
}

proc largest {values} {
    return [tcl::mathfunc::max {*}[dict values $values]]
}

# The levels that a sweep must have covered, each to within 1 mV
proc require_levels {name values levels} {
    foreach level $levels {
        set found 0
        foreach swept [dict keys $values] {
            if {abs($swept - $level) < 1e-3} { set found 1 }
        }
        if {!$found} { error "$name has no reading at $level V" }
    }
}

# PAD IN HI-Z
if {![info exists ::env(SIGNOFF_VDD)]} { error "SIGNOFF_VDD is not set" }
set supply $::env(SIGNOFF_VDD)
set hiz [level_capacitances hiz.txt]
set known [level_capacitances hiz.txt 1]
dict for {level value} $known {
    if {abs($value - 10e-12) > 10e-15} {
        error "the 10 pF check capacitor reads [format %.4g $value] F at $level V"
    }
}

# Steps of at most 0.2 V from 0 V to the supply
set levels [lsort -real [dict keys $hiz]]
if {abs([lindex $levels 0]) > 1e-6 || abs([lindex $levels end] - $supply) > 1e-6} {
    error "the pad was swept from [lindex $levels 0] to [lindex $levels end] V, not from 0 V to $supply V"
}
foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
    if {$high - $low > 0.2 + 1e-6} { error "the pad sweep steps from $low to $high V" }
}
require_levels "the Hi-Z sweep" $hiz {0.2 0.5 1.0}

foreach level $levels {
    puts [format "Hi-Z pad at %.2f V: %.3f pF" $level [expr {1e12 * [dict get $hiz $level]}]]
}
figure pad_cap_hiz_pf [expr {1e12 * [largest $hiz]}]
foreach level $levels {
    foreach {name wanted} {pad_hiz_0v2_pf 0.2 pad_hiz_0v5_pf 0.5 pad_hiz_1v0_pf 1.0} {
        if {abs($level - $wanted) < 1e-3} { figure $name [expr {1e12 * [dict get $hiz $level]}] }
    }
}

# DISABLED FOLLOWERS
set twin [level_capacitances twin.txt]
require_levels "the disabled twin's sweep" $twin {0.8 1.0 1.2}
set follower [level_capacitances follower.txt]
require_levels "the disabled follower's sweep" $follower {0.2 0.5 0.8}
figure twin_load_mode1_pf [expr {1e12 * [largest $twin]}]
figure follower_load_mode3_pf [expr {1e12 * [largest $follower]}]
