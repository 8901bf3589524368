# chargeamp_tune layout

source [file join [file dirname [info script]] draw.tcl]

set sizes [read_sizes chargeamp_tune]

snap internal
set buildcell tune_build
cellname create $buildcell
load $buildcell
set pins {}
set bottom 0
set buses {}
set right 0
set levels_count 4

# Join a source above to a drain below in metal 3 with one jog
proc jog {x1 y1 x2 y2 level} {
    rect m3 [expr {$x1 - 30}] $level [expr {$x1 + 30}] $y1
    rect m3 [expr {min($x1, $x2) - 30}] [expr {$level - 30}] [expr {max($x1, $x2) + 30}] [expr {$level + 30}]
    rect m3 [expr {$x2 - 30}] $y2 [expr {$x2 + 30}] $level
}

# Measure the resistor strings
# Each ladder segment is split into an even number of bars so that every tap lands on the bottom heads.
# Series bars are merged by LVS.
set rl [dict get $sizes rl]
set rf [dict get $sizes rf]
set bars_per_segment 4
set segments [dict get $rl units]
set bar_l [format %.3f [expr {[dict get $rl l] / double($bars_per_segment)}]]
set rf_bars [expr {2 * int(ceil([dict get $rf l] / (2.0 * $bar_l)))}]
set rf_l [format %.3f [expr {[dict get $rf l] / double($rf_bars)}]]
set ladder [device sky130_fd_pr__res_xhigh_po_0p35 [list l $bar_l nx [expr {$segments * $bars_per_segment}] guard 0]]
set filter [device sky130_fd_pr__res_xhigh_po_0p35 [list l $rf_l nx $rf_bars guard 0]]
lassign [shape_bbox $ladder] ladder_x1 ladder_y1 ladder_x2 ladder_y2
lassign [shape_bbox $filter] filter_x1 filter_y1 filter_x2 filter_y2
set bar_pitch [expr {[lindex [columns $shapes($ladder)] 1 0 0] - [lindex [columns $shapes($ladder)] 0 0 0]}]

# Measure the transistors
set switch [stack_geometry sw]
set inverter_p [device_geometry [device sky130_fd_pr__pfet_g5v0d10v5 \
    [list w [dict get $sizes invp w] l [dict get $sizes invp l] nf 1 m 1 guard 0 topc 1 botc 0]]]
set inverter_n [device_geometry [device sky130_fd_pr__nfet_g5v0d10v5 \
    [list w [dict get $sizes invn w] l [dict get $sizes invn l] nf 1 m 1 guard 0 topc 0 botc 1]]]
set mirror_p [device_geometry [device sky130_fd_pr__pfet_g5v0d10v5 \
    [list w [dict get $sizes mcp w] l [dict get $sizes mcp l] nf [dict get $sizes mcp series] m 1 guard 0 topc 1 botc 0]]]
set mirror_n [device_geometry [device sky130_fd_pr__nfet_g5v0d10v5 \
    [list w [dict get $sizes mn w] l [dict get $sizes mn l] nf 2 m 1 guard 0 topc 0 botc 1]]]

# Set out the levels from the bottom up
# Units are 5 nm. The pin stubs reach 0.3 um below the guard ring so that they end on the bottom edge at y = 0.
# An n-tap keeps 0.76 um from a p-tap, so rings of opposite taps sit 1.2 um apart.
set guard_x [expr {41 + [u 0.185]}]
set guard_y [expr {41 + [u 0.3]}]
set ntap_y [expr {$guard_y + 240}]
set p_row [expr {$ntap_y + 200}]
set n_row [expr {$p_row + 260}]
set ptap_y [expr {$n_row + 200}]
set level_y {}
for {set level 0} {$level < $levels_count} {incr level} {
    lappend level_y [expr {$ptap_y + 360 + ($levels_count - 1 - $level) * 400}]
}
set ladder_ring_y [expr {[lindex $level_y 0] + 200}]
set heads_y [expr {$ladder_ring_y + 200}]
set ladder_ring_y2 [expr {$heads_y + $ladder_y2 - $ladder_y1 + 200}]
set rep_ring_y [expr {$ladder_ring_y2 + 240}]

