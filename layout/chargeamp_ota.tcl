# chargeamp_ota layout

source [file join [file dirname [info script]] draw.tcl]

# Place a cell so that a point of it lands on a given point
proc place_at {name point x y} {
    return [place $name [expr {$x - [lindex $point 0]}] [expr {$y - [lindex $point 1]}]]
}

# List the inner nets of a series stack, PREFIX_1 and on
proc stack_nets {key prefix} {
    set list {}
    for {set i 1} {$i < [dict get $::sizes $key series]} {incr i} {
        lappend list ${prefix}_$i
    }
    return $list
}

# Expand a series stack into one row per device, top drain first
proc stack_rows {key prefix gate top bottom} {
    set nets [concat [list $top] [stack_nets $key $prefix] [list $bottom]]
    set list {}
    for {set i 0} {$i < [llength $nets] - 1} {incr i} {
        set list [concat $list [rows_of $key $gate [lindex $nets [expr {$i + 1}]] [lindex $nets $i]]]
    }
    return $list
}

# Interleave two lists of rows
proc interleave {a b} {
    set out {}
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {$i < [llength $a]} {lappend out [lindex $a $i]}
        if {$i < [llength $b]} {lappend out [lindex $b $i]}
    }
    return $out
}

# Draw the common-centroid input pair with end dummies; return its top
proc pair_array {x y} {
    set size [dict get $::sizes m1]
    set w [u [dict get $size w]]
    set l [u [dict get $size l]]
    set m [dict get $size m]
    # Contact only the middle 40 % of each diffusion and keep metal 1 off the drains; both cut gate-to-drain coupling
    set params [list w [dict get $size w] l [dict get $size l] nf 1 m 1 guard 0 diffcov 40 viadrn 0]
    set upper [device sky130_fd_pr__pfet_g5v0d10v5 [concat $params {topc 1 botc 0}]]
    set lower [device sky130_fd_pr__pfet_g5v0d10v5 [concat $params {topc 0 botc 1}]]
    set both [device sky130_fd_pr__pfet_g5v0d10v5 [concat $params {topc 1 botc 1}]]
    lassign [shape_bbox $upper] bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + [u 0.3]}]
    set upper_centre [centre [lindex [dict get $::shapes($upper) mvpmos] 0]]
    set lower_centre [centre [lindex [dict get $::shapes($lower) mvpmos] 0]]
    set both_centre [centre [lindex [dict get $::shapes($both) mvpmos] 0]]
    # Find how far both cells' contacts reach from the gate centre
    set reaches {}
    foreach cell [list $upper $lower] gate_centre [list $upper_centre $lower_centre] {
        lassign [lindex [dict get $::shapes($cell) mvpdiffc] 0] contact_x1 contact_y1 contact_x2 contact_y2
        lappend reaches [expr {[lindex $gate_centre 1] - $contact_y1}] [expr {$contact_y2 - [lindex $gate_centre 1]}]
    }
    set reach [tcl::mathfunc::min {*}$reaches]
    set gap [u 1.6]
    set bar [expr {$gap - [u 0.64] + 46}]
    # Matched gate bars need full rows; a short row's dummy pads would stand in the bar below it
    if {$m % 2} {
        error "pair_array needs an even m, not $m"
    }
    set rows [expr {$m / 2}]
    # Lay rows ABBA, BAAB, ... so each gap holds one gate net
    set patterns {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend patterns [expr {$r % 2 ? {B A A B} : {A B B A}}]
    }
    set netof [dict create A inp B inn]
    set x0 [expr {$x + ($bx2 - $bx1) / 2}]
    set bottom [expr {$y + $bar + [u 0.205]}]
    set pads [dict create]
    set dummy_right $x
    for {set r 0} {$r < $rows} {incr r} {
        set row_bottom [expr {$bottom + ($rows - 1 - $r) * ($w + $gap)}]
        set row_centre [expr {$row_bottom + $w / 2}]
        set above [expr {$r % 2 ? "inn" : "inp"}]
        set units [concat D [lindex $patterns $r] D]
        # Keep the tail buses outermost so they shield the gate runs from the drain buses
        set ylevels [dict create d1p [expr {$row_centre - $reach / 2}] d1n [expr {$row_centre + $reach / 2}]]
        set tails [list [expr {$row_bottom + $w / 8}] [expr {$row_bottom + 7 * $w / 8}]]
        set unit_x $x0
        foreach unit $units {
            if {$unit eq "D"} {
                # The last row's dummies have a pad in the gap below as well, so every gap holds one at each end
                if {$r == $rows - 1} {
                    set placed [place_at $both $both_centre $unit_x $row_centre]
                } else {
                    set placed [place_at $upper $upper_centre $unit_x $row_centre]
                }
                set contacts [dict get $placed mvpdiffc]
                set low [lindex $contacts 0 1]
                set high [lindex $contacts 0 3]
                foreach pad [dict get $placed polycont] {
                    set low [expr {min($low, [lindex $pad 1])}]
                    set high [expr {max($high, [lindex $pad 3])}]
                }
                # Tie the dummy wholly to tail
                rect m1 [expr {[lindex $contacts 0 0] - 6}] [expr {min([lindex $contacts 0 1] - 12, $low - 6)}] \
                    [expr {[lindex $contacts 1 2] + 6}] [expr {max([lindex $contacts 0 3] + 12, $high + 6)}]
                square mcon {*}[centre [lindex $contacts 0]] 17
                set dummy_right [expr {max($dummy_right, [lindex $contacts 1 2] + 6)}]
                set source_x [lindex [centre [lindex $contacts 1]] 0]
                foreach level $tails {
                    via1_at $source_x $level
                }
            } else {
                set net [dict get $netof $unit]
                set cell [expr {$net eq $above ? $upper : $lower}]
                set placed [place_at $cell [expr {$cell eq $upper ? $upper_centre : $lower_centre}] $unit_x $row_centre]
                set contacts [dict get $placed mvpdiffc]
                set pad [lindex [dict get $placed polycont] 0]
                set drain [expr {$unit eq "A" ? "d1p" : "d1n"}]
                set drain_x [lindex [centre [lindex $contacts 0]] 0]
                set source_x [lindex [centre [lindex $contacts 1]] 0]
                square mcon $drain_x [dict get $ylevels $drain] 17
                via1_at $drain_x [dict get $ylevels $drain]
                foreach level $tails {
                    via1_at $source_x $level
                }
                # Collect the pad in its gap
                set level [expr {$cell eq $upper ? $r : $r + 1}]
                dict lappend pads $level [list [expr {[lindex $pad 0] - 12}] [expr {[lindex $pad 2] + 12}]]
            }
            set unit_x [expr {$unit_x + $pitch}]
        }
        dict for {net level} $ylevels {
            bus $net m2 $level [expr {$x0 - 32}]
        }
        foreach level $tails {
            bus tail m2 $level [expr {$x0 - 32}]
        }
    }
    # Give every gap's bar the same span, so both gate nets have the same length of metal 1
    set xs [join [join [dict values $pads]]]
    set bar_left [tcl::mathfunc::min {*}$xs]
    set bar_right [tcl::mathfunc::max {*}$xs]
    set top [expr {$bottom + $rows * ($w + $gap) - $gap}]
    for {set g 0} {$g <= $rows} {incr g} {
        set net [expr {$g % 2 ? "inn" : "inp"}]
        set y2 [expr {$top + [u 0.205] + $bar - $g * ($w + $gap)}]
        set y1 [expr {$y2 - $bar}]
        rect m1 $bar_left $y1 $bar_right $y2
        set row_centre [expr {($y1 + $y2) / 2}]
        via1_at [expr {$bar_right - 32}] $row_centre
        bus $net m2 $row_centre [expr {$bar_right - 32}]
        lappend ::gate_runs [list $net $row_centre [expr {$bar_right + 28}] [expr {$dummy_right + 28}]]
    }

    # Guard the lowest and highest gate runs alike from the drain buses beyond them
    bus tail m2 [expr {$y - 60}] [expr {$x0 - 32}]
    bus tail m2 [expr {$top + [u 0.205] + $bar + 60}] [expr {$x0 - 32}]
    extent [expr {$x + ([llength [lindex $patterns 0]] + 2) * $pitch}]
    return [expr {$top + [u 0.205] + $bar}]
}

