# chargeamp layout

source [file join [file dirname [info script]] draw.tcl]
source $env(PINS)

snap internal
set gap [u 1.5]
set pitch [u 1.0]

# Read the drawn cells
foreach cell {chargeamp_ota chargeamp_fb chargeamp_tune} {
    gds read [file join $env(GDS_DIR) $cell.gds]
}
cellname create chargeamp
load chargeamp

# Every net that joins cells or leaves the block gets one channel track; inp and inn run straight
set ports {vdd vss inp inn outp outn vcm ibias code[3] code[2] code[1] code[0]}
set tracks {code[3] code[2] code[1] code[0] ibias vcm pb vdd vg outn outp vss}
set straight {inp inn}

# Place the OTA, and the feedback and tune cells above a channel over its pins
set ota_top [lindex [dict get $outline chargeamp_ota] 3]
set channel_low [expr {$ota_top + $gap}]
set upper_low [expr {$channel_low + ([llength $tracks] - 1) * $pitch + $gap}]

# Line the feedback cell's inputs up with the OTA's, so they run straight up
proc pin_x {cell name} {
    foreach pin [dict get $::pins $cell] {
        lassign $pin pin_name x y
        if {$pin_name eq $name} {
            return $x
        }
    }
    error "$cell has no pin $name"
}
set fb_x [expr {[pin_x chargeamp_ota inp] - [pin_x chargeamp_fb inp]}]
if {[pin_x chargeamp_ota inn] - [pin_x chargeamp_fb inn] != $fb_x} {
    error "the OTA's and the feedback cell's input pins are spaced differently"
}
set tune_x [expr {$fb_x + [lindex [dict get $outline chargeamp_fb] 2] + [u 3.0]}]
set origin [dict create chargeamp_ota {0 0} chargeamp_fb [list $fb_x $upper_low] chargeamp_tune [list $tune_x $upper_low]]

dict for {cell point} $origin {
    lassign $point x y
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Collect the pins: the OTA's face up from below, the others face down from above
set stubs {}
dict for {cell point} $origin {
    lassign $point dx dy
    foreach pin [dict get $pins $cell] {
        lassign $pin name x y
        set side [expr {$cell eq "chargeamp_ota" ? "below" : "above"}]
        set edge [expr {$side eq "below" ? $ota_top : $upper_low}]
        lappend stubs [list $name [expr {$x + $dx}] $edge $side]
    }
}

# Refuse two nets' stubs that would overlap
foreach a $stubs {
    foreach b $stubs {
        lassign $a name_a x_a
        lassign $b name_b x_b
        if {$name_a ne $name_b && abs($x_a - $x_b) < [u 0.7]} {
            error "pins $name_a and $name_b sit [expr {abs($x_a - $x_b)}] units apart"
        }
    }
}

# Give each track its level
set level [dict create]
set index 0
foreach net $tracks {
    dict set level $net [expr {$channel_low + $index * $pitch}]
    incr index
}
set left [lindex [dict get $outline chargeamp_ota] 0]

# Draw the stubs in metal 3 down or up to their tracks; straight nets cross the channel
set spans [dict create]
foreach stub $stubs {
    lassign $stub net x edge side
    if {$net in $straight} {
        rect m3 [expr {$x - 30}] $ota_top [expr {$x + 30}] $upper_low
        continue
    }
    if {![dict exists $level $net]} {
        error "no track for net $net"
    }
    set y [dict get $level $net]
    if {$net eq "vss" && $side eq "above" && abs($x - [pin_x chargeamp_ota inp]) < [u 4.0]} {
        # The shield lines beside the inputs run the channel's whole height
        rect m3 [expr {$x - 30}] $ota_top [expr {$x + 30}] $upper_low
    } else {
        rect m3 [expr {$x - 30}] [expr {min($y, $edge)}] [expr {$x + 30}] [expr {max($y, $edge)}]
    }
    via2_at $x $y
    dict lappend spans $net $x
}

# Draw the tracks in metal 2, ports reaching the block's left edge
foreach net $tracks {
    set xs [dict get $spans $net]
    if {$net in $ports} {
        lappend xs $left
    }
    set y [dict get $level $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 30}] [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 30}]
}

# Lay a grounded metal-1 shield under the inputs in the channel, tied to the vss lines at both ends
set inp_x [pin_x chargeamp_ota inp]
set inn_x [pin_x chargeamp_ota inn]
rect m1 [expr {$inp_x - [u 1.3]}] $ota_top [expr {$inn_x + [u 1.3]}] $upper_low
foreach x [list [expr {$inp_x - [u 1.0]}] [expr {($inp_x + $inn_x) / 2}] [expr {$inn_x + [u 1.0]}]] {
    foreach y [list [expr {$ota_top + [u 0.6]}] [expr {$upper_low - [u 0.6]}]] {
        via1_at $x $y
        via2_at $x $y
    }
}

# Label the ports: tracks at the left edge, inputs on their straight runs
set index 1
foreach port $ports {
    if {$port in $straight} {
        set x [pin_x chargeamp_ota $port]
        set y [expr {($ota_top + $upper_low) / 2}]
        box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        label $port c metal3
    } else {
        set y [dict get $level $port]
        box values [expr {$left}] [expr {$y - 20}] [expr {$left + 40}] [expr {$y + 20}]
        label $port c metal2
    }
    port make $index
    incr index
}

# Name the tune output, which the benches read
set y [dict get $level vg]
set x [tcl::mathfunc::min {*}[dict get $spans vg]]
box values $x [expr {$y - 20}] [expr {$x + 40}] [expr {$y + 20}]
label vg c metal2

puts "chargeamp: writing $env(GDS_OUT)"
gds write $env(GDS_OUT)
quit -noprompt
