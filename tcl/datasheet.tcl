source [file join [file dirname [info script]] post common.tcl]
package require json

# CHARGE TABLE
# Group, words and level of a window of the charge testbench, from its name
proc charge_transition {name} {
    if {[regexp {^hiz(_vdd)?_to_mode([13])_(\d)v(\d)$} $name -> vdd mode whole tenth]} {
        set pad [expr {$vdd eq "" ? "0 V" : "VDD"}]
        return [list hiz_mode$mode "Hi-Z (pad at $pad) to mode $mode" "$whole.$tenth V"]
    }
    if {[regexp {^mode([13])_to_mode([13])_(\d)v(\d)$} $name -> from to whole tenth] && $from != $to} {
        return [list mode${from}_mode$to "mode $from to mode $to" "$whole.$tenth V"]
    }
    if {[regexp {^force_to_mode([13])_(\d)v(\d)$} $name -> mode whole tenth]} {
        return [list force "force to mode $mode" "$whole.$tenth V"]
    }
    if {[regexp {^channel_mode([13])_(\d)v(\d)_to_(\d)v(\d)$} $name -> mode whole tenth to_whole to_tenth]} {
        return [list channel_mode$mode "channel change in mode $mode" "$whole.$tenth to $to_whole.$to_tenth V"]
    }
    error "charge window $name names no known transition"
}

# Rows of the charge table from the windows (name and kind) and each corner's figures, as two lists: the
# transitions that the row holds, in group order, and the held ones, each {words level value...} in pC.
proc charge_table {windows figures corners} {
    set groups {hiz_mode1 hiz_mode3 mode1_mode3 mode3_mode1 force channel_mode1 channel_mode3}
    set found [dict create]
    set held {}
    foreach window $windows {
        lassign $window name kind
        if {$kind ni {charge held}} continue
        lassign [charge_transition $name] group words level
        set row [list $words $level]
        foreach corner $corners {
            if {![dict exists $figures $corner ${name}_pc]} { error "the charge testbench prints no ${name}_pc at $corner" }
            lappend row [dict get $figures $corner ${name}_pc]
        }
        if {$kind eq "held"} {
            lappend held $row
        } else {
            dict lappend found $group $row
        }
    }
    set rows {}
    foreach group $groups {
        if {![dict exists $found $group]} { error "the charge testbench has no $group transition" }
        lappend rows {*}[lsort -index 0 [lsort -index 1 [dict get $found $group]]]
    }
    if {[llength $held] == 0} { error "the charge testbench has no held transition" }
    return [list $rows $held]
}

# Paragraphs of running text are filled again to 110 columns; tables, lists, headings and directives stay.
proc reflow {text} {
    set blocks {}
    foreach block [split [string map [list \n\n \x00] $text] \x00] {
        set lines [split [string trim $block \n] \n]
        set plain 1
        foreach line $lines {
            if {[regexp {^(=|-|\.\.|\d+\. |\s)} $line]} { set plain 0 }
        }
        if {!$plain} {
            lappend blocks [join $lines \n]
            continue
        }
        set filled {}
        set current ""
        foreach word [regexp -all -inline {\S+} [join $lines " "]] {
            if {$current ne "" && [string length "$current $word"] > 110} {
                # A line must not begin with a word that reStructuredText reads as a list marker ("3.").
                set carried ""
                if {[regexp {^(\d+\.|[-*+])$} $word] && [regexp {^(.*\S) (\S+)$} $current -> current carried]} {
                    set carried "$carried "
                }
                lappend filled $current
                set current $carried$word
            } else {
                set current [expr {$current eq "" ? $word : "$current $word"}]
            }
        }
        lappend filled $current
        lappend blocks [join $filled \n]
    }
    return "[join $blocks \n\n]\n"
}

# The definitions above are sourced alone by the tests.
if {[info exists ::datasheet_definitions_only]} { return }

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build signoff nouba]
set core_run [file join $root build signoff core]
set output [file join $root doc]
set work [file join $root build datasheet]
foreach {option value} $argv {
    switch -- $option {
        -run { set run [file normalize $value] }
        -core-run { set core_run [file normalize $value] }
        -output { set output [file normalize $value] }
        default { error "unknown option $option" }
    }
}
file mkdir $output $work

set corners {tt ss_cold ff_hot ss_cold_low}
set corner_words {
    tt          {typical, 1.8 V, 27 C}
    ss_cold     {slow, 1.62 V, -40 C, passives high}
    ff_hot      {fast, 1.98 V, 105 C, passives low}
    ss_cold_low {slow, 1.62 V, -40 C, passives low}
}