# Fan heads out to metal 4 runs above (up 1) or below (up 0), rightmost head farthest out
proc fanout {heads edge up} {
    set k 0
    foreach head $heads {
        lassign $head net x y
        if {$up} {
            set level [expr {$edge + [u 1.0] + $k * [u 0.8]}]
        } else {
            set level [expr {$edge - [u 1.0] - $k * [u 0.8]}]
        }
        via1_at $x $y
        rect m2 [expr {$x - 30}] $y [expr {$x + 30}] $level
        lift $x $level
        bus $net m4 $level [expr {$x + 50}] 40
        incr k
    }
}

# Stack vias from metal 2 up to metal 4
proc lift {x y} {
    via2_at $x $y
    via3_at $x $y
}

# Strap a generated ring's bottom or top side to metal 1
proc ring_strap {placed side} {
    set band [dict get $placed psubdiffcont]
    set ys {}
    foreach r $band {lappend ys [lindex $r 1]}
    set y [expr {$side eq "bottom" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    foreach r $band {
        if {[lindex $r 1] == $y} {
            lassign $r x1 y1 x2 y2
        }
    }
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
    return [list $x1 [expr {($y1 + $y2) / 2}]]
}

# Draw the bias and source resistors as series strings; return the top
proc res_block {x y} {
    set rb [dict get $::sizes rb]
    set rs [dict get $::sizes rs]
    set n [dict get $rb units]
    if {$n % 2 == 0} {
        error "rb needs an odd number of units"
    }
    set string [device sky130_fd_pr__res_high_po_0p35 [list l [dict get $rb l] nx $n]]
    set pair [device sky130_fd_pr__res_high_po_0p35 [list l [dict get $rs l] nx 2]]
    set segments {}
    set cell_x $x
    set tops {}
    foreach {cell name} [list $string rb1 $pair rs $string rb2] {
        lassign [shape_bbox $cell] bx1 by1 bx2 by2
        set placed [place $cell [expr {$cell_x - $bx1}] [expr {$y - $by1}]]
        set columns_of [columns $placed]
        if {$name eq "rb2"} {
            set columns_of [lreverse $columns_of]
        }
        dict set segments $name $columns_of
        lappend straps [ring_strap $placed bottom]
        lappend tops [expr {$y + $by2 - $by1}]
        set cell_x [expr {$cell_x + $bx2 - $bx1 + [u 1.0]}]
    }
    # Join each string in series, first top in, last bottom out
    foreach name {rb1 rb2} {
        set columns_of [dict get $segments $name]
        for {set i 0} {$i < $n - 1} {incr i} {
            set side [expr {$i % 2 ? 1 : 0}]
            join_heads [lindex $columns_of $i $side] [lindex $columns_of [expr {$i + 1}] $side]
        }
    }
    # Tie the low ends together and to the rings
    set first [lindex [dict get $segments rb1] end 0]
    set last [lindex [dict get $segments rb2] end 0]
    set ends [list $first [lindex [dict get $segments rs] 0 0] [lindex [dict get $segments rs] 1 0] $last]
    lassign [lindex $straps 0] strap_x strap_y
    foreach head $ends {
        join_heads $head $head
        rect m1 [expr {[lindex $head 0] - 30}] $strap_y [expr {[lindex $head 0] + 30}] [lindex $head 1]
    }
    rect m1 [expr {[lindex $first 2] + 10}] [expr {[lindex $first 3] + 5}] \
        [expr {[lindex $last 4] - 10}] [expr {[lindex $first 3] + 65}]
    rect m1 [expr {$x + [u 0.2]}] [expr {$strap_y - 23}] [expr {$cell_x - [u 1.0]}] [expr {$strap_y + 23}]
    via1_at [expr {$x + [u 0.4]}] $strap_y
    lift [expr {$x + [u 0.4]}] $strap_y
    bus vss m4 $strap_y [expr {$x + [u 0.4]}] 40
    # Fan the high ends out above
    set edge [tcl::mathfunc::max {*}$tops]
    set list {}
    foreach {name col net} {rb1 0 sb1 rs 0 s3p rs 1 s3n rb2 0 sb2} {
        set head [lindex [dict get $segments $name] $col 1]
        lappend list [list $net [lindex $head 0] [lindex $head 1]]
    }
    fanout $list $edge 1
    return [expr {$edge + [u 1.0] + 3 * [u 0.8] + [u 0.5]}]
}

# Draw the zero resistors; return the top
proc zero_block {x y} {
    set rz [dict get $::sizes rz]
    set cell [device sky130_fd_pr__res_xhigh_po_0p35 [list l [dict get $rz l] nx 2]]
    lassign [shape_bbox $cell] bx1 by1 bx2 by2
    set depth [expr {[u 1.0] + [u 0.8] + [u 0.5]}]
    set placed [place $cell [expr {$x - $bx1}] [expr {$y + $depth - $by1}]]
    set columns_of [columns $placed]
    lassign [ring_strap $placed top] strap_x strap_y
    # Lift the strap left of the ring, clear of the head risers
    set lift_x [expr {$x - [u 1.0]}]
    rect m1 [expr {$lift_x - 32}] [expr {$strap_y - 23}] $strap_x [expr {$strap_y + 23}]
    via1_at $lift_x $strap_y
    lift $lift_x $strap_y
    bus vss m4 $strap_y [expr {$lift_x + 50}] 40
    set edge_low [expr {$y + $depth}]
    set edge_high [expr {$y + $depth + $by2 - $by1}]
    fanout [list [list d1p {*}[lrange [lindex $columns_of 0 1] 0 1]] \
        [list d1n {*}[lrange [lindex $columns_of 1 1] 0 1]]] $edge_high 1
    fanout [list [list zp {*}[lrange [lindex $columns_of 0 0] 0 1]] \
        [list zn {*}[lrange [lindex $columns_of 1 0] 0 1]]] $edge_low 0
    return [expr {$edge_high + [u 1.0] + [u 0.8] + [u 0.5]}]
}

# Draw one MIM capacitor, top plate led out above and bottom plate below; return the top
proc mim {key x y top_net bottom_net} {
    set cap [dict get $::sizes $key]
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w [dict get $cap w] l [dict get $cap l]]]
    lassign [shape_bbox $cell] bx1 by1 bx2 by2
    set below [expr {$y + [u 0.5]}]
    set placed [place $cell [expr {$x - $bx1}] [expr {$y + [u 1.5] - $by1}]]
    lassign [lindex [dict get $placed mimcapcontact] 0] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [lindex [dict get $placed via3] 0] via_x1 via_y1 via_x2 via_y2
    set level [expr {$y + [u 1.5] + $by2 - $by1 + [u 1.0]}]
    set plate_x [expr {($plate_x1 + $plate_x2) / 2}]
    rect m4 [expr {$plate_x - [u 0.5]}] [expr {$plate_y2 - [u 0.5]}] [expr {$plate_x + [u 0.5]}] [expr {$level + 40}]
    bus $top_net m4 $level [expr {$plate_x + [u 0.5]}] 40
    rect m4 $via_x1 [expr {$below - 40}] $via_x2 $via_y1
    bus $bottom_net m4 $below $via_x2 40
    return [expr {$level + [u 0.5]}]
}

