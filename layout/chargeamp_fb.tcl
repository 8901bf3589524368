# chargeamp_fb layout

source [file join [file dirname [info script]] draw.tcl]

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

set sizes [read_sizes chargeamp_fb]

snap internal
set pins {}
set bottom 0

# Set out the rings and the stack
# Units are 5 nm. The pin stubs reach 0.3 um below the guard ring, past its implant and thick-oxide layers,
# so that they end on the cell's bottom edge at y = 0.
# The n-tap ring keeps 0.76 um from the p-tap guard ring, the spacing for a tap inside a thick-oxide well.
set guard_y [expr {41 + [u 0.3]}]
set guard_x [expr {41 + [u 0.185]}]
set ring_y [expr {$guard_y + 240}]
set ring_x1 [expr {$guard_x + 240}]
set buildcell fb_half
cellname create $buildcell
load $buildcell
set geometry [stack_geometry pr]
set row_y [expr {$ring_y + [u 0.335] - [dict get $geometry poly_y1]}]
set stack_x [expr {$ring_x1 + 160 - [dict get $geometry diff_x1]}]
set ring_x2 [expr {$stack_x + [dict get $geometry diff_x2] + 160}]

# Keep the two wells 2.1 um apart, over the 2.0 um that thick-oxide wells need
set centre [expr {$ring_x2 + 130 + 210}]
set inp_x [expr {$centre - 200}]
set shield_x [expr {$centre - 400}]
set outn_x [expr {$ring_x1 + 200}]
set vg_x [expr {$guard_x + 60}]

# Draw the half that holds outn and inp; the other half is its mirror image
puts "chargeamp_fb: drawing the feedback half"
set gate_x [expr {$stack_x + [dict get $geometry bar_x1] + [u 1.0]}]
set stack [series_column pr $stack_x $row_y $gate_x]
set ring_y2 [expr {[dict get $stack top_diff] + 160}]
tap_loop pfet $ring_x1 $ring_y $ring_x2 $ring_y2
set guard_y2 [expr {$ring_y2 + 240}]

# Tie the top of the stack to the ring, which carries outn
lassign [dict get $stack high] high_x high_y
set side [expr {$high_x > $stack_x ? $ring_x2 : $ring_x1}]
rect m1 $high_x [expr {$high_y - 42}] $side [expr {$high_y + 42}]

# Lead the gate line up to the vg bus over the guard ring
# The via onto the bus is dropped after placement, once for each half.
rect m2 [expr {$gate_x - 32}] [lindex [dict get $stack gates] end] [expr {$gate_x + 32}] $guard_y2

# Lead the low end out to the inp stub
lassign [dict get $stack low] low_x low_y
via1_at $low_x $low_y
rect m2 [expr {$low_x - 32}] [expr {$low_y - 30}] $inp_x [expr {$low_y + 30}]
via2_at $inp_x $low_y

# Place Cf over the stack, flipped so that its top plate faces the inp stub
# Unrelated metal 3 must stay 1.34 um from the capacitor layer, which sets the gap to the shield stub.
puts "chargeamp_fb: drawing Cf"
set cf [dict get $sizes cf]
set cap [device sky130_fd_pr__cap_mim_m3_1 [list w [dict get $cf w] l [dict get $cf l]]]
lassign [span [dict get $shapes($cap) mimcap]] mim_x1 mim_y1 mim_x2 mim_y2
lassign [shape_bbox $cap] cap_x1 cap_y1 cap_x2 cap_y2
set cap_x [expr {$shield_x - 40 - [u 1.4] + $mim_x1}]
set cap_y [expr {$low_y + [u 0.5] - $cap_y1}]
set placed [place_flipped $cap $cap_x $cap_y]
lassign [span [dict get $placed mimcapcontact]] plate_x1 plate_y1 plate_x2 plate_y2
lassign [span [dict get $placed metal3]] bottom_x1 bottom_y1 bottom_x2 bottom_y2
set plate_y [expr {($plate_y1 + $plate_y2) / 2}]

# Join the top plate to the inp stub in metal 4
rect m4 [expr {$plate_x2 - [u 0.5]}] [expr {$plate_y - 40}] $inp_x [expr {$plate_y + 40}]
via3_at $inp_x $plate_y
stub inp $inp_x [expr {$plate_y + 50}]

# Tie the bottom plate down to the ring
set tab_x [expr {$bottom_x1 + [u 0.5]}]
rect m3 [expr {$tab_x - 40}] $ring_y [expr {$tab_x + 40}] $bottom_y1
drop $tab_x $ring_y

# Lead outn down from the ring
drop $outn_x $ring_y
stub outn $outn_x [expr {$ring_y + 40}]

# Place both halves and the guard ring
puts "chargeamp_fb: placing the halves"
set half_pins $pins
set pins {}
cellname create chargeamp_fb_build
load chargeamp_fb_build
box values 0 0 0 0
getcell fb_half child 0 0
box values [expr {2 * $centre}] 0 [expr {2 * $centre}] 0
getcell fb_half h child 0 0
foreach pin $half_pins {
    lassign $pin net x
    lappend pins [list $net $x]
    lappend pins [list [dict get {inp inn outn outp} $net] [expr {2 * $centre - $x}]]
}
set guard_x2 [expr {2 * $centre - $guard_x}]
tap_loop nfet $guard_x $guard_y $guard_x2 $guard_y2
tap_strip nfet $centre $guard_y $centre $guard_y2

# Shield the input stubs with vss stubs beside them
set shield_top [expr {$plate_y + 50}]
foreach x [list $shield_x $centre [expr {2 * $centre - $shield_x}]] {
    drop $x $guard_y
    stub vss $x $shield_top
}

# Run vg across the top and down both sides
# Only the left run is the pin. The right one, which stops at the guard ring, gives outp the same coupling to vg as outn.
set vg_x2 [expr {2 * $centre - $vg_x}]
rect m3 [expr {$vg_x - 40}] [expr {$guard_y2 - 40}] [expr {$vg_x2 + 40}] [expr {$guard_y2 + 40}]
rect m3 [expr {$vg_x2 - 40}] [expr {$guard_y - 40}] [expr {$vg_x2 + 40}] [expr {$guard_y2 + 40}]
stub vg $vg_x [expr {$guard_y2 + 40}]

# Drop each half's gate line onto the bus
via2_at $gate_x $guard_y2
via2_at [expr {2 * $centre - $gate_x}] $guard_y2

# Flatten into the final cell and label the pins
puts "chargeamp_fb: flattening"
flatten chargeamp_fb
load chargeamp_fb
label_pins {inp inn outp outn vg vss}

puts "chargeamp_fb: writing $env(GDS_OUT)"
gds write $env(GDS_OUT)
quit -noprompt