# INPUTS

proc slurp {path} {
    if {![file exists $path]} { error "missing input $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Spec rows of a TOML file, in file order: name, figure, min, max, unit, about, stretch, corners
proc spec_rows {path} {
    set rows {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $current }
            set inside [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        dict set current $key $value
    }
    if {$inside} { lappend rows $current }
    return $rows
}

# Rows of a Markdown table as lists of cells, header and rule dropped
proc markdown_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {![string match {|*|} [string trim $line]]} continue
        lappend rows [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
    }
    if {[llength $rows] < 3} { error "$path has no table rows" }
    return [lrange $rows 2 end]
}

# values.csv as a dict from row name to a list of {where value unit netlist}
proc csv_values {path} {
    package require csv
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path: unexpected header" }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: cannot read '$line'"
        }
        dict lappend values [lindex $fields 0] [lrange $fields 1 end]
    }
    return $values
}

set specs [concat [spec_rows [file join $root signoff nouba.limits.toml]] \
    [spec_rows [file join $root signoff nouba.toml]]]
set table [markdown_rows [file join $run spec table.md]]
set values [csv_values [file join $run spec values.csv]]
if {[llength $table] != [llength $specs]} {
    error "table.md has [llength $table] rows and the configuration [llength $specs]"
}
set report [::json::json2dict [slurp [file join $run report.json]]]
set core_report [::json::json2dict [slurp [file join $core_run report.json]]]

# Cells that the run simulated from their schematics, as its note says; the others were extracted.
set schematic_cells {}
foreach note [dict get $report checks spec notes] {
    if {[regexp {^(.*): simulated from the SPICE netlist} $note -> cells]} {
        set schematic_cells [split [string map {" " ""} $cells] ,]
    }
}

# PLOTS

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    set handle [open $path w]
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} { error "gnuplot: $message" }
}

proc write_data {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
    return $path
}

set style {
set terminal pngcairo noenhanced size 720,440 font "Sans,10"
set grid
set key top left
}

# DC error against input at each corner, the twin below 0.8 V and the follower above
set lines {}
set dash 0
foreach corner $corners {
    incr dash
    foreach {bench file label} {dc_low dc_low.txt twin dc dc.txt follower} {
        lassign [read_columns [file join $run spec $bench $corner $file]] inputs errors
        set path [write_data ${bench}_$corner.txt [lmap x $inputs y $errors {list $x [expr {1e3 * $y}]}]]
        lappend lines "'$path' using 1:2 with lines linewidth 2 dashtype $dash linecolor $dash\
            title '$corner, $label'"
    }
}
gnuplot "$style
set output '[file join $output datasheet_dc_error.png]'
set key bottom left
set xlabel 'input (V)'
set ylabel 'pad minus input (mV)'
set xrange \[0.2:1.2\]
set yrange \[-4:4\]
plot [join $lines {, }]"

# Cases of the ac and loop testbenches in the order that their posts print them, from the figures named
# NAME_CASE_UNIT in a post log
proc bench_cases {log prefix unit} {
    set cases {}
    foreach name [dict keys [logged_figures $log]] {
        if {[regexp "^${prefix}_(.+)_${unit}\$" $name -> case]} { lappend cases $case }
    }
    if {[llength $cases] == 0} { error "$log prints no ${prefix}_CASE_$unit figure" }
    return $cases
}

# Frequency response into 2 pF and 20 pF from a 50 Ohm source at 1.0 V, the ac testbench's case that shows
# the follower's own response
set response_case 50ohm_1v0
set panels {}
foreach load {2p 20p} {
    set lines {}
    foreach corner $corners {
        set folder [file join $run spec ac ${corner}_cload_$load]
        set index [lsearch -exact [bench_cases [file join $folder post.log] peaking db] $response_case]
        if {$index < 0} { error "the ac testbench has no case $response_case at $corner" }
        set columns [read_columns [file join $folder ac.txt]]
        if {[llength $columns] < 2 * $index + 2} { error "ac.txt at $corner holds no case $response_case" }
        lassign [lrange $columns [expr {2 * $index}] [expr {2 * $index + 1}]] freqs mags
        set path [write_data ac_${corner}_$load.txt \
            [lmap f $freqs m $mags {list [expr {$f / 1e6}] [expr {20 * log10($m)}]}]]
        lappend lines "'$path' using 1:2 with lines linewidth 2 title '$corner'"
    }
    lappend panels "set title '[string map {p { pF}} $load] || 1 MOhm'\nplot [join $lines {, }]"
}
gnuplot "$style
set terminal pngcairo noenhanced size 720,640 font 'Sans,10'
set output '[file join $output datasheet_response.png]'
set logscale x
set xrange \[0.01:100\]
set yrange \[-12:3\]
set xlabel 'frequency (MHz)'
set ylabel 'pad over input (dB)'
set multiplot layout 2,1
[join $panels \n]
unset multiplot"