# Paint every recorded run, its via stack and the spines
proc route {nets x0} {
    set i 0
    foreach net $nets {
        set ::spine($net) [expr {$x0 + $i * [u 1.0]}]
        incr i
    }
    foreach run $::buses {
        lassign $run net layer y x half
        if {![info exists ::spine($net)]} {
            error "no spine for net $net"
        }
        set xs $::spine($net)
        set xe [expr {$x < $xs ? $xs + 20 : $xs - 20}]
        rect $layer $x [expr {$y - $half}] $xe [expr {$y + $half}]
        switch $layer {
            m1 {via1_at $xs $y; via2_at $xs $y}
            m2 {via2_at $xs $y}
            m4 {via3_at $xs $y}
        }
        lappend ::levels($net) $y
    }
    foreach net $nets {
        if {![info exists ::levels($net)]} {
            continue
        }
        set ys $::levels($net)
        set xs $::spine($net)
        rect m3 [expr {$xs - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 50}] \
            [expr {$xs + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 50}]
    }
}

# Shield the input routes: vss spines on both sides, metal 1 under the spines and the gate runs, up to the top edge
proc shield_inputs {group top} {
    set spines {}
    foreach name $group {
        lappend spines $::spine($name)
    }
    set left [expr {[tcl::mathfunc::min {*}$spines] - 60}]
    set right [expr {[tcl::mathfunc::max {*}$spines] + 60}]
    set lowest [tcl::mathfunc::min {*}$::levels(inp) {*}$::levels(inn)]
    set floor [expr {$lowest - [u 0.6]}]

    # Lay metal 1 under the group and under each gate run
    # Past the dummies' gate pads, which stand 0.44 um into each gap, the metal 1 under a gate run can widen.
    rect m1 $left [expr {$floor - 100}] $right $top
    foreach run $::gate_runs {
        lassign $run net y narrow wide
        rect m1 $narrow [expr {$y - 45}] $wide [expr {$y + 45}]
        rect m1 $wide [expr {$y - 76}] $left [expr {$y + 76}]
    }

    # Carry the nearer net's gate runs on to the farther spine, so that each input's runs cross the other's spine alike
    lassign [expr {$::spine(inp) < $::spine(inn) ? {inp inn} : {inn inp}}] near far
    foreach run $::gate_runs {
        lassign $run net y
        if {$net eq $near} {
            rect m2 $::spine($near) [expr {$y - 30}] [expr {$::spine($far) + 40}] [expr {$y + 30}]
        }
    }

    # Run both input spines over the same span
    foreach net {inp inn} {
        rect m3 [expr {$::spine($net) - 40}] [expr {$lowest - 50}] [expr {$::spine($net) + 40}] $top
    }

    # Find heights where a via stack clears every metal 2 run
    set runs {}
    foreach run $::buses {
        if {[lindex $run 1] eq "m2"} {
            lappend runs [lindex $run 2]
        }
    }
    set stacks {}
    for {set y $floor} {$y < $top - [u 5.0]} {incr y [u 5.0]} {
        set clear 1
        foreach level $runs {
            if {abs($y - $level) < [u 0.6]} {
                set clear 0
            }
        }
        if {$clear} {
            lappend stacks $y
        }
    }
    lappend stacks [expr {$top - 40}]

    # Draw the shield spines and stitch them to the metal 1 below
    foreach name $group x $spines {
        if {$name in {inp inn}} {
            continue
        }
        rect m3 [expr {$x - 40}] [expr {$floor - 50}] [expr {$x + 40}] $top
        foreach y $stacks {
            via1_at $x $y
            via2_at $x $y
        }
    }

    # Tie the shield to the vss spine
    rect m1 $right [expr {$floor - 30}] [expr {$::spine(vss) - 20}] [expr {$floor + 30}]
    via1_at $::spine(vss) $floor
    via2_at $::spine(vss) $floor
}

