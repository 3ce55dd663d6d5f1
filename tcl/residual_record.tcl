#!/usr/bin/env tclsh
# Usage: tclsh tcl/residual_record.tcl doc/residual_record.csv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require nouba::measure
namespace import ::nouba::measure::*

set record [lindex $argv 0]
if {$record eq ""} {
    error "usage: tclsh tcl/residual_record.tcl RECORD.csv"
}

# SETTINGS
set config signoff/nouba.toml
set spread_corner tt
set samples 30
set tester_corner tt             ;# corner of the noise figure and of the curvature
set dies 3000
set seed 1
set levels {0.8 0.9 1.1 1.2}
set load_ohm 1e6
set folder [file join $root build residual]

# SIGNOFF RUNS
# Each run is read at once, because the next run of the same bench empties the folder.
proc signoff_sim {bench corner args} {
    set command [list signoff sim $::config $bench --corner $corner {*}$args]
    puts "running: $command"
    if {[catch {exec {*}$command 2>@1} output]} {
        error "$command failed:\n$output"
    }
    if {![regexp {runs in (\S+)} $output -> runs]} {
        error "$command stated no run folder:\n$output"
    }
    set netlist "netlist not stated"
    if {[regexp {Not a sign-off\. (.*); runs in} $output -> stated]} {
        set netlist "extracted core, [string tolower $stated 0 0]"
    }
    return [list [file join $::root $runs $bench] $netlist]
}

lassign [signoff_sim noise $tester_corner] runs noise_netlist
set noise_uv [lindex [logged_figures [file join $runs $tester_corner run.log] noise_uvrms] 0]

lassign [signoff_sim model $tester_corner] runs curvature_netlist
set names [lmap level $levels {string cat curvature_ [string map {. v} $level] _uv}]
foreach level $levels value [logged_figures [file join $runs $tester_corner command.log] $names] {
    set curvature($level) [expr {1e-6 * $value}]
}

lassign [signoff_sim model $spread_corner --samples $samples] runs spread_netlist
set offsets {}
set gains {}
set routs {}
set seeds {}
foreach run [lsort -dictionary [glob -nocomplain -type d [file join $runs ${spread_corner}_sample_*]]] {
    lassign [logged_figures [file join $run command.log] {offset_mv gain rout_ohm}] sample_offset sample_gain sample_rout
    lappend offsets [expr {1e-3 * $sample_offset}]
    lappend gains $sample_gain
    lappend routs $sample_rout
    set channel [open [file join $run header.spice] r]
    if {[regexp -line {^\.option seed=(\d+)} [read $channel] -> sample_seed]} {
        lappend seeds $sample_seed
    }
    close $channel
}
if {[llength $offsets] != $samples || [llength $seeds] != $samples} {
    error "found [llength $offsets] samples and [llength $seeds] seeds in $runs, expected $samples"
}

# SPREAD
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc correlation {xs ys} {
    set meanX [mean $xs]
    set meanY [mean $ys]
    set sxy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    return [expr {$sxy / ([llength $xs] - 1) / [sigma $xs] / [sigma $ys]}]
}

set offset_mean [mean $offsets]
set offset_sigma [sigma $offsets]
set gain_mean [mean $gains]
set gain_sigma [sigma $gains]
set rho [correlation $offsets $gains]
set rout [mean $routs]

