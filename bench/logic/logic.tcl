set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require nouba::logic
namespace import ::nouba::logic::*

proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc read_file {path} {
    set handle [open $path r]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc link_here {folder target} {
    if {![file isfile $target]} {
        error "$target is missing (make rtl model)"
    }
    set link [file join $folder [file tail $target]]
    file delete $link
    file link -symbolic $link $target
}

# MODEL PARAMETERS
# Each follower's model takes the parameters that its transistors give at this corner, fitted in a
# folder of its own.
package require nouba::model

set folder [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd [setting SIGNOFF_VDD]
foreach follower {nmos low} {
    set fitted($follower) [::nouba::model::characterise [file join $folder model_$follower] $header $netlist $follower]
    if {[dict get $fitted($follower) dynamics] ne ""} {
        set equivalent [::nouba::model::bandwidth_equivalent [file join $folder model_$follower]]
        puts [format "logic: the %s response has no second-order fit (%s), so its model takes Q %.2g and f0\
            %.4g Hz, which put the -3 dB point at the transistors' %.4g Hz" $follower \
            [dict get $fitted($follower) dynamics] [dict get $equivalent q] [dict get $equivalent f0] \
            [dict get $equivalent bandwidth]]
        dict set fitted($follower) f0 [dict get $equivalent f0]
        dict set fitted($follower) q [dict get $equivalent q]
    }
}

# CHANNELS
# IN0 to IN2 and SENSE lie in the follower's range, IN3 to IN6 in the twin's. Every channel is
# observed in both modes, and the pad is read where the channel lies in the observing follower's range.
set channels {in0 0.85 in1 1.0 in2 1.15 sense 0.95 in3 0.25 in4 0.4 in5 0.55 in6 0.7}
set read [read_words [dict values $channels]]

# STIMULUS
# Preloads cover every switch state at 10 MHz with one UPDATE cycle: Hi-Z, and observe, observe with
# the twin and force on each channel. Each other segment takes every word from fewer preloads to keep
# the run short. The slow preloads are not read, so a return to them costs no rest.
set hiz 0
set every [list $hiz]
for {set word 8} {$word < 32} {incr word} {
    lappend every $word
}
set fast 100e-9
set slow 1e-6
set segments {}
set last $hiz
foreach {period cycles preloads} [list \
        $fast 1 $every \
        $fast 2 [list 10 $hiz 29 17] \
        $slow 1 [list 13] \
        $slow 2 [list 26]] {
    set words [cover_sequence $preloads $last]
    lappend segments [list $period $cycles $words]
    set last [lindex $words end]
}
set release 200e-9
# A read pad is taken no sooner than the settling row's 1 us after its closing edge.
set stimulus [stimulus $segments $release 2e-9 1e-6 $read]
set end [dict get $stimulus end]

# DECK
set pins [read_file [file join $root bench register.inc]]
set control [read_file [file join $root bench ctrl.inc]]
set pattern {\$ROOT/build/nouba_ctrl\.vvp}
if {![regsub $pattern $control ./nouba_ctrl.vvp control]} {
    error "bench/ctrl.inc does not load build/nouba_ctrl.vvp"
}
if {![regsub {(?m)^\.include ctrl\.inc$} $pins [string map {\\ \\\\ & \\&} $control] pins]} {
    error "bench/register.inc does not include ctrl.inc"
}
link_here $folder [file join $root build nouba_ctrl.vvp]
link_here $folder [file join $root build buffer.osdi]

set sources {}
foreach {name node} {vtck tck_drive vtdi tdi_drive vupdate update_drive vreset rst_n_drive} \
    key {tck tdi update rst_n} {
    lappend sources [pwl_lines $name $node [dict get $stimulus $key]]
}

set lines [line_names]
set nodes [dict keys $channels]
set names [list time tck update {*}$lines pad {*}$nodes]
set vectors {}
foreach name [lrange $names 1 end] {
    lappend vectors "v($name)"
}
set vectors [join $vectors]
set sources [join $sources \n]
set inputs {}
foreach {node level} $channels {
    lappend inputs "v$node ${node}_source 0 $level" "r$node ${node}_source $node 10k"
}
set inputs [join $inputs \n]
set cards {}
foreach follower {nmos low} name {buffer buffer_low} {
    dict with fitted($follower) {
        lappend cards ".model $name nouba_buffer offset=$offset gain=$gain rout=$rout f0=$f0 q=$q"
    }
}
set cards [join $cards \n]
set stop [format %.6g $end]

write_file [file join $folder logic.sp] [subst -nocommands {Nouba logic: register, switch cells and buffer models over every word
.include "$header"
.include "$netlist"

$pins

* SWITCH CELLS AND BUFFER MODELS
xmux vdd 0 in0 in1 in2 sense in3 in4 in5 in6 bus sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pulldown park mux
* BUS park level, the bias line that the core provides in the top netlist
vpark park 0 0.6
xpadsw vdd 0 out pad bus output_switch force padsw
nbuffer vdd 0 bus out observe buffer
nbuffer_low vdd 0 bus out observe_low buffer_low
$cards

* wire loads as in the top netlist
cbus bus 0 50f
cout out 0 20f
cpadwire pad 0 60f

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
csupply vdd 0 100n

* CHANNEL SOURCES
$inputs

* TESTER LOAD
cload pad 0 20p
rload pad 0 1meg

* REGISTER STIMULUS
$sources

.option num_threads=1
.save $vectors

.control
pre_osdi buffer.osdi
set wr_singlescale
set wr_vecnames
tran 20n $stop 0 20n
wrdata logic.txt $vectors
quit
.endc
.end
}]

# SIMULATION
set started [clock milliseconds]
set log [file join $folder logic.log]
cd $folder
if {[catch {exec ngspice -b logic.sp -o $log 2>@1} output]} {
    error "ngspice failed: $output"
}
set text [read_file $log]
if {[regexp -line {^.*(Error|error:|Timestep too small|aborted).*$} $text line]} {
    error "ngspice: $line"
}
set simulated [expr {([clock milliseconds] - $started) / 1000.0}]

# CHECKS
set traces [read_traces [file join $folder logic.txt] $names]
set setup [dict merge $stimulus [dict create vdd $vdd release $release \
    offset [dict get $fitted(nmos) offset] gain [dict get $fitted(nmos) gain] \
    offset_low [dict get $fitted(low) offset] gain_low [dict get $fitted(low) gain] \
    tolerance 1.5e-3 settle 5e-9 read $read]]
set result [check_register $traces $setup]
set messages [dict get $result messages]
foreach message [lrange $messages 0 49] {
    puts "logic: $message"
}
if {[llength $messages] > 50} {
    puts "logic: [expr {[llength $messages] - 50}] more failures not listed"
}

# RESET TEST
cd $root
set bench [file join $here reset_tb.sv]
set image [file join $folder reset.vvp]
if {[catch {exec iverilog -g2012 -s reset_tb -o $image $bench [file join $root rtl nouba_ctrl.sv] 2>@1} output]} {
    error "iverilog failed: $output"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    error "vvp failed: $output"
}
puts $output
if {![regexp -line {^reset_unknowns = (\d+)$} $output - unknowns]} {
    error "the reset test printed no reset_unknowns"
}

# FIGURES
figure failures [dict get $result failures]
foreach name {exclusive gap late pad hiz decode} {
    figure ${name}_failures [dict get $result $name]
}
figure words_applied [dict get $result words]
figure applying_edges [dict get $result applied]
figure pad_readings [dict get $result pad_readings]
figure pad_error_worst_mv [expr {1e3 * [dict get $result pad_worst]}]
figure pad_readings_low [dict get $result pad_readings_low]
figure pad_error_worst_low_mv [expr {1e3 * [dict get $result pad_worst_low]}]
if {[dict get $result gap_smallest] ne ""} {
    figure gap_smallest_ns [expr {1e9 * [dict get $result gap_smallest]}]
}
figure simulated_us [expr {1e6 * $end}]
figure simulation_s $simulated