set sizes [read_sizes chargeamp_ota]

# Set up an empty build cell
snap internal
set buildcell ota_build
cellname create $buildcell
load $buildcell
set buses {}
set gate_runs {}
set inputs {shield_1 inp shield_2 inn shield_3}
set left 0
set right 0
set row_width 45.0
set block_gap [u 4.0]

# Stack the transistor blocks upward on the left
set y 0
puts "chargeamp_ota: drawing nmos block"
set nmos [concat \
    [rows_of mc3 cmc vss cmc] \
    [rows_of mc3 cmr vss cmr] \
    [rows_of m5 d1p vss outp] \
    [rows_of m5 d1n vss outn] \
    [interleave [rows_of m4 cmc vss d1p] [rows_of m4 cmc vss d1n]] \
    [interleave [rows_of m8 cmi vss d1p] [rows_of m8 cmi vss d1n]] \
    [interleave [rows_of m3 ibias s3p d1p] [rows_of m3 ibias s3n d1n]] \
    [stack_rows mc6 mc6 cmr cmi vss] \
    [stack_rows mc6 mc7 cmc cx vss] \
    [rows_of mb1 ibias sb1 ibias] \
    [rows_of mb2 ibias sb2 pb] \
    [rows_of msk ibias vss sg]]
set y [expr {[block nfet vss $nmos $y] + $block_gap}]