# Place the code columns, inverter over inverter, left of the tree
set vg_x [expr {$guard_x + 100}]
set code_x {}
for {set level 0} {$level < $levels_count} {incr level} {
    lappend code_x [expr {$guard_x + 340 + $level * 400}]
}

# Draw the replica in its own well on vcm
puts "chargeamp_tune: drawing the replica"
set left [expr {$guard_x + 240}]
set row_width 55.0
set rep_top [block pfet vcm [rows_of rep tap0 vcm tap0] $rep_ring_y]
set rep_ring_x2 [expr {$right - 130}]
set guard_y2 [expr {$rep_top + 240}]

# Put the ladder's first bar far enough right that the filter bars fit inside the guard ring
set ladder_x [expr {$guard_x + 150 + 35 + $rf_bars * $bar_pitch}]
set bars [expr {$segments * $bars_per_segment}]
set guard_x2 [expr {max($rep_ring_x2 + 240, $ladder_x + ($bars - 1) * $bar_pitch + 35 + 150)}]

# Draw the ladder, the first tap at its right end
puts "chargeamp_tune: drawing the ladder"
set placed [place $ladder [expr {$ladder_x - [lindex [columns $shapes($ladder)] 0 0 0]}] [expr {$heads_y - $ladder_y1}]]
set ladder_columns [columns $placed]
set placed [place $filter [expr {$ladder_x - $bar_pitch - [lindex [columns $shapes($filter)] end 0 0]}] [expr {$heads_y - $filter_y1}]]
set filter_columns [columns $placed]
set chain [lreverse $ladder_columns]
set taps [list [list [lindex $chain 0 0 0] [lindex $chain 0 0 1]]]
for {set c 0} {$c < $bars - 1} {incr c} {
    set side [expr {$c % 2 ? 0 : 1}]
    set a [lindex $chain $c $side]
    set b [lindex $chain [expr {$c + 1}] $side]
    join_heads $a $b
    if {$side == 0 && ($c + 1) % $bars_per_segment == 0} {
        lappend taps [list [expr {([lindex $a 0] + [lindex $b 0]) / 2}] [lindex $a 1]]
    }
}

# Continue into the filter resistor, whose far end is vg
set filter_chain [concat [list [lindex $chain end]] [lreverse $filter_columns]]
for {set c 0} {$c < $rf_bars} {incr c} {
    set side [expr {$c % 2 ? 1 : 0}]
    set a [lindex $filter_chain $c $side]
    set b [lindex $filter_chain [expr {$c + 1}] $side]
    join_heads $a $b
    if {$c == 0} {
        lappend taps [list [expr {([lindex $a 0] + [lindex $b 0]) / 2}] [lindex $a 1]]
    }
}
set vg_head [lindex $filter_chain end 0]
tap_strip nfet $guard_x $ladder_ring_y $guard_x2 $ladder_ring_y
tap_strip nfet $guard_x $ladder_ring_y2 $guard_x2 $ladder_ring_y2

# Lead the filter's far end to the vg line
set vg_y [lindex $vg_head 1]
rect m1 [expr {$vg_x - 32}] [expr {$vg_y - 30}] [lindex $vg_head 0] [expr {$vg_y + 30}]
drop $vg_x $vg_y
via3_at $vg_x $vg_y

