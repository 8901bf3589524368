# Drawing helpers shared by the layout scripts

package require json

# Read one cell's section of the sizes file named by SIZES
proc read_sizes {cell} {
    set file [open $::env(SIZES) r]
    set sizes [dict get [json::json2dict [read $file]] $cell]
    close $file
    return $sizes
}

# Convert microns to internal units
# Coordinates are Magic internal units of 5 nm.
proc u {microns} {
    return [expr {int(round($microns * 200.0))}]
}

# Paint a rectangle given two corners
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a square centred on a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a via with its metal pads
proc via1_at {x y} {
    square m1 $x $y 32
    square m2 $x $y 32
    square via1 $x $y 26
}

proc via2_at {x y} {
    square m2 $x $y 40
    square m3 $x $y 40
    square via2 $x $y 28
}

proc via3_at {x y} {
    square m3 $x $y 50
    square m4 $x $y 50
    square via3 $x $y 32
}

# Generate a device cell and read its shapes
proc device {generator params} {
    set full sky130::$generator
    set values [dict merge [${full}_defaults] $params]
    set name [magic::gencell_makecell $full {*}$values]
    if {![info exists ::shapes($name)]} {
        # Saving in the working folder keeps the cell name unchanged.
        load $name
        save $name
        set ::shapes($name) [read_shapes $name.mag]
        load $::buildcell
    }
    return $name
}

# Read the rectangles of a saved cell by layer
proc read_shapes {path} {
    set file [open $path r]
    set layers [dict create]
    set layer ""
    set bbox {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} {
                continue
            }
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            if {$bbox eq {}} {
                set bbox [list $x1 $y1 $x2 $y2]
            } else {
                lassign $bbox bx1 by1 bx2 by2
                set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
    }
    close $file
    dict set layers bbox [list $bbox]
    return $layers
}

# Place a cell with its origin at a point; return its shapes moved there
proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0
    set moved [dict create]
    dict for {layer rects} $::shapes($name) {
        set list {}
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            lappend list [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
        dict set moved $layer [lsort -integer -index 0 $list]
    }
    return $moved
}

# Find the centre of a rectangle
proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Look up a cell's bounding box
proc shape_bbox {name} {
    return [lindex [dict get $::shapes($name) bbox] 0]
}

# Record a horizontal run to a net's spine
proc bus {net layer y x {half 30}} {
    lappend ::buses [list $net $layer $y $x $half]
}

# Widen the left column's extent
proc extent {x2} {
    if {$x2 > $::right} {
        set ::right $x2
    }
}

# Draw a tap band along a centre line, its contact kept 0.08 um inside the local interconnect
proc tap_band {kind x1 y1 x2 y2} {
    if {$kind eq "pfet"} {
        set tap mvnsd
        set contact mvnsc
    } else {
        set tap mvpsd
        set contact mvpsc
    }
    rect $tap [expr {$x1 - 41}] [expr {$y1 - 41}] [expr {$x2 + 41}] [expr {$y2 + 41}]
    rect locali [expr {$x1 - 33}] [expr {$y1 - 33}] [expr {$x2 + 33}] [expr {$y2 + 33}]
    rect $contact [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 + 17}] [expr {$y2 + 17}]
}

# Draw a closed tap ring on a centre line with rungs; the right side stays on local interconnect
proc ring {kind net x1 y1 x2 y2 rungs} {
    tap_band $kind $x1 $y1 $x2 $y1
    tap_band $kind $x1 $y2 $x2 $y2
    tap_band $kind $x1 $y1 $x1 $y2
    tap_band $kind $x2 $y1 $x2 $y2
    foreach y $rungs {
        tap_band $kind $x1 $y $x2 $y
    }
    # Strap three sides in metal 1
    rect mcon [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 - 60}] [expr {$y1 + 17}]
    rect mcon [expr {$x1 - 17}] [expr {$y2 - 17}] [expr {$x2 - 60}] [expr {$y2 + 17}]
    rect mcon [expr {$x1 - 17}] [expr {$y1 + 60}] [expr {$x1 + 17}] [expr {$y2 - 60}]
    rect m1 [expr {$x1 - 30}] [expr {$y1 - 30}] [expr {$x1 + 30}] [expr {$y2 + 30}]
    bus $net m1 $y1 [expr {$x1 - 30}]
    bus $net m1 $y2 [expr {$x1 - 30}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$x1 - 130}] [expr {$y1 - 130}] [expr {$x2 + 130}] [expr {$y2 + 130}]
    }
    extent [expr {$x2 + 130}]
}