puts "chargeamp_ota: drawing common-mode wells"
set y [expr {[block pfet cms [concat [rows_of msen sg cms outp] [rows_of msen sg cms outn]] $y] + $block_gap}]
set y [expr {[block pfet vcm [rows_of msg sg vcm sg] $y] + $block_gap}]
set y [expr {[block pfet ctail [concat [rows_of mc1 cms ctail cmc] [rows_of mc1 vcm ctail cmr]] $y] + $block_gap}]

puts "chargeamp_ota: drawing input pair"
set y [expr {[block pfet tail {} $y pair_array] + $block_gap}]

# The clamp shares the well on vdd, where body effect holds it off in normal operation
puts "chargeamp_ota: drawing current sources and start-up clamp"
set pmos [concat \
    [rows_of mt pb vdd tail] \
    [rows_of mb3 pb vdd pb] \
    [rows_of m6 pb vdd outp] \
    [rows_of m6 pb vdd outn] \
    [rows_of mc5 pb vdd ctail] \
    [rows_of mp cx vdd cx] \
    [rows_of mp cx vdd cmi] \
    [rows_of m7 vcm tail d1p] \
    [rows_of m7 vcm tail d1n]]
set y [block pfet vdd $pmos $y]

# Leave a channel of spines, one per net
# The inputs run between vss shields, right of every net that reaches the channel on metal 1 at their height,
# so nothing cuts their metal 1 shield. Only metal 2 runs cross them, and each crosses both alike.
# The sense spine cms sits between the output spines so that it couples to both alike.
# The drains of the narrow integrator copies need their spines left of the gate spines cmc and cmr.
# On a 0.42 um device the drain bus runs 0.49 um from the gate bus and would pass too close to its via pad.
set nets [concat {vdd pb tail vcm cx} $inputs {ctail d1p d1n outp cms outn cmi} \
    [stack_nets mc6 mc6] [stack_nets mc6 mc7] {cmc cmr sg ibias sb1 sb2 s3p s3n zp zn vss}]