# Settling after Hi-Z to observe, a 400 mV step and a channel change
set windows {}
foreach row [window_rows [file join $root bench settle_windows.txt]] {
    lassign $row name start stop
    lappend windows $name [list $start $stop]
}
set shown {hiz_to_observe {Hi-Z to observe} in0_step {400 mV step} in0_to_in1 {channel change}}
set panels {}
foreach {window title} $shown {
    if {![dict exists $windows $window]} { error "settle_windows.txt has no $window window" }
    lassign [dict get $windows $window] start stop
    set lines {}
    foreach corner {tt ss_cold ff_hot} {
        lassign [read_columns [file join $run spec settle $corner settle.txt]] times pad
        set rows {}
        foreach t $times v $pad {
            if {$t >= $start && $t <= $stop} { lappend rows [list [expr {1e9 * ($t - $start)}] $v] }
        }
        if {[llength $rows] < 10} { error "settle.txt at $corner has no samples in $window" }
        set path [write_data settle_${corner}_$window.txt $rows]
        lappend lines "'$path' using 1:2 with lines linewidth 2 title '$corner'"
    }
    lappend panels "set title '$title'\nplot [join $lines {, }]"
}
gnuplot "$style
set terminal pngcairo noenhanced size 720,780 font 'Sans,10'
set xrange \[0:1000\]
set output '[file join $output datasheet_settling.png]'
set xlabel 'time after the event (ns)'
set ylabel 'pad (V)'
set key bottom right
set multiplot layout 3,1
[join $panels \n]
unset multiplot"

# TEXT

proc limit_words {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne "" && $low == -$high} { return "within +-$high$unit" }
    if {$low ne "" && $high ne ""} { return "$low to $high$unit" }
    if {$low ne ""} { return "at least $low$unit" }
    return "at most $high$unit"
}

# Worst value of a row among the entries of one corner, judged against its limit
proc corner_worst {spec entries corner} {
    set worst ""
    foreach entry $entries {
        lassign $entry where value
        if {[lindex [split $where " ,"] 0] ne $corner} continue
        set score [expr {[dict exists $spec min] && ![dict exists $spec max] ? -$value : abs($value)}]
        if {$worst eq "" || $score > [lindex $worst 0]} { set worst [list $score $value] }
    }
    return [expr {$worst eq "" ? "" : [lindex $worst 1]}]
}

proc number {value} {
    if {$value eq ""} { return "" }
    if {$value == round($value) && abs($value) < 1e6} { return [format %.0f $value] }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} { return [format %.0f $value] }
    if {$magnitude >= 10} { return [format %.1f $value] }
    return [format %.2f $value]
}

# One table row for each non-empty line of a text
proc lines_of {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend rows [string trim $line] }
    }
    return $rows
}

