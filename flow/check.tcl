set run build/flow
set results $run/results/sky130hd/nouba_ctrl/base
set reports $run/reports/sky130hd/nouba_ctrl/base
set logs $run/logs/sky130hd/nouba_ctrl/base
set figures {}

proc fail {message} {
    puts stderr "flow check: $message"
    exit 1
}

proc figure {name value} {
    lappend ::figures [format "%s = %s" $name $value]
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# RUN IS PRESENT AND CURRENT
set odb $results/6_final.odb
set spef $results/6_final.spef
foreach path [list $odb $spef $reports/5_route_drc.rpt $reports/6_drc.lyrdb $logs/5_2_route.log] {
    if {![file exists $path]} {
        fail "$path is missing; run make flow"
    }
}
foreach source {rtl/nouba_ctrl.sv flow/config.mk flow/nouba_ctrl.sdc} {
    if {[file mtime $source] > [file mtime $odb]} {
        fail "$source is newer than $odb; run make flow"
    }
}

# CORNER LIBRARIES
# Read from the flow's own configuration, so the check times what the flow repaired.
set config [read_text flow/config.mk]
set library_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {slow fast}
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^export $key\\s*=\\s*\\\$\\(LIB_DIR\\)/(\\S+)\\s*\$" $config -> library]} {
        fail "no $key in flow/config.mk"
    }
    set libraries($corner) $library_dir/$library
}

# LOAD ROUTED DESIGN
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $libraries($corner)
}
read_db $odb
read_sdc flow/nouba_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $spef

# SLACK PER CORNER
set worst_setup 1e30
set worst_hold 1e30
foreach corner $corners {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no constrained path at the $corner corner"
    }
    figure setup_slack_${corner}_ns [format %.3f $setup]
    figure hold_slack_${corner}_ns [format %.3f $hold]
    set worst_setup [expr {min($worst_setup, $setup)}]
    set worst_hold [expr {min($worst_hold, $hold)}]
}
# check_setup returns 1 when every endpoint is constrained and no clock is missing.
set constraint_errors [expr {[check_setup -verbose] ? 0 : 1}]
figure setup_slack_ns [format %.3f $worst_setup]
figure hold_slack_ns [format %.3f $worst_hold]

# ELECTRICAL RULES
# The kit's Liberty sets no fanout limit, and counting fanout violations then crashes OpenSTA.
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]

# ANTENNA
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    fail "check_antennas returned '$antenna'"
}

# ROUTING DRC
set route_log [read_text $logs/5_2_route.log]
if {[string first "DRT-0198" $route_log] < 0} {
    fail "detailed routing did not complete"
}
set routed [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {[llength $routed] == 0} {
    fail "no violation count in the detailed routing log"
}
set routing [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$routing != [lindex $routed end]} {
    fail "routing report lists $routing violations, its log [lindex $routed end]"
}

# KLAYOUT DRC
set drc_text [read_text $reports/6_drc.lyrdb]
if {[string first "</report-database>" $drc_text] < 0} {
    fail "the KLayout DRC report is incomplete"
}
set layout [regexp -all {<item>} $drc_text]

figure routing_drc $routing
figure antenna_nets $antenna
figure layout_drc $layout
figure electrical $electrical
figure constraint_errors $constraint_errors
figure violations [expr {$routing + $antenna + $layout + $electrical + $constraint_errors}]

# SIZE
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
figure cells $cells
figure cell_area_um2 [format %.1f [expr {$area / $micron / $micron}]]

set channel [open $::env(CHECK_DIR)/check.txt w]
puts $channel [join $figures \n]
close $channel
