# SIZES
# Lengths in um. Counts follow xschem/follower.sch. The implant of a p-tap ring reaches 0.215 um past the
# ring's centre line in the GDS, 0.09 um more than Magic shows, so NMOS cells are inset by that much.
array set size {
    pair_device        sky130_fd_pr__nfet_01v8_lvt
    pair_finger_w      10
    pair_l             3
    pair_fingers       8
    pair_unit_fingers  2
    pair_dummy_fingers 1
    stack_gap          0.5
    stack_rail_w       0.8
    rail_w             0.5
    rail_space         0.3
    channel_margin     0.4
    misc_gap           1.2
    gate_rail_w        0.5
    gate_rail_pitch    1.0
    gate_stub_w        0.5
    tap_clearance      0.4
    nwell_edge         0.265
    ptap_edge          0.215
    tap_to_nwell       0.6
    cc_count           10
    cc_columns         4
    cc_w               32
    cc_l               32
    cc_row_gap         3
    cin_w              18.7
    cin_l              18.7
    rz_l               4.5
    rin_l              4.5
    group_space        6
    column_gap         4
    trunk_w            0.6
    supply_trunk_w     2.0
    trunk_space        0.8
    strap_w            1.2
}

# Per-device nets of the input pair, as in the follower's schematic
set pair_roles {
    M1    {source A drain B   gate G1}
    M11   {source A drain OUT gate G11}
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

# A coordinate on the drawing grid, as Magic paints it
proc grid {value} {
    return [format %.3f [expr {[internal $value] * 0.005}]]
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

# x of the nf + 1 source and drain columns and of the nf gates of a device centred on center
proc finger_x {center l nf} {
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$center + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend gates [expr {$center + ($j - ($nf - 1) / 2.0) * $pitch}]
    }
    return [list $columns $gates]
}

proc unit_finger_x {unit} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    return [finger_x [expr {($x1 + $x2) / 2.0}] [dict get $unit l] [dict get $unit nf]]
}

# Source and drain columns of one unit, even columns on the source
proc unit_columns {unit} {
    return [lindex [unit_finger_x $unit] 0]
}

proc unit_gates {unit} {
    return [lindex [unit_finger_x $unit] 1]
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
    set rails_of [stack_straps $units $pair_roles $gate_y {A B OUT G1 G11} \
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
    foreach {name key} {A "sd A" B "sd B" OUT "sd OUT" G1 "gate G1" G11 "gate G11"} {
        lassign [dict get $rails_of $key] rx1 ry1 rx2 ry2
        pin $name m2 $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
        dict set rails(pair) $name [list [grid $ry1] [grid $ry2]]
    }
    lassign $vdd vx1 vy1 vx2 vy2
    pin VDD m2 $vx1 $vy1 [expr {$vx1 + 0.5}] $vy2
    dict set rails(pair) VDD [list [grid $vy1] [grid $vy2]]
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
    pin G1 m4 {*}[lrange $top 0 1] [lindex $top 2] [expr {[lindex $top 1] + 2}]
    pin VSS m3 {*}[lrange $bottom 0 1] [expr {[lindex $bottom 0] + 2}] [expr {[lindex $bottom 1] + 2}]
}

# ZERO AND INPUT RESISTORS

# Vertical body with one net at the top head and the other at the bottom one. Rails for both and the guard
# ring's VSS run across the cell on m2, as in the transistor groups.
proc draw_resistor {cell top_net bottom_net length} {
    global size rails
    load $cell -quiet
    lassign [place sky130_fd_pr__res_high_po_0p35 ${cell}_0 0 0 l $length] x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2.0}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set head [expr {$length / 2.0 + 0.3}]
    set half [expr {$size(rail_w) / 2.0}]

    set top [expr {$middle + $head + 0.25}]
    set bottom [expr {$middle - $head - 0.25}]
    rect m1 [expr {$center - 0.125}] [expr {$middle + $head}] [expr {$center + 0.125}] [expr {$middle + $head + 0.5}]
    rect m1 [expr {$center - 0.125}] [expr {$middle - $head - 0.5}] [expr {$center + 0.125}] [expr {$middle - $head}]
    via1_at $center $top
    via1_at $center $bottom

    # Guard ring to VSS on its left side
    set x [expr {$center - 0.74}]
    via mcon [expr {$x - 0.085}] [expr {$middle - 1}] [expr {$x + 0.085}] [expr {$middle + 1}]
    rect m1 [expr {$x - 0.145}] [expr {$middle - 1}] [expr {$x + 0.145}] [expr {$middle + 1}]
    via1_at $x $middle

    set all [dict create $top_net [list [expr {$top - $half}] [expr {$top + $half}]] \
        VSS [list [expr {$middle - $half}] [expr {$middle + $half}]] \
        $bottom_net [list [expr {$bottom - $half}] [expr {$bottom + $half}]]]
    draw_rails $all $x1 $x2
    set rails($cell) $all
}