# DIES
# Box-Muller on Tcl's own generator, so a seed gives the same dies on every machine.
proc gaussian {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

expr {srand($seed)}
set rows {}
for {set die 0} {$die < $dies} {incr die} {
    set z1 [gaussian]
    set z2 [gaussian]
    set offset [expr {$offset_mean + $offset_sigma * $z1}]
    set gain [expr {$gain_mean + $gain_sigma * ($rho * $z1 + sqrt(1.0 - $rho * $rho) * $z2)}]
    set inputs {}
    foreach level $levels {
        lappend inputs [expr {$level + $curvature($level) / $gain + 1e-6 * $noise_uv * [gaussian]}]
    }
    lappend rows [list $offset $gain $inputs]
}

# NETLIST
# One instance of the compiled model for each die and reading, each into its own 1 MOhm, solved in one
# operating point. The 20 pF of the tester load carries no current there and is left out.
file mkdir $folder
set deck [file join $folder dies.sp]
set channel [open $deck w]
puts $channel "Nouba residual record: model dies through the tester's two-point procedure"
puts $channel "* Typed out by tcl/residual_record.tcl"
puts $channel ".control\npre_osdi [file join $root build buffer.osdi]\n.endc"
puts $channel "vsupply vdd 0 1.8"
set pads {}
set die 0
foreach row $rows {
    lassign $row offset gain inputs
    puts $channel [format ".model die%d nouba_buffer offset=%.9e gain=%.9e rout=%.6g" $die $offset $gain $rout]
    set reading 0
    foreach input $inputs {
        set name ${die}_$reading
        puts $channel [format "v%s in%s 0 %.12e" $name $name $input]
        puts $channel "n$name vdd 0 in$name pad$name vdd die$die"
        puts $channel "r$name pad$name 0 $load_ohm"
        lappend pads "v(pad$name)"
        incr reading
    }
    incr die
}
# The operating point goes to an ASCII raw file, because wrdata looks each of thousands of vectors up
# by name and took minutes where write takes a second.
puts $channel ".option num_threads=1\n.control\nop\nset filetype=ascii\nwrite dies.raw\n.endc\n.end"
close $channel

set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa"
close $channel
file delete [file join $folder dies.raw] [file join $folder dies.log]
puts "running: ngspice on [file tail $deck], [llength $pads] instances"
if {[catch {exec sh -c {cd "$1" && exec ngspice -b dies.sp -o dies.log </dev/null >/dev/null 2>&1} sh $folder} message]} {
    error "ngspice failed on $deck: $message"
}
set channel [open [file join $folder dies.log] r]
set errors [lsearch -all -inline -regexp -nocase [split [read $channel] \n] {error|abort|singular|failed}]
close $channel
if {[llength $errors]} {
    error "ngspice reported errors in [file join $folder dies.log]: [lindex $errors 0]"
}

# The raw file lists the vectors by index, then gives the point number and one value a line.
set channel [open [file join $folder dies.raw] r]
set text [read $channel]
close $channel
set split [string first "\nValues:" $text]
if {$split < 0} {
    error "no values in [file join $folder dies.raw]"
}
set names {}
foreach {- index name kind} [regexp -all -inline -line {^\t(\d+)\t(\S+)\t(\S+)$} [string range $text 0 $split]] {
    lappend names $name
}
set values [lrange [regexp -all -inline {\S+} [string range $text [expr {$split + 8}] end]] 1 end]
if {[llength $values] != [llength $names]} {
    error "dies.raw holds [llength $names] vectors and [llength $values] values"
}
set solved [dict create]
foreach name $names value $values {
    dict set solved $name $value
}
set readings {}
foreach pad $pads {
    if {![dict exists $solved $pad]} {
        error "dies.raw has no $pad"
    }
    lappend readings [dict get $solved $pad]
}

# TWO-POINT CORRECTION
set at_0v9 {}
set at_1v1 {}
set worst {}
for {set die 0} {$die < $dies} {incr die} {
    lassign [lrange $readings [expr {4 * $die}] [expr {4 * $die + 3}]] r08 r09 r11 r12
    lassign [two_point 0.8 $r08 1.2 $r12] gain offset
    lappend at_0v9 [expr {[correct $r09 $gain $offset] - 0.9}]
    lappend at_1v1 [expr {[correct $r11 $gain $offset] - 1.1}]
    lappend worst [residual_worst {0.9 1.1} [list $r09 $r11] $gain $offset]
}

proc percentile {values fraction} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {int(round($fraction * ([llength $sorted] - 1)))}]]
}

proc largest {values} {
    set found 0.0
    foreach value $values {
        if {abs($value) > abs($found)} {
            set found $value
        }
    }
    return $found
}

# RECORD
set channel [open $record w]
puts $channel "quantity,value,unit"
proc row {quantity value {unit ""}} {
    if {[string match {*[, ]*} $value]} {
        set value "\"$value\""
    }
    puts $::channel "$quantity,$value,$unit"
}
proc microvolts {value} {
    return [format %.1f [expr {1e6 * $value}]]
}

row generator "tclsh tcl/residual_record.tcl"
row bench model
row spread_corner $spread_corner
row samples $samples
row sample_seeds "[lindex $seeds 0] to [lindex $seeds end]"
row spread_netlist $spread_netlist
row tester_corner $tester_corner
row curvature_netlist $curvature_netlist
row noise_bench noise
row noise_netlist $noise_netlist
row dies $dies
row die_seed $seed
row die_content "offset and gain drawn from the spread of the samples with their correlation; rout [format %.2f $rout] Ohm into 1 MOhm; at every reading the curvature of the transistors' line fit at the tester corner and an independent Gaussian noise of the .noise figure, both referred to the input"
row offset_mean [format %.4f [expr {1e3 * $offset_mean}]] mV
row offset_sigma [format %.4f [expr {1e3 * $offset_sigma}]] mV
row gain_mean [format %.6f $gain_mean]
row gain_sigma [format %.3e $gain_sigma]
row offset_gain_correlation [format %.3f $rho]
row rout [format %.2f $rout] Ohm
row noise_rms [format %.1f $noise_uv] uV
foreach level $levels {
    row curvature_[string map {. v} $level] [microvolts $curvature($level)] uV
}
foreach {name values} [list residual_0v9 $at_0v9 residual_1v1 $at_1v1 residual_worst $worst] {
    row ${name}_mean [microvolts [mean $values]] uV
    row ${name}_sigma [microvolts [sigma $values]] uV
    row ${name}_p1 [microvolts [percentile $values 0.01]] uV
    row ${name}_p50 [microvolts [percentile $values 0.5]] uV
    row ${name}_p99 [microvolts [percentile $values 0.99]] uV
    row ${name}_largest [microvolts [largest $values]] uV
}
close $channel
puts "wrote $record"
