package require Tcl 8.6
package require nouba::measure 1.0

namespace eval ::nouba::model {
    namespace export characterise write_parameters compare curvature response fit_results follower \
        bandwidth_equivalent
    namespace import ::nouba::measure::*

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable load_ohm 1e6         ;# tester load, as in bench/fixture.inc
    variable load_farad 20e-12
    variable dc_step 0.01         ;# V, DC sweep over the follower's range
    variable load_step 2e-6       ;# A, load current at the pad from -10 to 10 uA
    variable fit_floor_db -3      ;# the f0 and Q fit stops where the response falls this far

    # FOLLOWERS
    # Each is observed on one channel in its own mode and swept over its range. The load step and
    # the AC run sit at the channel's resting level, and the other channels rest at theirs.
    variable followers {
        nmos {mode 1 sel 3 source vsense node sense from 0.8 to 1.2 level 1.0 enable observe}
        low {mode 3 sel 4 source vin3 node in3 from 0.2 to 0.8 level 0.5 enable observe_low}
    }
    variable channels {vin0 in0 1.0 vin1 in1 1.0 vin2 in2 1.0 vsense sense 1.0 vin3 in3 0.5 vin4 in4 0.5
        vin5 in5 0.5 vin6 in6 0.5}
}

proc ::nouba::model::follower {name} {
    variable followers
    if {![dict exists $followers $name]} {
        error "unknown follower \"$name\", expected one of: [join [dict keys $followers] {, }]"
    }
    return [dict get $followers $name]
}

# SIMULATION

proc ::nouba::model::Environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ::nouba::model::WriteFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::nouba::model::ReadFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs one deck in batch mode in the folder and fails on a non-zero exit or any error in its log.
proc ::nouba::model::RunDeck {folder name text outputs} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    file delete $log
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    WriteFile $deck $text
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" -o "$3" </dev/null >/dev/null 2>&1} \
            sh $folder [file tail $deck] [file tail $log]
    } message]
    if {![file exists $log]} {
        error "$name: ngspice wrote no log ($message)"
    }
    set lines [split [ReadFile $log] \n]
    set errors [lsearch -all -inline -regexp -nocase $lines {error|abort|singular|timestep too small|failed}]
    if {$status != 0 || [llength $errors] > 0} {
        error "$name: ngspice failed, see $log: [join [lrange $errors 0 2] {; }]"
    }
}