# Draw one row of fingers: gate below, source strap above, drain on metal 2
proc mosrow {kind w l nf x y gate source drain} {
    set name [device sky130_fd_pr__${kind}_g5v0d10v5 \
        [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1]]
    lassign [shape_bbox $name] bx1 by1 bx2 by2
    set placed [place $name [expr {$x - $bx1}] [expr {$y - $by1}]]
    set contact_layer [expr {$kind eq "pfet" ? "mvpdiffc" : "mvndiffc"}]
    set contacts [dict get $placed $contact_layer]
    set polys [dict get $placed polycont]
    # Join the gate pads
    set first_pad [lindex $polys 0]
    set last_pad [lindex $polys end]
    set gate_y [expr {([lindex $first_pad 1] + [lindex $first_pad 3]) / 2}]
    rect m1 [expr {[lindex $first_pad 0] - 12}] [expr {$gate_y - 23}] [expr {[lindex $last_pad 2] + 12}] [expr {$gate_y + 23}]
    bus $gate m1 $gate_y [expr {[lindex $first_pad 0] - 12}] 23
    # Lift the sources to a strap
    set top [expr {[lindex $contacts 0 3] + 12}]
    set strap_y [expr {$top + 70 + 30}]
    set drain_y [expr {([lindex $contacts 0 1] + [lindex $contacts 0 3]) / 2}]
    set index 0
    foreach contact $contacts {
        lassign $contact contact_x1 contact_y1 contact_x2 contact_y2
        set contact_x [expr {($contact_x1 + $contact_x2) / 2}]
        if {$index % 2 == 0} {
            rect m1 [expr {$contact_x1 - 6}] $top [expr {$contact_x2 + 6}] $strap_y
            if {$index == 0} {
                bus $source m1 $strap_y [expr {$contact_x1 - 6}]
            }
        } else {
            via1_at $contact_x $drain_y
            if {$index == 1} {
                bus $drain m2 $drain_y [expr {$contact_x - 32}]
            }
        }
        incr index
    }
    extent [expr {$x + $bx2 - $bx1}]
    return [expr {max($y + $by2 - $by1, $strap_y + 30)}]
}

# Split m fingers into rows no wider than the block
proc finger_rows {m l} {
    set per [expr {max(1, int($::row_width / ($l + 0.29)))}]
    set rows [expr {($m + $per - 1) / $per}]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend counts [expr {$m / $rows + ($r < $m % $rows ? 1 : 0)}]
    }
    return $counts
}

# Expand a device into row specifications
proc rows_of {key gate source drain} {
    set size [dict get $::sizes $key]
    set list {}
    foreach nf [finger_rows [dict get $size m] [dict get $size l]] {
        lappend list [list [dict get $size kind] [dict get $size w] [dict get $size l] $nf $gate $source $drain]
    }
    return $list
}

# Draw rows stacked upward inside a tap ring; return the top of the block
proc block {kind net rows y0 {extra {}}} {
    set margin [u 1.2]
    set x [expr {$::left + $margin}]
    set y [expr {$y0 + $margin}]
    set before $::right
    set ::right $x
    set rungs {}
    set tapped $y0
    foreach row $rows {
        lassign $row row_kind w l nf gate source drain
        set y [expr {[mosrow $row_kind $w $l $nf $x $y $gate $source $drain] + [u 0.6]}]
        # Add a tap rung so no device lies far from a tap
        if {$y - $tapped > [u 10.0]} {
            set tapped [expr {$y + [u 0.6]}]
            lappend rungs $tapped
            set y [expr {$tapped + [u 1.4]}]
        }
    }
    if {$extra ne {}} {
        set y [expr {[{*}$extra $x $y] + [u 0.6]}]
    }
    set top [expr {$y - [u 0.6] + $margin}]
    ring $kind $net $::left $y0 [expr {$::right + $margin}] $top $rungs
    set ::right [expr {max($::right, $before)}]
    return $top
}

# List resistor heads with their centres
proc heads {placed} {
    set list {}
    foreach r [dict get $placed xpolycontact] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $y1 $x2 $y2]
    }
    return $list
}

# Split heads into columns of bottom and top by x
proc columns {placed} {
    set columns_of {}
    foreach head [lsort -integer -index 0 [heads $placed]] {
        dict lappend columns_of [lindex $head 0] $head
    }
    set out {}
    dict for {x group} $columns_of {
        lappend out [lsort -integer -index 1 $group]
    }
    return $out
}

# Join two heads in metal 1
proc join_heads {a b} {
    rect m1 [expr {min([lindex $a 2], [lindex $b 2]) + 10}] [expr {[lindex $a 3] + 5}] \
        [expr {max([lindex $a 4], [lindex $b 4]) - 10}] [expr {[lindex $a 5] - 6}]
}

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
