# Drawing helpers for the feedback and tune cells

# Draw a closed tap ring strapped in metal 1 on every side
proc tap_loop {kind x1 y1 x2 y2} {
    tap_band $kind $x1 $y1 $x2 $y1
    tap_band $kind $x1 $y2 $x2 $y2
    tap_band $kind $x1 $y1 $x1 $y2
    tap_band $kind $x2 $y1 $x2 $y2
    # Stop the side strips short of the corners so that the cut arrays keep their spacing
    rect mcon [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 + 17}] [expr {$y1 + 17}]
    rect mcon [expr {$x1 - 17}] [expr {$y2 - 17}] [expr {$x2 + 17}] [expr {$y2 + 17}]
    rect mcon [expr {$x1 - 17}] [expr {$y1 + 60}] [expr {$x1 + 17}] [expr {$y2 - 60}]
    rect mcon [expr {$x2 - 17}] [expr {$y1 + 60}] [expr {$x2 + 17}] [expr {$y2 - 60}]
    rect m1 [expr {$x1 - 30}] [expr {$y1 - 30}] [expr {$x2 + 30}] [expr {$y1 + 30}]
    rect m1 [expr {$x1 - 30}] [expr {$y2 - 30}] [expr {$x2 + 30}] [expr {$y2 + 30}]
    rect m1 [expr {$x1 - 30}] [expr {$y1 - 30}] [expr {$x1 + 30}] [expr {$y2 + 30}]
    rect m1 [expr {$x2 - 30}] [expr {$y1 - 30}] [expr {$x2 + 30}] [expr {$y2 + 30}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$x1 - 130}] [expr {$y1 - 130}] [expr {$x2 + 130}] [expr {$y2 + 130}]
    }
}

# Draw a straight tap strip whose ends meet a ring
proc tap_strip {kind x1 y1 x2 y2} {
    tap_band $kind $x1 $y1 $x2 $y2
    if {$x1 == $x2} {
        rect mcon [expr {$x1 - 17}] [expr {$y1 + 60}] [expr {$x1 + 17}] [expr {$y2 - 60}]
    } else {
        rect mcon [expr {$x1 + 60}] [expr {$y1 - 17}] [expr {$x2 - 60}] [expr {$y1 + 17}]
    }
    rect m1 [expr {$x1 - 30}] [expr {$y1 - 30}] [expr {$x2 + 30}] [expr {$y2 + 30}]
}

# Stack vias from metal 1 up to metal 3
proc drop {x y} {
    via1_at $x $y
    via2_at $x $y
}

# Place a cell flipped left to right with its origin on a point; return its shapes moved there
proc place_flipped {name x y} {
    box values $x $y $x $y
    getcell $name h child 0 0
    set moved [dict create]
    dict for {layer rects} $::shapes($name) {
        set list {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            lappend list [list [expr {$x - $x2}] [expr {$y1 + $y}] [expr {$x - $x1}] [expr {$y2 + $y}]]
        }
        dict set moved $layer [lsort -integer -index 0 $list]
    }
    return $moved
}