# FINGER ROWS

# Model, finger width, length, fingers, then drain, gate and source, as in the follower's and the bias's schematics.
# M4's gate is NBIAS in the follower, which the core ties to IBIAS.
array set mos {
    M3   {pfet_01v8     10   1.5  14 D3    PBIAS VDD}
    M3R  {pfet_01v8     10   1.5  14 D3R   PBIAS VDD}
    M2   {pfet_01v8_lvt 8    0.5  6  OUT   G2    S2}
    M2R  {pfet_01v8_lvt 8    0.5  1  BR    BR    S2R}
    MH   {pfet_01v8     8    0.5  8  S2    ENB   VDD}
    MHR  {pfet_01v8     10.67 0.5 1  S2R   VSS   VDD}
    M4   {nfet_01v8     10   4    48 D4    IBIAS VSS}
    MNR  {nfet_01v8     10   4    4  NR    IBIAS VSS}
    MNP  {nfet_01v8     10   4    4  PG    IBIAS VSS}
    MNVC {nfet_01v8     10   4    4  VC    IBIAS VSS}
    MNG  {nfet_01v8     9.95 4    24 PBIAS IBIAS VSS}
    ME3  {pfet_01v8     10   0.15 4  B     ENB   D3}
    MPB  {pfet_01v8     4    0.15 1  B     EN    BR}
    MNB  {nfet_01v8     4    0.15 1  B     ENB   BR}
    MIP  {pfet_01v8     2    0.15 1  ENB   EN    VDD}
    MPV  {pfet_01v8     10   1    1  VCN   PG    VDD}
    MP0  {pfet_01v8     10   1    1  PG    PG    VDD}
    MCR  {pfet_01v8_lvt 8    0.35 4  VC    VC    BR}
    MPC  {pfet_01v8_lvt 8    0.35 24 PBIAS VC    D3R}
    ME4  {nfet_01v8     6    0.15 8  A     EN    D4}
    MIN  {nfet_01v8     1    0.15 1  ENB   EN    VSS}
    MNRC {nfet_01v8     10   1    4  IBIAS VCN   NR}
    MCD  {nfet_01v8     0.8  2    1  VCN   VCN   VSS}
    MSN  {nfet_01v8_lvt 4    0.15 1  BUS   EN    G1S}
    MSP  {pfet_01v8_lvt 8    0.35 2  G1S   ENB   BUS}
    MGL  {nfet_01v8_lvt 0.42 1    1  G1    ENB   VCN}
    MSN11 {nfet_01v8_lvt 4   0.15 3  PAD   EN    G11}
    MSP11 {pfet_01v8_lvt 8   1    4  G11   ENB   PAD}
    MGL11 {nfet_01v8_lvt 0.42 1   1  G11   ENB   VSS}
    MK   {nfet_01v8     12   4    4  DK    IBIAS VSS}
    MKS  {nfet_01v8     0.42 0.15 1  A     ENB   DK}
    MGP  {pfet_01v8_lvt 0.42 1    1  VCN   EN    G1}
}