proc rst_table {header rows} {
    foreach row $rows { if {[llength $row] != [llength $header]} { error "table row has [llength $row] cells for [llength $header] columns: $row" } }
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap width $widths cell $header {format %-*s $width $cell}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# Results table, one line a row
set netlist_words [expr {[llength $schematic_cells] ? "extracted core, [join $schematic_cells {, }] schematic" : "extracted"}]
set result_rows {}
foreach spec $specs line $table {
    set name [dict get $spec name]
    lassign $line about limit worst unit where least greatest status
    if {$about ne [dict get $spec about]} { error "table.md row '$about' does not follow $name" }
    set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set cells [lmap corner $corners {number [corner_worst $spec $entries $corner]}]
    switch -glob -- $name {
        model* { set source "model against $netlist_words" }
        logic_* { set source "RTL, switches schematic, model" }
        *_slack - route_violations { set source "routed register" }
        default { set source $netlist_words }
    }
    set shown_status [string map [list " on the schematic" ""] $status]
    lappend result_rows [list $name [limit_words $spec] {*}$cells $shown_status $source]
}

# Peaking, bandwidth and phase margin for each source and opening, worst over the input levels
proc worst_of {figures pattern which} {
    set values [dict values [dict filter $figures key $pattern]]
    if {[llength $values] == 0} { error "no figure matches $pattern" }
    return [tcl::mathfunc::$which {*}$values]
}
set response_rows {}
foreach corner $corners {
    foreach load {2p 20p} {
        set ac [logged_figures [file join $run spec ac ${corner}_cload_$load post.log]]
        set loop [logged_figures [file join $run spec loop ${corner}_cload_$load post.log]]
        lappend response_rows [list $corner [string map {p { pF}} $load] \
            [number [worst_of $ac peaking_50ohm_*_db max]] [number [worst_of $ac peaking_10kohm_*_db max]] \
            [number [worst_of $ac bw_50ohm_*_mhz min]] [number [worst_of $ac bw_10kohm_*_mhz min]] \
            [number [worst_of $loop phase_margin_gate_*_deg min]] [number [worst_of $loop phase_margin_kelvin_*_deg min]]]
    }
}

# Charge drawn from an observed node when its channel connects
set channels {in0 in1 in2 sense in3 in4 in5 in6}
set charge_rows {}
set charge_low_rows {}
foreach corner $corners {
    set log [file join $run spec top $corner post.log]
    lappend charge_rows [list $corner {*}[lmap value \
        [logged_figures $log [lmap channel $channels {string cat charge_ $channel _pc}]] {number $value}]]
    lappend charge_low_rows [list $corner {*}[lmap value \
        [logged_figures $log [lmap channel $channels {string cat charge_ $channel _low_pc}]] {number $value}]]
}
set charge_header [list Corner {*}[lmap channel $channels {string toupper $channel}]]

# A run that signoff voided may still have left figures in its log, so the logs of the charge, pad_cap and
# settle_low testbenches are read only where the bench's row holds a value at that corner.
foreach {bench row} {charge connect_charge pad_cap pad_cap_hiz settle_low settling_low} {
    foreach corner $corners {
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        if {[lsearch -exact -index 0 $entries $corner] < 0} {
            error "the $row row has no value at $corner, so a run of the $bench testbench failed and its figures are not used"
        }
    }
}

# Charge at every kind of connection, from the charge testbench
set charge_window_rows [window_rows [file join $root bench charge_windows.txt]]
set charge_windows [lmap row $charge_window_rows {lrange $row 0 1}]
# Integration length, the same for every window that the row or the held changes read
set charge_spans [lsort -unique [lmap row $charge_window_rows {
    if {[lindex $row 1] ni {charge held}} continue
    format %.2f [expr {1e6 * ([lindex $row 3] - [lindex $row 2])}]
}]]
if {[llength $charge_spans] != 1} { error "the charge windows integrate over [join $charge_spans {, }] us, not one length" }
set charge_figures [dict create]
foreach corner $corners {
    dict set charge_figures $corner [logged_figures [file join $run spec charge $corner post.log]]
}
lassign [charge_table $charge_windows $charge_figures $corners] transition_rows held_rows
# Charges to the hundredth of a pC, without a sign on zero
proc charge_cells {row} {
    return [list {*}[lrange $row 0 1] {*}[lmap value [lrange $row 2 end] {
        string map {-0.00 0.00} [format %.2f $value]
    }]]
}
set transition_rows [lmap row $transition_rows {charge_cells $row}]
set held_words [lmap row $held_rows {string cat "from " [lindex $row 0] " at " [lindex $row 1]}]
set held_rows [lmap row $held_rows {charge_cells $row}]
set transition_header [list Transition Level {*}$corners]

# Pad capacitance in Hi-Z and the load of the disabled follower, from the pad_cap testbench
set pad_cap_rows {}
foreach corner $corners {
    set names {pad_hiz_0v2_pf pad_hiz_0v5_pf pad_hiz_1v0_pf pad_cap_hiz_pf twin_load_mode1_pf follower_load_mode3_pf}
    lappend pad_cap_rows [list $corner {*}[lmap value \
        [logged_figures [file join $run spec pad_cap $corner post.log] $names] {number $value}]]
}

# The twin's overshoot and excursion into mode 3, from the settle_low testbench
set overshoot_rows {}
foreach corner $corners {
    set log [file join $run spec settle_low $corner post.log]
    foreach {start label} {hiz Hi-Z mode1 {mode 1}} {
        set names [concat {*}[lmap level {0v2 0v8} {
            list ${start}_${level}_overshoot_low_mv ${start}_${level}_excursion_low_mv
        }]]
        lappend overshoot_rows [list $corner $label {*}[lmap value [logged_figures $log $names] {number $value}]]
    }
}

set area [dict get $core_report figures core.area_um2]

# Register checks and the fitted model, from the command benches' logs
set logic_log [file join $run spec logic tt command.log]
set flow_log [file join $run spec flow tt command.log]
set names {failures words_applied applying_edges pad_readings pad_error_worst_mv gap_smallest_ns reset_unknowns reset_samples}
foreach name $names value [logged_figures $logic_log $names] {
    set logic($name) $value
}
set names {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns violations cells cell_area_um2}
foreach name $names value [logged_figures $flow_log $names] {
    set flow($name) $value
}
# Residual record over model dies, written by make residual-record
set record [dict create]
package require csv
foreach line [lrange [split [string trim [slurp [file join $root doc residual_record.csv]]] \n] 1 end] {
    set fields [::csv::split $line]
    if {[llength $fields] != 3} { error "residual_record.csv: cannot read '$line'" }
    dict set record [lindex $fields 0] [lindex $fields 1]
}
set residual_rows {}
foreach {key label} {0v9 {0.9 V} 1v1 {1.1 V} worst {worse of the two}} {
    lappend residual_rows [list $label {*}[lmap statistic {mean sigma p50 p99 largest} {
        set name residual_${key}_$statistic
        if {![dict exists $record $name]} { error "residual_record.csv has no $name" }
        dict get $record $name
    }]]
}
foreach name {spread_corner samples sample_seeds spread_netlist tester_corner dies die_seed offset_mean offset_sigma gain_mean gain_sigma offset_gain_correlation noise_rms} {
    if {![dict exists $record $name]} { error "residual_record.csv has no $name" }
}

# A follower whose response has no second-order fit prints no f0 and Q, shown as a dash.
set model_rows {}
foreach {bench label} {model follower model_low twin} {
    foreach corner $corners {
        set figures [logged_figures [file join $run spec $bench $corner command.log]]
        set cells [list $label $corner]
        foreach name {offset_mv gain rout_ohm f0_mhz q dc_error_mv} {
            if {![dict exists $figures $name]} {
                if {$name in {f0_mhz q}} {
                    lappend cells -
                    continue
                }
                error "$bench at $corner prints no $name"
            }
            set value [dict get $figures $name]
            lappend cells [expr {$name eq "gain" ? [format %.5f $value] : [number $value]}]
        }
        lappend model_rows $cells
    }
}

# Each follower's span of the error row and their overlap, from the range testbench
set range_rows {}
foreach corner $corners {
    set names {follower_bottom_mv follower_top_mv twin_bottom_mv twin_top_mv overlap_mv}
    lappend range_rows [list $corner {*}[lmap value \
        [logged_figures [file join $run spec range $corner post.log] $names] {format %.0f $value}]]
}

# DATASHEET

set text [subst {Nouba test-access buffer
========================

Nouba brings one of seven internal DC nodes of a 1.8 V SKY130 optical-link transceiver (IN0 to IN6), or the
sense pad (SENSE), out to the test pad, where a tester reads it with 20 pF in parallel with 1 MOhm. The buffer
is a shifted super-gm source follower. Its output sits one matched Vgs above the input device's source, so the
input Vgs cancels without trim. An NMOS-input follower covers 0.8 to 1.2 V and its PMOS-input twin covers 0.2
to 0.8 V. The twin's range holds at the four corners of the configuration. At fs and 105 C the twin misses the
error row at 0.2 V, and its range and the correction's low point start above 0.2 V. An eight-input
transmission-gate mux selects the node, pad switches give Hi-Z and a direct force path from the pad to the
selected node, and a serial test-control register sets channel and mode with break-before-make switching.

This datasheet is written by tcl/datasheet.tcl (``make datasheet``) from the last ``signoff run`` of
signoff/nouba.toml and signoff/core.toml and from the data that its testbenches wrote. Do not edit it by hand.

Ports
-----

[rst_table {Port Direction Range Notes} [lines_of {
    {VDD, VSS} supply {1.62 to 1.98 V} {one domain for the analog blocks and the register}
    {IBIAS} input {10 uA into the pin} {from the tester; the rows also hold at 8 and 12 uA}
    {IN0 to IN6} input {0.2 to 1.2 V} {internal DC nodes; 0.8 to 1.2 V in mode 1, 0.2 to 0.8 V in mode 3}
    {SENSE} input {0.2 to 1.2 V} {sense pad, driven by the tester}
    {PAD} inout {0 to VDD} {test pad, 20 pF in parallel with 1 MOhm at the tester}
    {TCK, TDI, UPDATE, RST_N} input {1.8 V logic} {TCK up to 10 MHz; RST_N asynchronous, active low}
    {TDO} output {1.8 V logic} {last bit of the shift register}
}]]

Modes
-----

[rst_table {Mode {Switch lines} {Test pad}} [lines_of {
    {Hi-Z (0)} {PULLDOWN} {open; BUS parked at the IBIAS pin's level, both followers disabled}
    {observe (1)} {OBSERVE, OUTPUT_SWITCH, one SEL line} {driven by the NMOS follower, 0.8 to 1.2 V}
    {force (2)} {FORCE, one SEL line} {connected to the selected channel through the force switch}
    {observe low (3)} {OBSERVE_LOW, OUTPUT_SWITCH, one SEL line} {driven by the twin, 0.2 to 0.8 V}
}]]

Reset gives Hi-Z. Mode 0 is the only Hi-Z code. In the first release mode 3 was Hi-Z as well, so a tester
program that parks the pad in mode 3 must park it in mode 0: in mode 3 the twin drives the pad, and a pad swept
by the tester would draw its current.

Control register
----------------

The register shifts a 5-bit word on rising TCK while UPDATE is low, least significant bit first. A rising TCK
with UPDATE high applies it.

[rst_table {Bits Field Values} [lines_of {
    {2:0} channel {0 to 2 select IN0 to IN2, 3 selects SENSE, 4 to 7 select IN3 to IN6}
    {4:3} mode {0 Hi-Z, 1 observe, 2 force, 3 observe with the twin}
}]]

Every switch line that must open opens on the applying edge. The lines that must close follow on the next
falling TCK edge, half a TCK period later, so no channel or mode is ever connected together with another. A
line that keeps its state does not move, so a channel change in observe mode leaves the buffer and the output
switch on, and a change between modes 1 and 3 keeps the output switch closed while one follower hands over
to the other. TCK must be parked low after the last update, so that its falling edge completes the sequence.

TCK runs up to 10 MHz, where the gap is 50 ns. At lower rates the gap grows with the period, and the pad
settles that much later after the applying edge: with TCK at 1 MHz it settles 1.21 us after that edge at tt
and 1.25 us at ss_cold (settle_slow crossing run, extracted core), beyond the 1 us that the settling row counts
from the closing edge.

The register's own testbench (bench/logic/logic.tcl) runs the RTL in Icarus through d_cosim with the mux and
the pad switches as transistors and the Verilog-A model in place of the core, at tt. It applied
[format %.0f $logic(words_applied)] words from preloaded states, with UPDATE held for one and two TCK cycles and
TCK at 10 MHz and 1 MHz, and counted [format %.0f $logic(failures)] failures. The shortest gap it saw was
[number $logic(gap_smallest_ns)] ns, and the worst of [format %.0f $logic(pad_readings)] pad readings in observe
mode was [number $logic(pad_error_worst_mv)] mV from the model's value. After reset from
[format %.0f $logic(reset_samples)] unknown or toggling input patterns, [format %.0f $logic(reset_unknowns)]
outputs were unknown or out of Hi-Z (Icarus).

The register was taken through the stock OpenROAD flow on sky130hd with TCK at 10 MHz and a 5 % derate. It has
[format %.0f $flow(cells)] cells ([number $flow(cell_area_um2)] um2 of cell area) and
[format %.0f $flow(violations)] routing, DRC, antenna or electrical violations.

[rst_table {Liberty {Setup slack (ns)} {Hold slack (ns)}} [list \
    [list {slow (ss, 1.60 V, -40 C)} [number $flow(setup_slack_slow_ns)] [number $flow(hold_slack_slow_ns)]] \
    [list {fast (ff, 1.95 V, -40 C)} [number $flow(setup_slack_fast_ns)] [number $flow(hold_slack_fast_ns)]]]]

Tester's two-point procedure
----------------------------

The tester trims nothing on the die. It corrects the readings of each die with two points:

1. Drive SENSE to 0.8 V, select it in observe mode and read the pad (P1).
2. Drive SENSE to 1.2 V and read the pad again (P2).
3. Take gain = (P2 - P1) / 0.4 V and offset = P1 - 0.8 V x gain.
4. Correct every later reading P of that die as (P - offset) / gain.
5. Take the two points again at each supply and temperature at which the die is read.

bench/correction.sp reproduces the procedure on the transistors at every corner and reports the largest error
left at 0.9 V and 1.1 V (the residual row below).

Nodes below 0.8 V are read through the twin in mode 3 on their own channel, with SENSE replaced by that
channel driven by the tester, and with the twin's two points:

1. Drive the channel to 0.2 V, select it in mode 3 and read the pad (P1).
2. Drive it to 0.7 V and read the pad again (P2).
3. Take gain = (P2 - P1) / 0.5 V and offset = P1 - 0.2 V x gain.
4. Correct every later reading P of that die as (P - offset) / gain.
5. Take the two points again at each supply and temperature at which the die is read.

Both points lie inside the twin's range at the four corners of the configuration, because a line through a
point at the range's edge moves every corrected reading by most of that point's error. bench/correction_low.sp
reports the largest error left at 0.3 V and 0.6 V (the residual_low row).

The spread of that residual over many dies comes from the model (``make residual-record``, outside CI). The
model bench ran [dict get $record samples] fixed-seed mismatch samples (seeds [dict get $record sample_seeds])
at [dict get $record spread_corner] on the [dict get $record spread_netlist], which gave an offset of
[dict get $record offset_mean] mV with a sigma of [dict get $record offset_sigma] mV and a gain of
[dict get $record gain_mean] with a sigma of [dict get $record gain_sigma] (correlation
[dict get $record offset_gain_correlation]). [dict get $record dies] model dies were drawn from that spread
(seed [dict get $record die_seed]). Every reading of a die also carries the transistors' curvature at
[dict get $record tester_corner] and [dict get $record noise_rms] uVrms of Gaussian noise, the noise bench's
figure there, both referred to the input. The residual after the two-point correction is in uV:

[rst_table {Input Mean Sigma Median {99th percentile} Largest} $residual_rows]

Ranges
------

Each follower's error stays within the +-4 mV of the error row over a span that contains its range. The range
testbench sweeps one channel in mode 1 from 0.5 to 1.4 V and in mode 3 from 0.0 to 1.0 V, and gives the ends of
each span (mV) and their overlap, the twin's top less the follower's bottom. A span that reaches the end of its
sweep is shown at that end.

[rst_table {Corner {Follower bottom} {Follower top} {Twin bottom} {Twin top} Overlap} $range_rows]

Results
-------

Each value is the worst of the row at that corner, over the loads or bias currents that the row names, from the
signoff run. The
mux, the twin and the pad switches are schematics with estimated wire loads; the core is the extraction of its drawn
layout.

[rst_table [list Row Limit {*}$corners Status Netlist] $result_rows]

The corners are [join [lmap {corner words} $corner_words {string cat $corner " (" $words ")"}] {, }].

Frequency response
------------------

The ac testbench drives SENSE in mode 1 from a 50 Ohm source, as a tester drives the sense pad or a regulator
output drives its node, and from 10 kOhm, each at 0.8, 1.0 and 1.2 V, into 2 pF and into 20 pF with 1 MOhm.
The loop testbench opens the follower's loop at M2's gate, where the path through M11's gates stays closed,
and at the input of M11's sense switch, which cuts every path through M11's gates, each at the same three
levels. The peaking and stability rows hold the worst of all these cases, and the bandwidth row the lowest.
Each cell below is the worst over the three levels, from the signoff run ($netlist_words).

[rst_table {Corner Load {Peaking, 50 Ohm (dB)} {Peaking, 10 kOhm (dB)} {Bandwidth, 50 Ohm (MHz)} {Bandwidth, 10 kOhm (MHz)} {Margin at M2's gate (deg)} {Margin at the sense input (deg)}} $response_rows]

The twin's rows peaking_low and stability_low come from the ac_low and loop_low testbenches with the input at
0.5 V. At 0.8 V, slow and cold, the twin peaks by more than 1 dB into 20 pF and its phase margin falls below 45 deg.

Behavioural model
-----------------

model/buffer.va describes the buffer in observe mode from BUS to the pad. The output is offset + gain x input
behind the output resistance, shaped by H(s) = (1 + s/(Q w0)) / (1 + s/(Q w0) + s^2/w0^2), and it is left open
when EN is low. The model benches fit it to each follower's transistors at each corner (DC transfer over the
follower's range, 0.8 to 1.2 V or 0.2 to 0.8 V, a load step at the pad and the response into 20 pF) and compare
the fitted model with the DC transfer.

[rst_table {Follower Corner {Offset (mV)} Gain {Rout (Ohm)} {f0 (MHz)} Q {DC error (mV)}} $model_rows]

The twin's response from BUS to the pad is close to a single pole, which the second-order shape cannot follow, so its f0 and Q are not fitted. The logic testbench gives the twin's model the shape at a Q of 0.01
with f0 set at the transistors' -3 dB point.

Pad capacitance
---------------

The pad_cap testbench reads the capacitance into the pad pin in Hi-Z with the tester's 20 pF and 1 MOhm
removed, from AC runs at 10 Hz, checked at 20 Hz, with the pad held at levels from 0 V to VDD in steps of at most 0.2 V. It also
reads the load that each disabled follower puts on PAD through the closed output switch, at the levels that the
other one observes: the twin over 0.8 to 1.2 V for mode 1 and the NMOS follower over 0.2 to 0.8 V for mode 3.
The load columns give the largest value over those levels, and the pad_cap_hiz row holds the largest in Hi-Z.
Values are in pF, from the signoff run ($netlist_words).

[rst_table {Corner {Hi-Z, 0.2 V} {Hi-Z, 0.5 V} {Hi-Z, 1.0 V} {Hi-Z, largest} {Twin, mode 1} {Follower, mode 3}} \
    $pad_cap_rows]

Charge drawn at connection
--------------------------

When a channel connects, the mux and the observing follower's input draw charge from the observed node. The
top testbench integrates the current of each channel's 10 kOhm source over the connection (pC), first with
every channel observed in mode 1 at a level from 0.8 to 1.2 V, then in mode 3 at a level from 0.2 to 0.8 V.
IN0 connects from Hi-Z in both passes, and every other channel from the one before it.

Mode 1, NMOS follower:

[rst_table $charge_header $charge_rows]

Mode 3, twin:

[rst_table $charge_header $charge_low_rows]

The charge testbench drives the switch lines in the register's order without the register, through every kind
of connection. Each channel sits at its own level, so the level names the observed channel. The charge is the
current through that channel's 10 kOhm integrated over [format %g $charge_spans] us from the applying edge, less the steady current
at the end, and it is positive where the circuit takes charge from the node. Out of Hi-Z the pad starts either
at 0 V, where the tester's 1 MOhm leaves it, or at VDD, where a forced pad may be left. The connect_charge row
holds the largest magnitude in the table. Values are in pC, from the signoff run ($netlist_words).

[rst_table $transition_header $transition_rows]

The [expr {[llength $held_words] > 1 ? "changes" : "change"}] [join $held_words { and }] [expr {[llength $held_words] > 1 ? "are" : "is"}] outside the row, because the follower that wakes starts outside its own range:

[rst_table $transition_header $held_rows]

Changes into mode 3
-------------------

The settle_low testbench changes into mode 3 at 0.2 V and at 0.8 V, both from Hi-Z and from mode 1. The
overshoot is the largest excursion of the pad past its final value in the direction of the change. The
excursion is the largest distance outside the span between the pad's starting and final values, so it also
counts a kick against the change. Values are in mV, from the signoff run ($netlist_words).

[rst_table {Corner From {Overshoot, 0.2 V} {Excursion, 0.2 V} {Overshoot, 0.8 V} {Excursion, 0.8 V}} $overshoot_rows]

Curves
------

DC error at the pad against the input at each corner (dc testbench):

.. image:: datasheet_dc_error.png

Frequency response from SENSE, driven from 50 Ohm at 1.0 V, to the pad into 2 pF and 20 pF (ac testbench):

.. image:: datasheet_response.png

Pad voltage after Hi-Z to observe, after a 400 mV step through 10 kOhm and after a channel change (settle
testbench):

.. image:: datasheet_settling.png

Layout
------

The core (follower and bias) is drawn in Magic and covers [format %.0f $area] um2. The twin, the mux and the pad
switches are not drawn yet.

.. image:: core_layout.png

The routed register (stock OpenROAD flow, sky130hd):

.. image:: register_layout.png
}]

set text [reflow $text]
set handle [open [file join $output datasheet.rst] w]
puts -nonewline $handle $text
close $handle
puts "wrote [file join $output datasheet.rst]"