# Find the bounding box of a list of rectangles
proc span {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# Generate the single device of a size entry, gate contacted below
proc stack_device {key} {
    set size [dict get $::sizes $key]
    return [device sky130_fd_pr__[dict get $size kind]_g5v0d10v5 \
        [list w [dict get $size w] l [dict get $size l] nf 1 m 1 guard 0 topc 0 botc 1]]
}

# Measure a generated transistor: contact centres, gate contact level and extents
proc device_geometry {name} {
    set shapes $::shapes($name)
    set kind [expr {[dict exists $shapes mvpdiffc] ? "p" : "n"}]
    set xs {}
    foreach contact [lsort -integer -index 0 [dict get $shapes mv${kind}diffc]] {
        lassign [centre $contact] contact_x contact_y
        lappend xs $contact_x
    }
    lassign [span [dict get $shapes mv${kind}diff]] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [span [dict get $shapes polycont]] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [span [dict get $shapes poly]] poly_x1 poly_y1 poly_x2 poly_y2
    return [dict create name $name contacts $xs contact_y $contact_y \
        left [lindex $xs 0] right [lindex $xs end] \
        diff_x1 $diff_x1 diff_y1 $diff_y1 diff_x2 $diff_x2 diff_y2 $diff_y2 \
        gate_y [expr {($pad_y1 + $pad_y2) / 2}] bar_x1 [expr {$pad_x1 - 12}] bar_x2 [expr {$pad_x2 + 12}] \
        poly_y1 $poly_y1 poly_y2 $poly_y2]
}

# Measure a stack device and the pitch of its rows
proc stack_geometry {key} {
    set geometry [device_geometry [stack_device $key]]
    # Rows clear each other by the poly spacing, 0.21 um, plus a margin
    set height [expr {[dict get $geometry poly_y2] - [dict get $geometry poly_y1]}]
    dict set geometry pitch [expr {($height + [u 0.26] + 1) / 2 * 2}]
    return $geometry
}

# Draw a series stack as a column, one device a row, joined end to end in a serpentine
# Row 0 holds the device at the low end of the chain, whose right contact is left free.
# Gates are joined by a metal 2 line at gate_x. Returns the two free contacts and the gate levels.
proc series_column {key x y gate_x} {
    set geometry [stack_geometry $key]
    set name [dict get $geometry name]
    set pitch [dict get $geometry pitch]
    set count [dict get $::sizes $key series]
    set contact_y [dict get $geometry contact_y]
    set gates {}
    for {set row 0} {$row < $count} {incr row} {
        set row_y [expr {$y + $row * $pitch}]
        place $name $x $row_y
        set gate_y [expr {$row_y + [dict get $geometry gate_y]}]
        lappend gates $gate_y
        via1_at $gate_x $gate_y
        # Join this row to the next at the left after an even row, at the right after an odd one
        if {$row < $count - 1} {
            if {$row % 2 == 0} {
                set join_x [expr {$x + [dict get $geometry left] - 1}]
                set join_x1 [expr {$join_x - 60}]
            } else {
                set join_x1 [expr {$x + [dict get $geometry right] + 1}]
                set join_x [expr {$join_x1 + 60}]
            }
            rect m1 $join_x1 [expr {$row_y + [dict get $geometry diff_y1]}] \
                $join_x [expr {$row_y + $pitch + [dict get $geometry diff_y2]}]
        }
    }
    rect m2 [expr {$gate_x - 32}] [lindex $gates 0] [expr {$gate_x + 32}] [lindex $gates end]
    set top_y [expr {$y + ($count - 1) * $pitch}]
    set high_x [expr {$x + [dict get $geometry [expr {$count % 2 ? "left" : "right"}]]}]
    return [dict create \
        low [list [expr {$x + [dict get $geometry right]}] [expr {$y + $contact_y}]] \
        high [list $high_x [expr {$top_y + $contact_y}]] \
        gates $gates \
        x1 [expr {$x + [dict get $geometry diff_x1]}] x2 [expr {$x + [dict get $geometry diff_x2]}] \
        y1 [expr {$y + [dict get $geometry poly_y1]}] y2 [expr {$top_y + [dict get $geometry poly_y2]}] \
        top_diff [expr {$top_y + [dict get $geometry diff_y2]}]]
}

# Paint a metal 3 pin stub from the cell's bottom edge up to a level
proc stub {net x y_top} {
    rect m3 [expr {$x - 40}] $::bottom [expr {$x + 40}] $y_top
    lappend ::pins [list $net $x]
}

# Label each recorded stub at its bottom end, numbering the ports in the given order
proc label_pins {ports} {
    foreach pin $::pins {
        lassign $pin net x
        box values [expr {$x - 20}] $::bottom [expr {$x + 20}] [expr {$::bottom + 40}]
        label $net c metal3
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}
