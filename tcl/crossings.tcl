#!/usr/bin/env tclsh
# Usage: tclsh tcl/crossings.tcl [-parallel N] [-cores N] [-case NAME[/BENCH]]... doc/crossings.rst

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require nouba::measure
namespace import ::nouba::measure::logged_figures
set config bench/crossings.toml

# OPTIONS
# Three benches at once with two cores each. A -case limits the record to the cases named, for a check of
# the script; the record then says which cases it holds.
set output ""
set parallel 3
set cores 2
set chosen {}
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -glob -- $option {
        -parallel { set argv [lassign $argv parallel] }
        -cores { set argv [lassign $argv cores] }
        -case {
            set argv [lassign $argv case]
            lappend chosen $case
        }
        -* { error "unknown option $option" }
        default {
            if {$output ne ""} { error "usage: tclsh tcl/crossings.tcl \[options\] OUTPUT.rst" }
            set output $option
        }
    }
}
if {$output eq ""} { error "usage: tclsh tcl/crossings.tcl \[options\] OUTPUT.rst" }
foreach number [list $parallel $cores] {
    if {![string is integer -strict $number] || $number < 1} { error "-parallel and -cores take a count, not '$number'" }
}

# CROSSINGS
# name, corner, extra settings for --at, benches, and the case in words
set crossings {
    ss_hv    ss_hv    {}          {dc correction settle ac loop leak pad_cap charge}
        "slow transistors, -40 C, passives high, 1.98 V"
    ff_lv    ff_lv    {}          {dc correction settle ac loop leak pad_cap charge}
        "fast transistors, 105 C, passives low, 1.62 V"
    ff_hv    ff_hv    {}          {dc correction settle ac loop pad_cap charge}
        "fast transistors, -40 C, passives low, 1.98 V"
    sf_cold_lv sf_cold_lv {}      {dc correction settle ac loop pad_cap charge}
        "slow NMOS and fast PMOS, -40 C, passives high, 1.62 V"
    fs_cold_lv fs_cold_lv {}      {dc correction settle ac loop pad_cap charge}
        "fast NMOS and slow PMOS, -40 C, passives high, 1.62 V"
    tt_high  tt_high  {}          {dc correction settle ac loop pad_cap charge}
        "typical transistors, 27 C, 1.8 V, passives high"
    tt_low   tt_low   {}          {dc correction settle ac loop pad_cap charge}
        "typical transistors, 27 C, 1.8 V, passives low"
    ibias_8  tt       {ibias=8u}  {dc settle idd pad_cap charge}
        "IBIAS 8 uA at the typical corner"
    ibias_12 tt       {ibias=12u} {dc settle idd pad_cap charge}
        "IBIAS 12 uA at the typical corner"
    tck_1mhz tt       {}          {settle_slow}
        "TCK at 1 MHz at the typical corner, parked low after each update"
    tck_1mhz_ss ss_cold {}        {settle_slow}
        "TCK at 1 MHz at ss_cold"
    budget_ss_2p  ss_cold     {cload=2p}  {loop_budget}
        "the capacitance budget of the drawn core on B, A, OUT and BUS, ss_cold, 2 pF"
    budget_ss_20p ss_cold     {cload=20p} {loop_budget}
        "the capacitance budget, ss_cold, 20 pF"
    budget_low_2p ss_cold_low {cload=2p}  {loop_budget}
        "the capacitance budget, ss_cold_low, 2 pF"
    budget_tt_2p  tt          {cload=2p}  {loop_budget}
        "the capacitance budget, tt, 2 pF"
    budget_ff_2p  ff_hot      {cload=2p}  {loop_budget}
        "the capacitance budget, ff_hot, 2 pF"
    margins_tt      tt          {ibias=8u,10u,12u} {margins}
        "saturation margins at tt"
    margins_ss      ss_cold     {ibias=8u,10u,12u} {margins}
        "saturation margins at ss_cold"
    margins_ff      ff_hot      {ibias=8u,10u,12u} {margins}
        "saturation margins at ff_hot"
    margins_low     ss_cold_low {ibias=8u,10u,12u} {margins}
        "saturation margins at ss_cold_low"
    margins_ss_hv   ss_hv       {ibias=8u,10u,12u} {margins}
        "saturation margins at ss, 1.98 V, -40 C"
    margins_ff_lv   ff_lv       {ibias=8u,10u,12u} {margins}
        "saturation margins at ff, 1.62 V, 105 C"
    margins_sf      sf_cold_lv  {ibias=8u,10u,12u} {margins}
        "saturation margins at sf, 1.62 V, -40 C"
    margins_fs      fs_cold_lv  {ibias=8u,10u,12u} {margins}
        "saturation margins at fs, 1.62 V, -40 C"
    twin_sf       sf_cold_lv {}          {dc_low correction_low settle_low ac_low loop_low range}
        "the twin at sf, 1.62 V, -40 C, passives high"
    twin_fs       fs_cold_lv {}          {dc_low correction_low settle_low ac_low loop_low range}
        "the twin at fs, 1.62 V, -40 C, passives high"
    twin_ss_hv    ss_hv      {}          {dc_low correction_low settle_low ac_low loop_low range}
        "the twin at ss, 1.98 V, -40 C, passives high"
    twin_ff_lv    ff_lv      {}          {dc_low correction_low settle_low ac_low loop_low range}
        "the twin at ff, 1.62 V, 105 C, passives low"
    twin_ibias_8  tt         {ibias=8u}  {dc_low correction_low settle_low ac_low loop_low range}
        "the twin with IBIAS 8 uA at the typical corner"
    twin_ibias_12 tt         {ibias=12u} {dc_low correction_low settle_low ac_low loop_low range}
        "the twin with IBIAS 12 uA at the typical corner"
    margins_low_tt    tt         {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at tt"
    margins_low_ss    ss_cold    {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at ss_cold"
    margins_low_ff    ff_hot     {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at ff_hot"
    margins_low_low   ss_cold_low {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at ss_cold_low"
    margins_low_sf    sf_cold_lv {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at sf, 1.62 V, -40 C"
    margins_low_fs    fs_cold_lv {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at fs, 1.62 V, -40 C"
    margins_low_ss_hv ss_hv      {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at ss, 1.98 V, -40 C"
    margins_low_ff_lv ff_lv      {ibias=8u,10u,12u} {margins_low}
        "saturation margins of the twin at ff, 1.62 V, 105 C"
    range_tt          tt          {} {range}
        "span of both followers at tt"
    range_ss_cold     ss_cold     {} {range}
        "span of both followers at ss_cold"
    range_ff_hot      ff_hot      {} {range}
        "span of both followers at ff_hot"
    range_ss_cold_low ss_cold_low {} {range}
        "span of both followers at ss_cold_low"
}

# Three benches run on the schematic: margins and margins_low probe devices by name, which extraction
# renumbers, and loop_budget adds the drawn core's wiring as an estimate, which the extracted core carries
# itself.
set schematic_benches {margins margins_low loop_budget}

# RUN
# Each bench runs once through signoff sim, in a folder of its own under build/crossings. signoff sim
# otherwise shares build/signoff/crossings.sim.BENCH between the corners of one bench, and a second run on a
# folder in use stops at once. A run that fails is written down as failed, never skipped.
proc command_of {name bench corner at} {
    global config cores schematic_benches
    set folder [file join build crossings $name $bench]
    set command [list signoff sim -j $cores --out $folder $config $bench --corner $corner]
    if {$bench in $schematic_benches} { lappend command --schematic }
    if {$at ne ""} { lappend command --at $at }
    return [list $command $folder]
}

# Status, figures, row lines and netlist words of a finished run, from what signoff printed and the logs
proc read_run {bench folder output status} {
    set rows {}
    set netlist "netlist not stated"
    foreach line [split $output \n] {
        if {[string match "row *" $line]} {
            lappend rows [string trim $line]
        }
        if {[regexp {^Not a sign-off\. (.*); runs in} $line -> stated]} {
            set netlist [string tolower $stated 0 0]
            # core_low also holds the word, so the core is matched as a whole name.
            if {![regexp {\mcore\M} $stated]} { set netlist "extracted core, $netlist" }
        }
    }

    # Figures come from each run's own logs, because the summary line that signoff prints is shortened.
    set figures {}
    foreach run [lsort [glob -nocomplain -type d [file join $folder spec $bench *]]] {
        set values {}
        foreach log {run.log post.log} {
            set path [file join $run $log]
            if {![file exists $path]} continue
            dict for {name value} [logged_figures $path] {
                lappend values "$name=$value"
            }
        }
        if {[llength $values]} {
            lappend figures "[file tail $run]: [join $values {; }]"
        }
    }
    if {$status eq "failed" || [llength $figures] == 0} {
        set status failed
        lappend rows [lindex [split [string trim $output] \n] end]
    }
    return [list $status $figures $rows $netlist]
}

# Every bench of every chosen case, in the record's order
set jobs {}
foreach {name corner at benches words} $crossings {
    foreach bench $benches {
        if {[llength $chosen] && $name ni $chosen && "$name/$bench" ni $chosen} continue
        lappend jobs [list $name $corner $at $bench $words]
    }
}
foreach case $chosen {
    set found 0
    foreach job $jobs {
        lassign $job name corner at bench
        if {$case in [list $name $name/$bench]} { set found 1 }
    }
    if {!$found} { error "no crossing case $case" }
}
if {[llength $jobs] == 0} { error "no runs chosen" }

proc start_run {index} {
    global jobs running started results finished
    lassign [lindex $jobs $index] name corner at bench
    lassign [command_of $name $bench $corner $at] command folder
    puts "crossing $name: $bench started"
    set started($index) [clock seconds]
    # An earlier record's logs must not be read as this run's if signoff stops before it empties the folder.
    file delete -force $folder
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        set results($index) [list {*}[read_run $bench $folder $channel failed] 0]
        puts "crossing $name: $bench failed to start"
        incr finished
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel]
    dict set running $channel [list $index $folder ""]
}

# Output is gathered as it comes; at its end the run is read and its slot freed.
proc collect {channel} {
    global jobs running results started finished
    lassign [dict get $running $channel] index folder output
    append output [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $index $folder $output]
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status failed
        append output \n$message
    }
    dict unset running $channel
    lassign [lindex $jobs $index] name corner at bench
    set results($index) [list {*}[read_run $bench $folder $output $status] [expr {[clock seconds] - $started($index)}]]
    puts "crossing $name: $bench [lindex $results($index) 0] after [lindex $results($index) end] s"
    incr finished
}

set start [clock seconds]
set running [dict create]
set finished 0
set next 0
while {$finished < [llength $jobs]} {
    while {[dict size $running] < $parallel && $next < [llength $jobs]} {
        start_run $next
        incr next
    }
    if {[dict size $running]} { vwait finished }
}
set elapsed [expr {[clock seconds] - $start}]

set records {}
set failures 0
set index -1
foreach job $jobs {
    incr index
    lassign $job name corner at bench words
    lassign $results($index) status figures rows netlist seconds
    if {$status ne "ok" || [lsearch -regexp $rows {missed|fail}] >= 0} { incr failures }
    lappend records [list $name $words $bench $status $figures $rows $netlist $seconds]
}

# REPORT
proc cell {text} { return [string map {"*" "\\*" "|" "\\|"} $text] }

set handle [open $output w]
puts $handle "Crossing runs"
puts $handle "============="
puts $handle ""
puts $handle "Generated by tcl/crossings.tcl (make crossings); do not edit. Every figure below comes from one"
puts $handle "signoff sim run of bench/crossings.toml outside CI, read from the logs of each run (named by its"
puts $handle "corner and settings), with the row lines as signoff printed them against the specification's"
puts $handle "limits. Each bench names the netlists it ran on, as signoff stated them, and the time it took. A"
puts $handle "failed run is listed as failed."
puts $handle ""
if {[llength $chosen]} {
    puts $handle "This record holds only [join $chosen {, }]."
    puts $handle ""
}
puts $handle "The record took $elapsed s with up to $parallel benches at once on $cores [expr {$cores == 1 ? "core" : "cores"}] each."
puts $handle ""
puts $handle "Runs that failed or missed a row: $failures."
puts $handle ""
set current ""
foreach record $records {
    lassign $record name words bench status figures rows netlist seconds
    if {$name ne $current} {
        set current $name
        puts $handle $name
        puts $handle [string repeat "-" [string length $name]]
        puts $handle ""
        puts $handle "[string toupper [string index $words 0]][string range $words 1 end]."
        puts $handle ""
    }
    puts $handle "- $bench ($status; $netlist; $seconds s)"
    puts $handle ""
    foreach figure $figures { puts $handle "  - [cell $figure]" }
    foreach row $rows { puts $handle "  - [cell $row]" }
    puts $handle ""
}
close $handle
puts "wrote $output, $failures runs failed or missed a row, $elapsed s"