# Draw the switch tree, level 0 under the ladder
puts "chargeamp_tune: drawing the switch tree"
set sources {}
for {set k 0} {$k < [llength $taps] / 2} {incr k} {
    lappend sources [expr {([lindex $taps [expr {2 * $k}] 0] + [lindex $taps [expr {2 * $k + 1}] 0]) / 2}]
}
set gate_dy [dict get $switch gate_y]
set half [expr {([dict get $switch right] - [dict get $switch left]) / 2}]
set column_top [dict create]
for {set level 0} {$level < $levels_count} {incr level} {
    set y [lindex $level_y $level]
    set contact_y [expr {$y + [dict get $switch contact_y]}]
    set code_y [expr {$y + $gate_dy - 200}]
    set codeb_y [expr {$y + $gate_dy - 9}]
    set next {}
    set index 0
    foreach x $sources {
        set left_x [expr {$x - 2 * $half}]
        set right_x [expr {$x + 2 * $half}]
        place [dict get $switch name] [expr {$x - $half}] $y
        place [dict get $switch name] [expr {$x + $half}] $y
        lappend next $x

        # Drop the left gate to the code line and lift the right gate to the inverted line
        rect m1 [expr {$x - $half - 30}] [expr {$code_y - 23}] [expr {$x - $half + 30}] [expr {$y + $gate_dy}]
        via1_at [expr {$x + $half}] $codeb_y
        drop $x $contact_y

        # Join each drain to its tap or to a source of the level above
        if {$level == 0} {
            foreach {tap drain_x} [list [lindex $taps [expr {2 * $index}]] $right_x [lindex $taps [expr {2 * $index + 1}]] $left_x] {
                lassign $tap tap_x tap_y
                via1_at $tap_x $tap_y
                via1_at $drain_x $contact_y
                rect m2 [expr {$tap_x - 30}] $ladder_ring_y [expr {$tap_x + 30}] $tap_y
                rect m2 [expr {min($tap_x, $drain_x) - 30}] [expr {$ladder_ring_y - 30}] [expr {max($tap_x, $drain_x) + 30}] [expr {$ladder_ring_y + 30}]
                rect m2 [expr {$drain_x - 30}] $contact_y [expr {$drain_x + 30}] $ladder_ring_y
            }
        } else {
            drop $left_x $contact_y
            drop $right_x $contact_y
            set above [expr {[lindex $level_y [expr {$level - 1}]] + [dict get $switch contact_y]}]
            set level_jog [expr {[lindex $level_y [expr {$level - 1}]] - 330}]
            jog [lindex $previous [expr {2 * $index}]] $above $right_x $contact_y $level_jog
            jog [lindex $previous [expr {2 * $index + 1}]] $above $left_x $contact_y $level_jog
        }
        incr index
    }
    set a_x [expr {[lindex $sources 0] - $half}]
    set b_x [expr {[lindex $sources 0] + $half}]

    # Run the level's code lines out to their columns
    set column [lindex $code_x $level]
    rect m1 [expr {$column - 32}] [expr {$code_y - 23}] [expr {$a_x + 30}] [expr {$code_y + 23}]
    drop $column $code_y
    rect m2 [expr {$column + 200 - 40}] [expr {$codeb_y - 30}] [expr {$b_x + 32}] [expr {$codeb_y + 30}]
    via2_at [expr {$column + 200}] $codeb_y
    dict set column_top $level [list $code_y $codeb_y]
    set previous $next
    set sources {}
    for {set k 0} {$k < [llength $next] / 2} {incr k} {
        lappend sources [expr {([lindex $next [expr {2 * $k}]] + [lindex $next [expr {2 * $k + 1}]]) / 2}]
    }
}
set sink_x [lindex $previous 0]
set sink_y [expr {[lindex $level_y end] + [dict get $switch contact_y]}]

# Draw the inverters, PMOS in the vdd well and NMOS above it
puts "chargeamp_tune: drawing the inverters and the sink mirror"
set mirror_x [expr {[lindex $code_x end] + 200 + [u 0.6] - [dict get $mirror_p left]}]
set well_x2 [expr {$mirror_x + [dict get $mirror_p diff_x2] + [u 0.6]}]
rect nwell [expr {[lindex $code_x 0] + [dict get $inverter_p diff_x1] - [u 0.4]}] [expr {$ntap_y - 130}] \
    $well_x2 [expr {$p_row + [dict get $inverter_p poly_y2] + [u 0.2]}]
