# SIZES
# Lengths in um. Counts follow xschem/follower.sch.
array set size {
    pair_device        sky130_fd_pr__nfet_01v8_lvt
    pair_finger_w      10
    pair_l             3
    pair_fingers       8
    pair_unit_fingers  2
    pair_dummy_fingers 1
    stack_gap          0.5
    stack_rail_w       0.8
    gate_rail_w        0.5
    gate_rail_pitch    1.0
    gate_stub_w        0.5
    tap_clearance      0.4
    tap_to_nwell       0.6
    cc_count           8
    cc_columns         4
    cc_w               32
    cc_l               32
    cc_row_gap         3
    cin_w              16
    cin_l              16
    rz_l               7
    group_space        6
}

# Per-device nets of the input pair, as in the follower's schematic
set pair_roles {
    M1    {source A drain B   gate BUS}
    M11   {source A drain OUT gate PAD}
    dummy {source A drain A   gate A}
}

set root [pwd]
set out $root/build/layout
file mkdir $out

drc off
snap internal
units internal

# GEOMETRY HELPERS

proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc setbox {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc boxum {} {
    lmap value [box values] {magic::i2u $value}
}

# A contact or via through the kit's own drawing procedures, which add the metal enclosures
proc via {kind x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# A via1 of one cut centred on a point, with m1 and m2 pads around it
proc via1_at {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A kit device from its generator, its bounding box's lower left corner at x y
proc place {device name x y args} {
    setbox $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    return [boxum]
}

# COMMON STACK

# Units of two devices in the order A B B A, repeated, so that each device's centroid sits mid-row
proc interleave {first second count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            lappend order $first $second
        } else {
            lappend order $second $first
        }
    }
    return $order
}

# A row of generator devices, left to right from x y, with one dummy at each end.
# Each entry of the result is a dict: name role nf l w bbox.
proc stack_row {prefix device order w l unit_fingers dummy_fingers gap x y} {
    set units {}
    set index 0
    foreach role [list dummy {*}$order dummy] {
        set nf [expr {$role eq "dummy" ? $dummy_fingers : $unit_fingers}]
        set name ${prefix}_${role}_$index
        set bbox [place $device $name $x $y w $w l $l nf $nf guard 0]
        lappend units [dict create name $name role $role nf $nf l $l w $w bbox $bbox]
        set x [expr {[lindex $bbox 2] + $gap}]
        incr index
    }
    return $units
}

# Source and drain columns of one unit, even columns on the source
proc unit_columns {unit} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    set nf [dict get $unit nf]
    set pitch [expr {[dict get $unit l] + 0.29}]
    set center [expr {($x1 + $x2) / 2.0}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$center + ($i - $nf / 2.0) * $pitch}]
    }
    return $columns
}

proc unit_gates {unit} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    set nf [dict get $unit nf]
    set pitch [expr {[dict get $unit l] + 0.29}]
    set center [expr {($x1 + $x2) / 2.0}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend gates [expr {$center + ($j - ($nf - 1) / 2.0) * $pitch}]
    }
    return $gates
}