# Extent in um of one layer's paint inside a box, subcells included
proc extent {layer box} {
    setbox {*}$box
    select clear
    select area $layer
    set result [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $result
}

# Nets of the source and drain columns under a list of fingers that share one diffusion, walked from the
# first column's net. A dummy finger has every terminal on the body; dummy:M2 alone takes M2's size.
proc finger_nets {fingers first body} {
    global mos
    set columns [list $first]
    set gates {}
    foreach finger $fingers {
        if {[string match dummy* $finger]} {
            lassign [list $body $body $body] drain gate source
        } else {
            lassign [lrange $mos($finger) 4 6] drain gate source
        }
        set left [lindex $columns end]
        if {$left eq $source} {
            lappend columns $drain
        } elseif {$left eq $drain} {
            lappend columns $source
        } else {
            error "$finger cannot follow a column on $left"
        }
        lappend gates $gate
    }
    return [list $columns $gates]
}

# One generator device for a list of fingers, gate contacts on top, or at the bottom with flip.
# The lower left corner of its bounding box goes to x y. Returns a dict: bbox, diff and pad (y ranges),
# half (half the width of a gate contact's m1), flip, columns and gates ({x net} lists).
proc segment {name fingers first body x y flip args} {
    global mos
    set device [lindex [lsearch -inline -all -not -glob $fingers dummy*] 0]
    if {$device eq ""} {set device [lindex [split [lindex $fingers 0] :] 1]}
    lassign $mos($device) model w l
    lassign [finger_nets $fingers $first $body] column_nets gate_nets
    set nf [llength $gate_nets]
    set contacts [expr {$flip ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set bbox [place sky130_fd_pr__$model $name $x $y w $w l $l nf $nf guard 0 {*}$contacts {*}$args]

    lassign [extent [string index $model 0]diff $bbox] dx1 dy1 dx2 dy2
    lassign [extent pc $bbox] px1 py1 px2 py2
    set cover [expr {[dict exists $args polycov] ? [dict get $args polycov] : 100}]
    set half [expr {max(0.17, ($l - 0.16) * $cover / 100.0) / 2.0 + 0.06}]
    lassign [finger_x [expr {($dx1 + $dx2) / 2.0}] $l $nf] column_x gate_x
    set columns [lmap x $column_x net $column_nets {list $x $net}]
    set gates [lmap x $gate_x net $gate_nets {list $x $net}]
    return [dict create bbox $bbox diff [list $dy1 $dy2] pad [list [expr {$py1 - 0.03}] [expr {$py2 + 0.03}]] \
        half $half flip $flip columns $columns gates $gates]
}

# Segments left to right from x, each spec {fingers first_net body ?gap?}. Diffusion tops line up on edge,
# or bottoms with flip, so that the gate contacts of a row share one height.
proc finger_row {prefix specs x edge gap flip args} {
    set row {}
    set index 0
    foreach spec $specs {
        lassign $spec fingers first body space
        if {$space eq ""} {set space $gap}
        set name ${prefix}_$index

        # Placed once to find its diffusion, then again at the height that lines it up
        set placed [segment $name $fingers $first $body $x 0 $flip {*}$args]
        lassign [dict get $placed diff] y1 y2
        set y [expr {$edge - ($flip ? $y1 : $y2)}]
        select cell $name
        delete
        set placed [segment $name $fingers $first $body $x $y $flip {*}$args]
        lappend row $placed
        set x [expr {[lindex [dict get $placed bbox] 2] + $space}]
        incr index
    }
    return $row
}

# Rails of the given nets stacked from y up at the rail pitch. Returns a dict of net and y range.
proc stack_rails {nets y} {
    global size
    set rails {}
    foreach net $nets {
        dict set rails $net [list [grid $y] [grid [expr {$y + $size(rail_w)}]]]
        set y [expr {$y + $size(rail_w) + $size(rail_space)}]
    }
    return $rails
}

# Rails of the given nets spread evenly over y1 to y2, as wide as the slot allows up to stack_rail_w
proc spread_rails {nets y1 y2} {
    global size
    set slot [expr {($y2 - $y1) / [llength $nets]}]
    set half [expr {min($size(stack_rail_w), $slot - 0.3) / 2.0}]
    set rails {}
    set k 0
    foreach net $nets {
        set y [expr {$y1 + ($k + 0.5) * $slot}]
        dict set rails $net [list [grid [expr {$y - $half}]] [grid [expr {$y + $half}]]]
        incr k
    }
    return $rails
}

proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# Where a rail lies from a segment: over its diffusion, on the side of its gate contacts, or on the far side
proc rail_side {segment rail} {
    lassign [dict get $segment diff] y1 y2
    set y [middle $rail]
    if {$y > $y1 + 0.2 && $y < $y2 - 0.2} {return over}
    set up [expr {$y > $y2}]
    return [expr {$up != [dict get $segment flip] ? "pad" : "far"}]
}

# An m1 column from the diffusion's edge to y, at x
proc column_to {segment x y} {
    lassign [dict get $segment diff] y1 y2
    set from [expr {$y > $y2 ? $y2 - 0.1 : $y1 + 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
}

# Straps a row onto its rails (a dict of net and y range). Source and drain columns run on m1 to their own
# rail. A gate whose rail is on its contact side goes there by a stub. Other gates are joined by an m1 bar
# over their contacts, which is tied to a column of the same net beside them, or else drops to the rail in
# the gap to the right of the run.
proc row_straps {row rails gap} {
    global size

    # GATE RUNS
    set runs {}
    set run {}
    set index 0
    foreach segment $row {
        set finger 0
        foreach gate [dict get $segment gates] {
            lassign $gate x net
            if {[llength $run] && [lindex $run end 2] ne $net} {
                lappend runs $run
                set run {}
            }
            lappend run [list $index $finger $net $x]
            incr finger
        }
        incr index
    }
    lappend runs $run

    set bars {}
    foreach run $runs {
        set net [lindex $run 0 2]
        set rail [dict get $rails $net]
        set y [middle $rail]
        set first [lindex $row [lindex $run 0 0]]
        if {[rail_side $first $rail] eq "pad"} {
            foreach gate $run {
                lassign $gate index finger net x
                set segment [lindex $row $index]
                lassign [dict get $segment pad] py1 py2
                set stub [expr {min($size(gate_stub_w) / 2.0, [dict get $segment half])}]
                rect m1 [expr {$x - $stub}] [expr {min($py1, $y)}] [expr {$x + $stub}] [expr {max($py2, $y)}]
                via1_at $x $y
            }
            continue
        }

        # Bar over the run's contacts
        lassign [dict get $first pad] py1 py2
        set left [expr {[lindex $run 0 3] - [dict get $first half]}]
        set last [lindex $row [lindex $run end 0]]
        set right [expr {[lindex $run end 3] + [dict get $last half]}]
        set tied 0
        foreach gate $run {
            lassign $gate index finger net x
            set segment [lindex $row $index]
            set columns [dict get $segment columns]
            set gates [dict get $segment gates]
            foreach {column other} [list $finger [expr {$finger - 1}] [expr {$finger + 1}] [expr {$finger + 1}]] {
                lassign [lindex $columns $column] cx cnet
                if {$cnet ne $net} continue
                if {$other >= 0 && $other < [llength $gates] && [lindex $gates $other 1] ne $net} continue
                column_to $segment $cx [expr {[dict get $segment flip] ? $py1 : $py2}]
                set left [expr {min($left, $cx - 0.115)}]
                set right [expr {max($right, $cx + 0.115)}]
                set tied 1
            }
        }
        if {!$tied} {
            set drop [expr {[lindex [dict get $last bbox] 2] + $gap / 2.0}]
            set right [expr {$drop + 0.15}]
            rect m1 [expr {$drop - 0.15}] [expr {min($py1, $y)}] [expr {$drop + 0.15}] [expr {max($py2, $y)}]
            via1_at $drop $y
        }
        rect m1 $left $py1 $right $py2
        lappend bars [list $left $right]
    }

    # SOURCE AND DRAIN COLUMNS
    foreach segment $row {
        foreach column [dict get $segment columns] {
            lassign $column x net
            set rail [dict get $rails $net]
            set y [middle $rail]
            set side [rail_side $segment $rail]
            if {$side eq "pad"} {
                foreach bar $bars {
                    if {$x > [lindex $bar 0] - 0.3 && $x < [lindex $bar 1] + 0.3} {
                        error "column of $net at $x crosses a gate bar"
                    }
                }
            }
            if {$side ne "over"} {column_to $segment $x $y}
            via1_at $x $y
        }
    }
}

# Rails across the cell from x1 to x2, each with its pin at the left end
proc draw_rails {rails x1 x2} {
    dict for {net range} $rails {
        lassign $range y1 y2
        rect m2 $x1 $y1 $x2 $y2
        pin $net m2 $x1 $y1 [expr {$x1 + 0.5}] $y2
    }
}

# Highest or lowest edge of a key's range over a row
proc row_edge {row key which} {
    set values {}
    foreach segment $row {
        lappend values {*}[dict get $segment $key]
    }
    return [tcl::mathfunc::$which {*}$values]
}

proc row_right {row} {
    return [lindex [dict get [lindex $row end] bbox] 2]
}

proc row_top {row} {
    return [tcl::mathfunc::max {*}[lmap segment $row {lindex [dict get $segment bbox] 3}]]
}

# A group of one row: rails of the far list below the row, of the over list across its diffusion, of the
# pad list above its gate contacts, all inside a tap ring of the body. The lower left corner sits at 0 0.
# Records the rails in rails(cell).
proc draw_group {cell well body specs gap far over pad} {
    global size mos rails
    load $cell -quiet
    set outside [expr {$well eq "n" ? $size(nwell_edge) : $size(ptap_edge)}]
    set ring [expr {$size(tap_clearance) + 0.085}]
    set x0 [expr {$outside + $ring}]

    # Diffusion tops line up above the far rails, leaving room for the widest finger
    set widest 0
    foreach spec $specs {
        set device [lindex [lsearch -inline -all -not -glob [lindex $spec 0] dummy*] 0]
        if {$device eq ""} {set device [lindex [split [lindex $spec 0 0] :] 1]}
        set widest [expr {max($widest, [lindex $mos($device) 1])}]
    }
    set y [expr {$x0 + 0.1}]
    set far_rails [stack_rails $far $y]
    if {[llength $far]} {
        set y [expr {[lindex [dict get $far_rails [lindex $far end]] 1] + $size(channel_margin)}]
    }
    set edge [expr {$y + $widest}]
    set row [finger_row $cell $specs $x0 $edge $gap 0]

    set over_rails {}
    if {[llength $over]} {
        set over_rails [spread_rails $over [expr {$edge - $widest}] $edge]
    }
    set y [expr {[row_edge $row pad max] + $size(channel_margin)}]
    set pad_rails [stack_rails $pad $y]
    set all [dict merge $far_rails $over_rails $pad_rails]
    row_straps $row $all $gap

    # TAP RING
    set top [expr {[row_edge $row pad max] + 0.1}]
    foreach range [dict values $all] {set top [expr {max($top, [lindex $range 1] + 0.1)}]}
    set x2 [expr {[row_right $row] + $ring}]
    set y2 [expr {$top + $ring}]
    set guard [expr {$well eq "n" ? "nwell" : "subconn_guard"}]
    tap_ring $outside $outside $x2 $y2 [expr {$y2 - 0.3}] $guard
    set y [middle [dict get $all $body]]
    foreach x [list $outside $x2] {via1_at $x $y}

    draw_rails $all 0 [expr {$x2 + $outside}]
    set rails($cell) $all
    return $row
}

# MATCHED GROUPS

# Two fingers of a unit share a drain between two sources on the body, so units abut on the body's column
proc unit_fingers {order} {
    set fingers {}
    foreach unit $order {lappend fingers $unit $unit}
    return $fingers
}

proc draw_m3 {} {
    global size
    set fingers [list dummy {*}[unit_fingers [interleave M3 M3R 7]] dummy]
    draw_group m3 n VDD [list [list $fingers VDD VDD]] $size(stack_gap) {} {VDD D3 D3R} {PBIAS}
}

# M2R and MHR have one finger and no net in common with their partner's columns, so each sits alone
# between the halves of its partner
proc draw_m2 {} {
    global size
    set specs {
        {dummy:M2 VDD VDD}
        {{M2 M2 M2} S2 VDD}
        {M2R S2R VDD}
        {{M2 M2 M2} OUT VDD}
        {dummy:M2 VDD VDD}
    }
    draw_group m2 n VDD $specs $size(stack_gap) {} {VDD S2 OUT S2R BR} {G2}
}

# MSP, the p side of the input switch, shares MH's gate line ENB
proc draw_mh {} {
    global size
    set specs {
        {{dummy MH MH MH MH} VDD VDD}
        {MHR VDD VDD}
        {{MH MH MH MH dummy} VDD VDD}
        {{MSP MSP} G1S VDD}
    }
    draw_group mh n VDD $specs $size(stack_gap) {} {VDD S2 S2R G1S BUS} {ENB VSS}
}

# MSP11, the p side of the sense switch, in an n-well of its own tied to PAD
proc draw_msp11 {} {
    global size
    set specs {
        {{MSP11 MSP11 MSP11 MSP11} G11 PAD}
    }
    draw_group msp11 n PAD $specs $size(stack_gap) {} {PAD G11} {ENB}
}

# Units of one row cut into segments wherever the finger width changes, a dummy finger at each end
proc unit_specs {order body} {
    global mos
    set specs {}
    set fingers {}
    set width ""
    foreach unit $order {
        set w [lindex $mos($unit) 1]
        if {$width ne "" && $w != $width} {
            lappend specs [list $fingers $body $body]
            set fingers {}
        }
        if {![llength $specs] && ![llength $fingers]} {lappend fingers dummy}
        lappend fingers $unit $unit
        set width $w
    }
    lappend fingers dummy
    lappend specs [list $fingers $body $body]
    return $specs
}

# M4 and its mirrors in two rows with every rail in the channel between them. The upper row runs in the
# reverse order, so each device's centroid is the array's centre. Segments stand half a finger pitch apart
# and the upper row is shifted by a quarter pitch, so that columns and gate stubs of the two rows alternate
# across the channel. Gate contacts are drawn at half width to let the columns pass them.
proc draw_m4 {} {
    global size mos rails
    load m4 -quiet
    set order {M4 MNG M4 M4 MNG M4 M4 MNG M4 MNP MNR MNVC M4 MNG M4 M4 MNG M4 M4 MNG M4}
    lassign $mos(M4) model w l
    set pitch [expr {$l + 0.29}]
    set gap [expr {$pitch / 2.0 - 0.29}]
    set contact {polycov 50 viagate 50}
    set outside $size(ptap_edge)
    set ring [expr {$size(tap_clearance) + 0.085}]
    set x0 [expr {$outside + $ring}]

    # ROWS AND CHANNEL
    set edge [expr {$x0 + 0.1 + $w}]
    set lower [finger_row m4_lower [unit_specs $order VSS] $x0 $edge $gap 0 {*}$contact]
    set reach [expr {[row_edge $lower pad max] - $edge}]
    set channel [stack_rails {VSS D4 NR PG VC PBIAS IBIAS} [expr {$edge + $reach + $size(channel_margin)}]]
    set y [expr {[lindex [dict get $channel IBIAS] 1] + $size(channel_margin) + $reach}]
    set upper [finger_row m4_upper [unit_specs [lreverse $order] VSS] [expr {$x0 + $pitch / 4.0}] $y $gap 1 \
        {*}$contact]
    row_straps $lower $channel $gap
    row_straps $upper $channel $gap

    # TAP RING
    set x2 [expr {max([row_right $lower], [row_right $upper]) + $ring}]
    set y2 [expr {[row_top $upper] + $ring}]
    tap_ring $outside $outside $x2 $y2 [expr {$y2 - 0.3}]
    set y [middle [dict get $channel VSS]]
    foreach x [list $outside $x2] {via1_at $x $y}

    draw_rails $channel 0 [expr {$x2 + $outside}]
    set rails(m4) $channel
}

# OTHER DEVICES
# ME3, ME4 and MSN11 are drawn as single fingers. At L = 0.15 the generator alternates gate contacts between
# top and bottom, and the bottom ones would block the columns on their way to the rails.

# ME3's gates drop to ENB in the wide gap after its last finger
proc draw_pmisc {} {
    global size
    set specs {{MPB BR VDD} {MGP VCN VDD} {MIP VDD VDD}}
    for {set i 0} {$i < 3} {incr i} {lappend specs {ME3 D3 VDD 0.5}}
    lappend specs {ME3 D3 VDD} {MPV VDD VDD} {MP0 VDD VDD} [list [lrepeat 4 MCR] BR VDD] [list [lrepeat 24 MPC] D3R VDD]
    draw_group pmisc n VDD $specs $size(misc_gap) {VDD B ENB D3 VCN PG BR VC D3R PBIAS G1 G11 A} {} {EN}
}

proc draw_nmisc {} {
    global size
    set specs {}
    for {set i 0} {$i < 7} {incr i} {lappend specs {ME4 D4 VSS 0.5}}
    lappend specs {ME4 D4 VSS} {MIN VSS VSS} {MNB BR VSS} [list [lrepeat 4 MNRC] NR VSS] {MCD VSS VSS}
    # A gate that drops to its rail needs the gap to its right, clear of the tap ring, so MSN11 comes last
    lappend specs {{MK MK MK MK} VSS VSS} {MKS DK VSS} {MGL VCN VSS} {MGL11 VSS VSS} {MSN G1S VSS} {MSN11 G11 VSS 0.5} {MSN11 G11 VSS 0.5} {MSN11 G11 VSS}
    draw_group nmisc p VSS $specs $size(misc_gap) {VSS A D4 ENB BUS IBIAS NR VCN B BR G1 G1S G11 PAD DK} {} {EN}
}

draw_m3
draw_m2
draw_mh
draw_msp11
draw_m4
draw_pmisc
draw_nmisc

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

set pair_rails [draw_pair]
draw_caps
draw_resistor rz B NZ $size(rz_l)
draw_resistor rin G1S G1 $size(rin_l)
foreach cell {pair cc cin rz rin m3 m2 mh msp11 m4 pmisc nmisc} {measure $cell}

# FLOORPLAN
# Vertical m3 trunks, one per net, run up the left side. The groups sit in one column to their right, each
# rail reaching the trunks by an m2 stub, and the capacitors sit right of the narrow groups above m4, reaching
# the trunks by m4 straps that pass over the groups. BUS runs between the supply trunks, away from A, OUT and
# PAD, which follow the pad while the follower is disabled.
set trunk_nets {VDD BUS VSS A B G2 OUT G1 PAD IBIAS EN NZ PBIAS D3 D3R S2 S2R BR ENB D4 NR PG VC VCN G11 DK G1S}
set x $size(trunk_space)
foreach net $trunk_nets {
    set width [expr {$net in {VDD VSS} ? $size(supply_trunk_w) : $size(trunk_w)}]
    set trunk($net) [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + $size(trunk_space)}]
}
set column_x [expr {$x + 1.0}]

load core -quiet
set placed {}
set y 0
foreach cell {m4 nmisc pair m2 mh m3 pmisc rz rin msp11} {
    lassign $cell_box($cell) cx1 cy1 cx2 cy2
    # The deep n-well of the pair keeps the wider space on both sides
    set gap [expr {$cell in {pair m2} ? $size(group_space) : $size(column_gap)}]
    if {$y > 0} {set y [expr {$y + $gap}]}
    set box [instance $cell ${cell}_0 [expr {$column_x + $cx1}] [expr {$y + $cy1}]]
    dict set placed $cell $box
    set y [lindex $box 3]
}

# STUBS
# Each rail of a group is joined to its net's trunk on m2, with a via2 onto the trunk.
set reach [dict create]
dict for {cell box} $placed {
    lassign $box bx1 by1 bx2 by2
    set dy [expr {$by1 - [lindex $cell_box($cell) 1]}]
    dict for {net range} $rails($cell) {
        if {![info exists trunk($net)]} {error "no trunk for net $net of $cell"}
        lassign $range ry1 ry2
        set ry1 [expr {$ry1 + $dy}]
        set ry2 [expr {$ry2 + $dy}]
        lassign $trunk($net) tx1 tx2
        rect m2 $tx1 $ry1 [expr {$bx1 + 0.5}] $ry2
        set middle [expr {($ry1 + $ry2) / 2.0}]
        via via2 $tx1 [expr {$middle - 0.15}] $tx2 [expr {$middle + 0.15}]
        dict lappend reach $net $middle
    }
}

# CAPACITORS
# The m3 sheet under each array gets a strip below it for via3s, and each plate net an m4 strap to its trunk.
set cap_x [expr {$column_x + 6}]
foreach cell {pair m2 mh msp11 m3 pmisc rz rin} {
    set cap_x [expr {max($cap_x, [lindex [dict get $placed $cell] 2] + $size(group_space))}]
}
set cap_y [expr {[lindex [dict get $placed nmisc] 3] + $size(group_space) + 3}]
set cc_box [instance cc cc_0 [expr {$cap_x + 2.5 - [lindex $cell_box(cc) 0]}] [expr {$cap_y - [lindex $cell_box(cc) 1]}]]
# The input shunt sits high enough that its G1 strap's via3 clears the via2 of pmisc's G1 stub on the trunk.
set cin_y [expr {[lindex $cc_box 3] + $size(group_space) + 6}]
set cin_box [instance cin cin_0 [expr {$cap_x + 2.5 - [lindex $cell_box(cin) 0]}] [expr {$cin_y - [lindex $cell_box(cin) 1]}]]

# An m4 strap from the net's trunk to x2, with a via3 onto the trunk
proc strap {net y1 x2 y2} {
    global trunk reach
    lassign $trunk($net) tx1 tx2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect m4 $tx1 $y1 $x2 $y2
    via via3 $tx1 [expr {$middle - 0.2}] $tx2 [expr {$middle + 0.2}]
    dict lappend reach $net $middle
}

# Plate nets, from the spine (m4, top plate) and from the sheet's strip (m3, bottom plate)
foreach {cell box top_net bottom_net} [list cc $cc_box NZ VDD cin $cin_box G1 VSS] {
    lassign $box bx1 by1 bx2 by2
    set sheet_x1 [expr {$bx1 + 2.5}]
    rect m3 $sheet_x1 [expr {$by1 - 2.6}] [expr {$sheet_x1 + 6}] [expr {$by1 + 0.5}]
    strap $bottom_net [expr {$by1 - 2.4}] [expr {$sheet_x1 + 6}] [expr {$by1 - 1.0}]
    via via3 [expr {$sheet_x1 + 1}] [expr {$by1 - 1.9}] [expr {$sheet_x1 + 5}] [expr {$by1 - 1.5}]
    strap $top_net [expr {$by1 + 1}] [expr {$bx1 + 2}] [expr {$by1 + 1 + $size(strap_w)}]
}

# TRUNKS
# Each trunk spans its own stubs and straps; the port nets carry their pin on the trunk.
foreach net $trunk_nets {
    if {![dict exists $reach $net]} {error "net $net reaches no group"}
    set ys [dict get $reach $net]
    lassign $trunk($net) tx1 tx2
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    rect m3 $tx1 $y1 $tx2 $y2
    if {$net in {VDD VSS IBIAS BUS OUT PAD EN B G2 A}} {
        pin $net m3 $tx1 $y1 $tx2 [expr {$y1 + 1}]
    }
}
measure core

# One GDS holds the core and every group as its own cell. A second gds write in the same session drops the
# RPM layer of the poly resistor, so each group is checked by its cell name in this file.
gds write $out/core.gds
quit -noprompt