set channel [expr {$right + [u 3.0]}]
set passives [expr {$channel + ([llength $nets] - 1) * [u 1.0] + [u 3.0]}]

# Stack the passives upward on the right
puts "chargeamp_ota: drawing capacitors"
set y 0
foreach {key top bottom} {cc zp outp cs cms outp cs cms outn cc zn outn ci cmi vss ci cmi vdd} {
    set y [expr {[mim $key $passives $y $top $bottom] + $block_gap}]
}

puts "chargeamp_ota: drawing resistors"
set y [expr {[zero_block [expr {$passives + [u 1.5]}] $y] + $block_gap}]
set y [res_block $passives $y]

puts "chargeamp_ota: routing"
route $nets $channel

# Flatten into the final cell
flatten chargeamp_ota
load chargeamp_ota

# Take each port's spine up to a pin above the cell, where the top cell's channel meets it
select top cell
set pin_top [expr {[lindex [box values] 3] + [u 0.5]}]
shield_inputs $inputs $pin_top
set index 1
foreach port {vdd vss inp inn outp outn vcm ibias pb} {
    set x $spine($port)
    rect m3 [expr {$x - 40}] [tcl::mathfunc::max {*}$levels($port)] [expr {$x + 40}] $pin_top
    box values [expr {$x - 40}] [expr {$pin_top - 80}] [expr {$x + 40}] $pin_top
    label $port c metal3
    port make $index
    incr index
}

puts "chargeamp_ota: writing $env(GDS_OUT)"
gds write $env(GDS_OUT)
quit -noprompt