set ntap_x1 [expr {[lindex $code_x 0] - [u 0.3]}]
set ntap_x2 [expr {$well_x2 - [u 0.7]}]
tap_strip pfet $ntap_x1 $ntap_y $ntap_x2 $ntap_y
tap_strip nfet $guard_x $ptap_y $guard_x2 $ptap_y
for {set level 0} {$level < $levels_count} {incr level} {
    set x [lindex $code_x $level]
    set out_x [expr {$x + 200}]
    lassign [dict get $column_top $level] code_y codeb_y
    foreach geometry [list $inverter_p $inverter_n] row [list $p_row $n_row] supply [list $ntap_y $ptap_y] {
        place [dict get $geometry name] $x $row
        set contact_y [expr {$row + [dict get $geometry contact_y]}]
        set source_x [expr {$x + [dict get $geometry left]}]
        set drain_x [expr {$x + [dict get $geometry right]}]
        rect m1 [expr {$source_x - 23}] [expr {min($contact_y, $supply)}] [expr {$source_x + 23}] [expr {max($contact_y, $supply)}]
        rect m1 [expr {$drain_x - 23}] [expr {$contact_y - 23}] $out_x [expr {$contact_y + 23}]
        drop $out_x $contact_y
        drop $x [expr {$row + [dict get $geometry gate_y]}]
    }
    stub code\[$level\] $x [expr {$code_y + 40}]
    set out_y [expr {$p_row + [dict get $inverter_p contact_y]}]
    rect m3 [expr {$out_x - 40}] [expr {$out_y - 40}] [expr {$out_x + 40}] [expr {$codeb_y + 40}]
}

# Draw the current source and the sink mirror, nb at their left ends
foreach geometry [list $mirror_p $mirror_n] row [list $p_row $n_row] {
    place [dict get $geometry name] $mirror_x $row
    set gate_y [expr {$row + [dict get $geometry gate_y]}]
    rect m1 [expr {$mirror_x - 40}] [expr {$gate_y - 23}] [expr {$mirror_x + 40}] [expr {$gate_y + 23}]
}
set contacts_p [dict get $mirror_p contacts]
set contacts_n [dict get $mirror_n contacts]
set p_contact [expr {$p_row + [dict get $mirror_p contact_y]}]
set n_contact [expr {$n_row + [dict get $mirror_n contact_y]}]
set nb_x [expr {$mirror_x + [lindex $contacts_p 0]}]
via1_at $nb_x $p_contact
via1_at $nb_x $n_contact
rect m2 [expr {$nb_x - 32}] $p_contact [expr {$nb_x + 32}] $n_contact
set n_gate [expr {$n_row + [dict get $mirror_n gate_y]}]
rect m1 [expr {$nb_x - 23}] [expr {$n_gate - 23}] [expr {$mirror_x + [dict get $mirror_n bar_x1] + 10}] $n_contact
set vss_x [expr {$mirror_x + [lindex $contacts_n 1]}]
rect m1 [expr {$vss_x - 23}] $n_contact [expr {$vss_x + 23}] $ptap_y
set vdd_x [expr {$mirror_x + [lindex $contacts_p end]}]
rect m1 [expr {$vdd_x - 23}] $ntap_y [expr {$vdd_x + 23}] $p_contact
set sink_to [expr {$mirror_x + [lindex $contacts_n end]}]
drop $sink_to $n_contact
jog $sink_x $sink_y $sink_to $n_contact $n_contact

# Lead pb, vdd and vss down to their pins
set pb_x [expr {$mirror_x - [u 10.0]}]
set pb_y [expr {$p_row + [dict get $mirror_p gate_y]}]
drop $pb_x $pb_y
stub pb $pb_x [expr {$pb_y + 40}]
set vdd_pin [expr {$mirror_x + [u 10.0]}]
drop $vdd_pin $ntap_y
stub vdd $vdd_pin [expr {$ntap_y + 40}]
set vss_pin [expr {$pb_x - [u 2.0]}]
drop $vss_pin $guard_y
stub vss $vss_pin [expr {$guard_y + 40}]

