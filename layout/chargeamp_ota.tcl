# chargeamp_ota layout

source [file join [file dirname [info script]] ota_draw.tcl]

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
