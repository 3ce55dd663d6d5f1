package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::datasheet_definitions_only 1
source [file join $root tcl datasheet.tcl]

# One window of every group, out of group order, with a setup, a known and a held window among them
set windows {
    {known_rc known}
    {hiz_to_mode1_1v2 charge}
    {mode1_to_mode3_1v2 held}
    {mode3_to_mode1_1v2 charge}
    {channel_mode1_1v2_to_0v8 charge}
    {mode1_to_mode3_0v8 charge}
    {channel_mode3_0v8_to_0v2 charge}
    {hiz setup}
    {hiz_vdd_to_mode3_0v8 charge}
    {hiz_to_mode3_0v8 charge}
    {hiz_to_mode1_0v8 charge}
    {force_to_mode1_1v0 charge}
    {end end}
}

# Each figure at tt is its window's position, and at ss_cold its negative less a half
proc figures {windows} {
    set result [dict create]
    set position 0
    foreach window $windows {
        incr position
        dict set result tt [lindex $window 0]_pc $position
        dict set result ss_cold [lindex $window 0]_pc [expr {-$position - 0.5}]
    }
    return $result
}

test transition-1 {a change out of Hi-Z names the pad's starting level} -body {
    list [charge_transition hiz_to_mode3_0v2] [charge_transition hiz_vdd_to_mode1_1v2]
} -result {{hiz_mode3 {Hi-Z (pad at 0 V) to mode 3} {0.2 V}} {hiz_mode1 {Hi-Z (pad at VDD) to mode 1} {1.2 V}}}

test transition-2 {mode changes, force and channel changes} -body {
    list [charge_transition mode3_to_mode1_0v8] [charge_transition force_to_mode3_0v5] \
        [charge_transition channel_mode1_1v0_to_0v5]
} -result {{mode3_mode1 {mode 3 to mode 1} {0.8 V}} {force {force to mode 3} {0.5 V}} {channel_mode1 {channel change in mode 1} {1.0 to 0.5 V}}}

test transition-3 {a garbled or unknown name fails} -body {
    lmap name {mode1_to_mode1_0v8 hiz_to_mode2_0v8 channel_mode3_0v8 charge_in0_pc} {
        catch {charge_transition $name}
    }
} -result {1 1 1 1}

test table-1 {rows in group order with each corner's figure, the held window apart} -body {
    charge_table $windows [figures $windows] {tt ss_cold}
} -result [list [list \
    {{Hi-Z (pad at 0 V) to mode 1} {0.8 V} 11 -11.5} \
    {{Hi-Z (pad at 0 V) to mode 1} {1.2 V} 2 -2.5} \
    {{Hi-Z (pad at 0 V) to mode 3} {0.8 V} 10 -10.5} \
    {{Hi-Z (pad at VDD) to mode 3} {0.8 V} 9 -9.5} \
    {{mode 1 to mode 3} {0.8 V} 6 -6.5} \
    {{mode 3 to mode 1} {1.2 V} 4 -4.5} \
    {{force to mode 1} {1.0 V} 12 -12.5} \
    {{channel change in mode 1} {1.2 to 0.8 V} 5 -5.5} \
    {{channel change in mode 3} {0.8 to 0.2 V} 7 -7.5}] \
    [list {{mode 1 to mode 3} {1.2 V} 3 -3.5}]]

test table-2 {the corners come in the order asked} -body {
    lindex [charge_table $windows [figures $windows] {ss_cold tt}] 1
} -result {{{mode 1 to mode 3} {1.2 V} -3.5 3}}

test table-3 {a figure missing at one corner fails} -body {
    set figures [figures $windows]
    dict unset figures ss_cold channel_mode3_0v8_to_0v2_pc
    charge_table $windows $figures {tt ss_cold}
} -returnCodes error -result {the charge testbench prints no channel_mode3_0v8_to_0v2_pc at ss_cold}

test table-4 {a corner that was not run fails} -body {
    charge_table $windows [figures $windows] {tt ff_hot}
} -returnCodes error -match glob -result {*at ff_hot}

test table-5 {a kind of transition with no window fails} -body {
    set short [lsearch -all -inline -not -glob $windows force_*]
    charge_table $short [figures $short] {tt}
} -returnCodes error -result {the charge testbench has no force transition}

test table-6 {no held window fails} -body {
    set short [lsearch -all -inline -not -glob $windows {* held}]
    charge_table $short [figures $short] {tt}
} -returnCodes error -result {the charge testbench has no held transition}

# Twenty words and "abc mode" fill 108 columns, so the paragraph would break before "3."
set filler [string repeat "word " 20]

test reflow-1 {a number and its period do not begin a line} -body {
    set text [reflow "${filler}abc mode 3. Then more."]
    lmap line [split [string trim $text] \n] {regexp {^\d+\. } $line}
} -result {0 0}

test reflow-2 {the word before the number goes down with it} -body {
    lindex [split [string trim [reflow "${filler}abc mode 3. Then more."]] \n] end
} -result {mode 3. Then more.}

test reflow-3 {a list stays as written} -body {
    reflow "Steps:\n\n1. one\n2. two"
} -result "Steps:\n\n1. one\n2. two\n"

cleanupTests