# Finish the replica: straps to its ring, drains and gates to tap0
# The tap0 riser jogs left between the rings when the ladder's end lies beyond the replica's rows,
# and the gate bars of short rows are carried out to it.
puts "chargeamp_tune: finishing the replica and the filter capacitor"
lassign [lindex $taps 0] tap0_x tap0_y
set riser_x [expr {min($tap0_x, $rep_ring_x2 - [u 2.2])}]
set riser_y [expr {$ladder_ring_y2 + 120}]
set tap0_top 0
foreach run $buses {
    lassign $run net layer y x width
    if {$net eq "tap0" && $layer eq "m2"} {
        rect m2 $x [expr {$y - 30}] [expr {max($riser_x + 32, $rep_ring_x2 - [u 1.2])}] [expr {$y + 30}]
    } elseif {$net eq "tap0"} {
        rect m1 $x [expr {$y - 23}] [expr {$riser_x + 32}] [expr {$y + 23}]
        via1_at $riser_x $y
    } else {
        rect m1 [expr {$left - 30}] [expr {$y - 30}] [expr {$rep_ring_x2 + 30}] [expr {$y + 30}]
    }
    if {$net eq "tap0"} {
        set tap0_top [expr {max($tap0_top, $y)}]
    }
}
rect m2 [expr {$tap0_x - 30}] $tap0_y [expr {$tap0_x + 30}] $riser_y
rect m2 [expr {$riser_x - 30}] [expr {$riser_y - 30}] [expr {$tap0_x + 30}] [expr {$riser_y + 30}]
rect m2 [expr {$riser_x - 32}] $riser_y [expr {$riser_x + 32}] $tap0_top

# Lead vcm down the right edge, clear of the tree
set vcm_x [expr {$guard_x2 - 100}]
rect m1 $rep_ring_x2 [expr {$rep_ring_y - 30}] [expr {$vcm_x + 32}] [expr {$rep_ring_y + 30}]
drop $vcm_x $rep_ring_y
stub vcm $vcm_x [expr {$rep_ring_y + 40}]

# Place the filter capacitor over the replica, bottom plate tied to the ring
set cflt [dict get $sizes cflt]
set cap [device sky130_fd_pr__cap_mim_m3_1 [list w [dict get $cflt w] l [dict get $cflt l]]]
lassign [shape_bbox $cap] cap_x1 cap_y1 cap_x2 cap_y2
set cap_y [expr {($rep_ring_y + $rep_top) / 2}]
set placed [place $cap [expr {$left + [u 1.5] - $cap_x1}] $cap_y]
lassign [span [dict get $placed mimcapcontact]] plate_x1 plate_y1 plate_x2 plate_y2
drop $left $cap_y
rect m3 [expr {$left - 40}] [expr {$cap_y - 40}] [expr {$left + [u 1.5] + 10}] [expr {$cap_y + 40}]
rect m4 [expr {$vg_x - 40}] [expr {$cap_y - 40}] [expr {$plate_x1 + [u 1.0]}] [expr {$cap_y + 40}]
rect m4 [expr {$vg_x - 40}] $guard_y [expr {$vg_x + 40}] [expr {$cap_y + 40}]
via3_at $vg_x $guard_y
stub vg $vg_x [expr {$guard_y + 50}]

# Surround the cell by the guard ring
tap_loop nfet $guard_x $guard_y $guard_x2 $guard_y2

# Flatten into the final cell and label the pins
puts "chargeamp_tune: flattening"
flatten chargeamp_tune
load chargeamp_tune
label_pins {vdd vss vcm pb code[3] code[2] code[1] code[0] vg}

puts "chargeamp_tune: writing $env(GDS_OUT)"
gds write $env(GDS_OUT)
quit -noprompt