proc row_bbox {units} {
    lassign [dict get [lindex $units 0] bbox] x1 y1 x2 y2
    foreach unit $units {
        lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
        set x1 [expr {min($x1, $ux1)}]
        set y1 [expr {min($y1, $uy1)}]
        set x2 [expr {max($x2, $ux2)}]
        set y2 [expr {max($y2, $uy2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Straps a row on metal. Sources and drains go up through via1 to one m2 rail per net laid over the
# diffusion, and every gate goes up on m1 from its top contact to one m2 rail per net above gate_y.
# Rails span their own columns, or span_x1 to span_x2 for the nets in full_span.
# Returns a dict of rail boxes by "sd NET" and "gate NET".
proc stack_straps {units roles gate_y full_span span_x1 span_x2} {
    global size
    set rails {}

    # SOURCE AND DRAIN RAILS
    set sd_nets {}
    set columns_of [dict create]
    foreach unit $units {
        set nets [dict get $roles [dict get $unit role]]
        set index 0
        foreach x [unit_columns $unit] {
            set net [dict get $nets [expr {$index % 2 == 0 ? "source" : "drain"}]]
            if {$net ni $sd_nets} {lappend sd_nets $net}
            dict lappend columns_of $net $x
            incr index
        }
    }
    lassign [dict get [lindex $units 0] bbox] x1 y1 x2 y2
    set center_y [expr {($y1 + $y2) / 2.0}]
    set w [dict get [lindex $units 0] w]
    set slot [expr {$w / [llength $sd_nets]}]
    set half [expr {min($size(stack_rail_w), $slot - 0.3) / 2.0}]
    set k 0
    foreach net $sd_nets {
        set y [expr {$center_y - $w / 2.0 + ($k + 0.5) * $slot}]
        set xs [dict get $columns_of $net]
        if {$net in $full_span} {
            set left $span_x1
            set right $span_x2
        } else {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        }
        rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        foreach x $xs {via1_at $x $y}
        dict set rails "sd $net" [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
        incr k
    }

    # GATE RAILS
    set gate_nets {}
    set gates_of [dict create]
    foreach unit $units {
        set net [dict get $roles [dict get $unit role] gate]
        if {$net ni $gate_nets} {lappend gate_nets $net}
        foreach x [unit_gates $unit] {
            dict lappend gates_of $net [list $x [expr {[lindex [dict get $unit bbox] 3] - 0.28}]]
        }
    }
    set k 0
    foreach net $gate_nets {
        set y [expr {$gate_y + $k * $size(gate_rail_pitch)}]
        set xs {}
        foreach gate [dict get $gates_of $net] {
            lassign $gate x pad_y
            lappend xs $x
            set stub [expr {$size(gate_stub_w) / 2.0}]
            rect m1 [expr {$x - $stub}] $pad_y [expr {$x + $stub}] [expr {$y + 0.18}]
            via1_at $x $y
        }
        set half [expr {$size(gate_rail_w) / 2.0}]
        if {$net in $full_span} {
            set left $span_x1
            set right $span_x2
        } else {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        }
        rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        dict set rails "gate $net" [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
        incr k
    }
    return $rails
}

# Tap ring on the box's outline with contacts down both sides on m1, from y1 up to top_y.
# The nwell guard also lays an n-well over the whole box.
proc tap_ring {x1 y1 x2 y2 top_y {guard subconn_guard}} {
    setbox $x1 $y1 $x2 $y2
    sky130::${guard}_draw
    foreach x [list $x1 $x2] {
        via mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$x - 0.18}] [expr {$y1 + 0.3}] [expr {$x + 0.18}] $top_y
    }
}

# Deep n-well with its n-well ring, and the ring's bottom side on an m2 rail as wide as the ring
proc deep_nwell {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set y [expr {$y1 - 0.03}]
    via mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.4}] [expr {$y - 0.18}] [expr {$x2 - 0.4}] [expr {$y + 0.18}]
    via via1 [expr {$x1 + 0.5}] [expr {$y - 0.13}] [expr {$x2 - 0.5}] [expr {$y + 0.13}]
    rect m2 [expr {$x1 - 0.4}] [expr {$y - 0.3}] [expr {$x2 + 0.4}] [expr {$y + 0.3}]
    return [list [expr {$x1 - 0.4}] [expr {$y - 0.3}] [expr {$x2 + 0.4}] [expr {$y + 0.3}]]
}

# INPUT PAIR

proc draw_pair {} {
    global size pair_roles rails
    load pair -quiet

    # The tap ring, the deep n-well and its n-well ring lie around the row, so the row starts inset
    set ring [expr {$size(tap_clearance) + 0.085}]
    set edge [expr {0.085 + $size(tap_to_nwell) + 1.03}]
    set inset [expr {$ring + $edge + 0.4}]
    set units_per_device [expr {$size(pair_fingers) / $size(pair_unit_fingers)}]
    set order [interleave M1 M11 $units_per_device]
    set units [stack_row pair $size(pair_device) $order $size(pair_finger_w) $size(pair_l) \
        $size(pair_unit_fingers) $size(pair_dummy_fingers) $size(stack_gap) $inset $inset]
    lassign [row_bbox $units] x1 y1 x2 y2

    # TAP RING
    set tx1 [expr {$x1 - $ring}]
    set ty1 [expr {$y1 - $ring}]
    set tx2 [expr {$x2 + $ring}]
    set ty2 [expr {$y2 + $ring}]

    # DEEP N-WELL
    set dx1 [expr {$tx1 - $edge}]
    set dy1 [expr {$ty1 - $edge}]
    set dx2 [expr {$tx2 + $edge}]
    set dy2 [expr {$ty2 + $edge}]
    rect pwell [expr {$dx1 + 1.03}] [expr {$dy1 + 1.03}] [expr {$dx2 - 1.03}] [expr {$dy2 - 1.03}]
    set vdd [deep_nwell $dx1 $dy1 $dx2 $dy2]

    # STRAPS
    set gate_y [expr {$dy2 + 0.8}]
    set rails_of [stack_straps $units $pair_roles $gate_y {A B OUT BUS PAD} \
        [expr {$dx1 - 0.4}] [expr {$dx2 + 0.4}]]
    set tie [lindex [dict get $rails_of "gate A"] 3]
    tap_ring $tx1 $ty1 $tx2 $ty2 $tie
    foreach x [list $tx1 $tx2] {
        set rail [dict get $rails_of "sd A"]
        via1_at $x [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
        set rail [dict get $rails_of "gate A"]
        via1_at $x [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}]
    }

    # LABELS
    set rails(pair) [dict create]
    foreach {name key} {A "sd A" B "sd B" OUT "sd OUT" BUS "gate BUS" PAD "gate PAD"} {
        lassign [dict get $rails_of $key] rx1 ry1 rx2 ry2
        pin $name m2 $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
        dict set rails(pair) $name [list $ry1 $ry2]
    }
    lassign $vdd vx1 vy1 vx2 vy2
    pin VDD m2 $vx1 $vy1 [expr {$vx1 + 0.5}] $vy2
    dict set rails(pair) VDD [list $vy1 $vy2]
    dict set rails_of vdd $vdd
    return $rails_of
}

# CAPACITORS

# Plates in rows of columns, bottom plates merged on one m3 sheet, top plates tied by an m4 bar above
# each row and a spine on the left. Returns the m4 spine and the m3 sheet.
proc draw_mim {cell count columns w l row_gap} {
    load $cell -quiet
    set plates {}
    set rows [expr {($count + $columns - 1) / $columns}]
    set y 0
    for {set row 0} {$row < $rows} {incr row} {
        set x 0
        for {set column 0} {$column < $columns && [llength $plates] < $count} {incr column} {
            set bbox [place sky130_fd_pr__cap_mim_m3_1 ${cell}_[llength $plates] $x $y \
                w $w l $l wmax $w lmax $l]
            lappend plates $bbox
            set x [expr {[lindex $bbox 2] + 1.2}]
        }
        set y [expr {[lindex $bbox 3] + $row_gap}]
    }
    lassign [row_bbox [lmap bbox $plates {dict create bbox $bbox}]] x1 y1 x2 y2
    rect m3 $x1 $y1 $x2 $y2

    # TOP PLATES
    set spine_x1 [expr {$x1 - 2.5}]
    set spine_x2 [expr {$x1 - 0.5}]
    set bar_y2 $y1
    foreach bbox $plates {
        lassign $bbox px1 py1 px2 py2
        set center [expr {$px1 + 0.2 + $w / 2.0}]
        set bar_y1 [expr {$py2 + 0.5}]
        set bar_y2 [expr {$py2 + 2.5}]
        rect m4 [expr {$center - 1}] [expr {$py1 + $l}] [expr {$center + 1}] $bar_y2
        rect m4 $spine_x1 $bar_y1 $px2 $bar_y2
    }
    rect m4 $spine_x1 $y1 $spine_x2 $bar_y2
    return [list [list $spine_x1 $y1 $spine_x2 $bar_y2] [list $x1 $y1 $x2 $y2]]
}

proc draw_caps {} {
    global size
    lassign [draw_mim cc $size(cc_count) $size(cc_columns) $size(cc_w) $size(cc_l) $size(cc_row_gap)] top bottom
    pin NZ m4 {*}[lrange $top 0 1] [lindex $top 2] [expr {[lindex $top 1] + 2}]
    pin VDD m3 {*}[lrange $bottom 0 1] [expr {[lindex $bottom 0] + 2}] [expr {[lindex $bottom 1] + 2}]

    lassign [draw_mim cin 1 1 $size(cin_w) $size(cin_l) 0] top bottom
    pin BUS m4 {*}[lrange $top 0 1] [lindex $top 2] [expr {[lindex $top 1] + 2}]
    pin VSS m3 {*}[lrange $bottom 0 1] [expr {[lindex $bottom 0] + 2}] [expr {[lindex $bottom 1] + 2}]
}

# ZERO RESISTOR

proc draw_rz {} {
    global size
    load rz -quiet
    lassign [place sky130_fd_pr__res_high_po_0p35 rz_0 0 0 l $size(rz_l)] x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2.0}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set head [expr {$size(rz_l) / 2.0 + 0.3}]
    pin B m1 [expr {$center - 0.125}] [expr {$middle + $head}] [expr {$center + 0.125}] [expr {$middle + $head + 0.5}]
    pin NZ m1 [expr {$center - 0.125}] [expr {$middle - $head - 0.5}] [expr {$center + 0.125}] [expr {$middle - $head}]

    # Guard ring to VSS on its left side
    set x [expr {$center - 0.74}]
    via mcon [expr {$x - 0.085}] [expr {$middle - 1}] [expr {$x + 0.085}] [expr {$middle + 1}]
    pin VSS m1 [expr {$x - 0.145}] [expr {$middle - 1}] [expr {$x + 0.145}] [expr {$middle + 1}]
}

# CORE

proc instance {cell name x y} {
    setbox $x $y $x $y
    getcell $cell
    identify $name
    return [boxum]
}

proc measure {cell} {
    global cell_box
    load $cell
    select top cell
    set cell_box($cell) [boxum]
    lassign $cell_box($cell) x1 y1 x2 y2
    puts "AREA $cell [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
}

# Shifts a box of a group cell to where its instance sits
proc moved {cell placed box} {
    global cell_box
    set dx [expr {[lindex $placed 0] - [lindex $cell_box($cell) 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $cell_box($cell) 1]}]
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

set pair_rails [draw_pair]
draw_caps
draw_rz
foreach cell {pair cc cin rz} {measure $cell}

load core -quiet
set pair_box [instance pair pair_0 0 0]
set x [expr {[lindex $pair_box 2] + $size(group_space)}]
set cc_box [instance cc cc_0 $x 0]
set x [expr {[lindex $cc_box 2] + $size(group_space)}]
set cin_box [instance cin cin_0 $x 0]
instance rz rz_0 $x [expr {[lindex $cin_box 3] + $size(group_space)}]

# PINS
# Pins lie on the input pair's rails. IBIAS, EN and G2 have no device drawn yet and get a stub at the left edge.
foreach {name key layer} {BUS "gate BUS" m2 PAD "gate PAD" m2 OUT "sd OUT" m2 B "sd B" m2 VDD vdd m2} {
    lassign [moved pair $pair_box [dict get $pair_rails $key]] x1 y1 x2 y2
    pin $name $layer [expr {$x1 + 0.6}] $y1 [expr {$x1 + 1.1}] $y2
}
lassign $cin_box x1 y1 x2 y2
pin VSS m3 [expr {$x1 + 3}] [expr {$y1 + 0.5}] [expr {$x1 + 4}] [expr {$y1 + 1.5}]
set x [expr {[lindex $pair_box 0] - 4}]
set y [lindex $pair_box 3]
foreach name {IBIAS EN G2} {
    set y [expr {$y - 2}]
    pin $name m2 $x $y [expr {$x + 1}] [expr {$y + 0.5}]
}
measure core

# One GDS holds the core and every group as its own cell. A second gds write in the same session drops the
# RPM layer of the poly resistor, so each group is checked by its cell name in this file.
gds write $out/core.gds
quit -noprompt