# The subcircuits of the top without their includes, because the deck takes the cells from the netlist.
proc ::nouba::model::TopSubcircuits {} {
    variable root
    set lines {}
    foreach line [split [ReadFile [file join $root spice nouba.spice]] \n] {
        if {![string match -nocase .include* [string trim $line]]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc ::nouba::model::Spiceinit {folder} {
    WriteFile [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Stimulus shared by the transistor and model decks around the line that places the buffer
proc ::nouba::model::Stimulus {dut prefix follower} {
    variable root
    variable dc_step
    variable load_step
    variable load_farad
    variable channels
    set limit [expr {5 * $load_step}]
    set settings [follower $follower]
    set sources {}
    foreach {name node level} $channels {
        if {$name eq [dict get $settings source]} {
            lappend sources "$name ${node}_source 0 dc [dict get $settings level] ac 1"
        } else {
            lappend sources "$name ${node}_source 0 $level"
        }
    }
    return [string map [list @FIXTURE@ [file join $root bench fixture.inc] @DUT@ $dut @PREFIX@ $prefix \
        @DCSTEP@ $dc_step @LOADSTEP@ $load_step @LIMIT@ $limit @CLOAD@ $load_farad \
        @SEL@ [dict get $settings sel] @MODE@ [dict get $settings mode] @SOURCES@ [join $sources \n] \
        @SWEPT@ [dict get $settings source] @NODE@ [dict get $settings node] \
        @FROM@ [dict get $settings from] @TO@ [dict get $settings to]] {
.include @FIXTURE@
.param cload=@CLOAD@

@DUT@
xlines sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown lines
+ sel=@SEL@ mode=@MODE@
@SOURCES@
iload pad 0 dc 0

.option num_threads=1

.control
set wr_singlescale
dc @SWEPT@ @FROM@ @TO@ @DCSTEP@
wrdata @PREFIX@dc.txt v(@NODE@_source) v(bus) v(pad)
dc iload -@LIMIT@ @LIMIT@ @LOADSTEP@
wrdata @PREFIX@load.txt v(pad)
ac dec 50 1k 1g
let response = v(pad)/v(bus)
wrdata @PREFIX@ac.txt response
.endc
.end
}]
}

# FITS

# Offset and gain of the unloaded source, rout, f0 and Q from the three result files of one run.
proc ::nouba::model::fit_results {folder prefix} {
    variable load_ohm
    variable load_farad
    variable fit_floor_db

    # OUTPUT RESISTANCE
    # Positive load current is drawn out of the pad, so the pad falls by rout for each ampere.
    lassign [read_columns [file join $folder ${prefix}load.txt]] currents pad
    lassign [fit_line $currents $pad] slope
    set loaded [expr {-$slope}]
    if {$loaded <= 0 || $loaded >= $load_ohm} {
        error "output resistance of $loaded Ohm at the pad is not credible"
    }
    set rout [expr {$loaded * $load_ohm / ($load_ohm - $loaded)}]

    # STATIC LINE
    # The pad is read across the 1 MOhm load, so the source line is scaled up by its divider. The line is
    # the one with the smallest worst-case miss, which is what the model row judges. A least-squares line
    # left the twin 1.50 mV off at 0.8 V at ss_cold, where M4P runs out of headroom and the transfer bends.
    lassign [read_columns [file join $folder ${prefix}dc.txt]] - - bus pad
    lassign [fit_line_minimax $bus $pad] gain offset
    set divider [expr {($load_ohm + $rout) / $load_ohm}]

    # SECOND-ORDER RESPONSE
    # The model's rout into the load adds a pole, so it is divided out before the fit. Only the
    # magnitude is fitted, down to -3 dB. The transistors lag by more phase than the two-parameter
    # shape allows, and a fit that included the phase gave the model nearly three times their peaking.
    lassign [read_columns [file join $folder ${prefix}ac.txt]] freqs re im
    set pole [expr {2.0 * acos(-1.0) * $rout * $load_farad / $divider}]
    set floor [expr {10.0 ** ($fit_floor_db / 20.0)}]
    set reference [expr {hypot([lindex $re 0], [lindex $im 0])}]
    set band {}
    set bandRe {}
    set bandIm {}
    foreach f $freqs x $re y $im {
        if {hypot($x, $y) < $floor * $reference} {
            break
        }
        set w [expr {$pole * $f}]
        lappend band $f
        lappend bandRe [expr {$x - $y * $w}]
        lappend bandIm [expr {$y + $x * $w}]
    }
    # A response that the shape cannot follow is a result, reported under dynamics, and the static
    # parameters still stand. Any other failure of the fit stops the bench.
    set result [dict create offset [expr {$offset * $divider}] gain [expr {$gain * $divider}] rout $rout]
    try {
        set fit [fit_second_order $band [lindex [polar $bandRe $bandIm] 0]]
    } trap NONE message {
        if {![string match "*lies outside*" $message]} {
            error $message
        }
        return [dict set result dynamics $message]
    }
    return [dict merge $result [dict create f0 [dict get $fit f0] q [dict get $fit q] \
        fit_rms [dict get $fit rms] dynamics ""]]
}

# CHARACTERISATION

proc ::nouba::model::characterise {folder {header ""} {netlist ""} {follower nmos}} {
    follower $follower
    if {$header eq ""} { set header [Environment SIGNOFF_HEADER] }
    if {$netlist eq ""} { set netlist [Environment SIGNOFF_NETLIST] }
    set folder [file normalize $folder]
    file mkdir $folder
    Spiceinit $folder

    set deck "Nouba model: transistors from BUS to the pad\n"
    append deck ".include $header\n.include $netlist\n[TopSubcircuits]\n"
    append deck [Stimulus "xdut vdd 0 ibias in0 in1 in2 sense in3 in4 in5 in6 pad\n+ sel0 sel1 sel2 sel3\
        sel4 sel5 sel6 sel7 observe observe_low output_switch force pulldown nouba" "" $follower]
    # The bus node sits inside the top, so the saved name is mapped back before the data is written.
    set deck [string map {v(bus) v(xdut.xtop.bus)} $deck]
    RunDeck $folder transistors $deck {dc.txt load.txt ac.txt}

    set fit [fit_results $folder ""]
    return [dict filter $fit key offset gain rout f0 q fit_rms dynamics]
}

proc ::nouba::model::write_parameters {path parameters {name nouba_fitted} {keys {offset gain rout f0 q}}} {
    set card ".model $name nouba_buffer"
    foreach key $keys {
        append card [format " %s=%.9g" $key [dict get $parameters $key]]
    }
    WriteFile $path "$card\n"
    return $name
}

# MODEL AGAINST TRANSISTORS

# Runs the compiled model with the parameters over the characterisation's inputs, in the same folder,
# and returns the worst DC difference and the model's own fitted parameters.
proc ::nouba::model::compare {folder parameters {follower nmos}} {
    set settings [follower $follower]
    variable root
    set folder [file normalize $folder]
    set osdi [file join $root build buffer.osdi]
    if {![file isfile $osdi]} {
        error "no compiled model at $osdi (make model)"
    }
    set vdd [Environment SIGNOFF_VDD]
    # Without a fitted f0 and Q only the static parameters are written, which is all that DC reads.
    set keys [expr {[dict exists $parameters f0] ? {offset gain rout f0 q} : {offset gain rout}}]
    set card [file join $folder parameters.inc]
    set name [write_parameters $card $parameters nouba_fitted $keys]

    set deck "Nouba model: fitted Verilog-A model from BUS to the pad\n"
    append deck ".control\npre_osdi $osdi\n.endc\n"
    append deck ".param vdd=$vdd\n.include $card\n"
    # The model has no mux, so BUS is the observed channel's node behind its 10 kOhm.
    set node [dict get $settings node]
    append deck [Stimulus "nbuffer vdd 0 $node pad [dict get $settings enable] $name" model_ $follower]
    set deck [string map [list v(bus) v($node)] $deck]
    RunDeck $folder model $deck {model_dc.txt model_load.txt model_ac.txt}

    lassign [read_columns [file join $folder dc.txt]] - sourceTransistors - padTransistors
    lassign [read_columns [file join $folder model_dc.txt]] - sourceModel - padModel
    if {[llength $padModel] != [llength $padTransistors]} {
        error "the model's sweep has [llength $padModel] points against [llength $padTransistors]"
    }
    set worst 0.0
    foreach a $sourceTransistors b $sourceModel x $padTransistors y $padModel {
        if {abs($a - $b) > 1e-9} {
            error "the sweeps differ at $a V"
        }
        set worst [expr {max($worst, abs($y - $x))}]
    }
    if {![dict exists $parameters f0]} {
        return [dict create dc_error $worst]
    }
    set refit [fit_results $folder model_]
    if {[dict get $refit dynamics] ne ""} {
        error "the model's own response has no second-order fit: [dict get $refit dynamics]"
    }
    return [dict create dc_error $worst rout [dict get $refit rout] \
        f0 [dict get $refit f0] q [dict get $refit q] gain [dict get $refit gain] offset [dict get $refit offset]]
}

# Peaking in dB and -3 dB bandwidth in Hz of the response from BUS to the pad, with its load
proc ::nouba::model::response {folder {prefix ""}} {
    lassign [read_columns [file join $folder ${prefix}ac.txt]] freqs re im
    set mags [lindex [polar $re $im] 0]
    return [list [peaking_db $freqs $mags] [bandwidth $freqs $mags]]
}

# A response that the second-order shape cannot follow, such as the twin's nearly single-pole one, is
# given to the transient benches as the shape at a Q of 0.01, with f0 set so that the -3 dB point falls
# where the transistors' does. At that Q the shape's slow pole and its zero nearly cancel, leaving a tail of
# about Q squared of each step, which at Q of 0.1 was 1 % and read 4 mV low 1 us after a 0.4 V step. Only
# the bandwidth matches; peaking and phase are not fitted.
proc ::nouba::model::bandwidth_equivalent {folder {prefix ""} {q 0.01}} {
    lassign [response $folder $prefix] - bandwidth
    set target [expr {sqrt(0.5)}]
    set low [expr {$bandwidth / 1e3}]
    set high [expr {$bandwidth * 1e3}]
    for {set step 0} {$step < 100} {incr step} {
        set f0 [expr {sqrt($low * $high)}]
        lassign [second_order $bandwidth $f0 $q] re im
        if {hypot($re, $im) < $target} {
            set low $f0
        } else {
            set high $f0
        }
    }
    lassign [second_order $bandwidth $f0 $q] re im
    if {abs(hypot($re, $im) - $target) > 1e-6} {
        error "no f0 puts the shape's -3 dB point at [format %.4g $bandwidth] Hz with Q of $q"
    }
    return [dict create f0 $f0 q $q bandwidth $bandwidth]
}

# Residuals of the transistors' line fit at the tester's inputs, in V
proc ::nouba::model::curvature {folder levels} {
    lassign [read_columns [file join $folder dc.txt]] - source bus pad
    lassign [fit_line $bus $pad] gain offset
    set residuals [line_residuals $bus $pad $gain $offset]
    set result {}
    foreach level $levels {
        lappend result [value_at $source $residuals $level]
    }
    return $result
}

package provide nouba::model 1.0
