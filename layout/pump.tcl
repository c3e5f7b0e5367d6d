# ------------------------------------------------------------------------------
# pump.tcl    layout of the current-steering charge pump
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

layout::start pump

# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------

# Devices sit in rows. Source and drain stubs drop on Metal2 to Metal3
# tracks in a channel under their row, gate stubs rise to a channel above
# it, and nets shared between rows meet Metal4 trunks east of the rows.
set pitch      0.6
set gap        0.6
set ring_space 1.0
set stub       0.2
set track      0.3

# Trunk order: vctrl and vdump run between two vss trunks, and a third vss
# trunk parts the enable lines from the band lines. The switch gate lines
# the pulse inputs and xsrc have no trunk. They are joined by short Metal4
# jumpers beside or just west of their drivers.
set trunk_nets {
    vdd vbp xrs vrep ibias vbn
    vss vctrl vdump vss
    en enb vss band0 band1 band2
}

# Extent of every track and trunk, keyed net/height and trunk/x
array set reach {}

proc note_reach {key x y} {
    global reach
    if {![info exists reach($key)]} {
        set reach($key) [list $x $x $y $y]
    } else {
        lassign $reach($key) x1 x2 y1 y2
        set reach($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}] \
                              [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    }
}

# Metal2 stub from (x, y) to a track at height ty, with a via to Metal3
proc drop {x y ty key} {
    global stub
    set half [expr {$stub / 2.0}]
    if {$ty < $y} {
        layout::rect m2 [expr {$x - $half}] [expr {$ty - 0.2}] [expr {$x + $half}] $y
    } else {
        layout::rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + 0.2}]
    }
    layout::rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    note_reach $key $x $ty
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Each entry: instance, device, w, l, drain, gate and source nets. Returns
# the row's bounding box.
proc row {x0 y0 entries} {
    global gap placed
    set x $x0
    set top $y0
    foreach entry $entries {
        lassign $entry name device w l drain gate source
        layout::place $device $name $x $y0 w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0
        lassign [layout::bounds $name] llx lly urx ury
        set x [expr {$urx + $gap}]
        set top [expr {max($top, $ury)}]
        lappend placed [list $name $drain $gate $source]
    }
    return [list $x0 $y0 [expr {$x - $gap}] $top]
}

# Stubs of every placed device to its row's tracks. The gate via sits
# 0.45 um above the gate contact, because the generator's own gate via on
# a 0.5 um wide device comes within 0.21 um of its drain and source Metal2
# (M2.b). A second track of a net takes a suffix (vss:shield).
proc connect {entries below above} {
    foreach entry $entries {
        lassign $entry name drain gate source
        foreach {label net} [list D $drain S $source] {
            lassign [layout::pin $name $label] x y
            set ty [track_of $below $net]
            drop $x $y $ty $net/$ty
        }
        lassign [layout::pin $name G] x y
        set y [expr {$y + 0.45}]
        layout::rect m1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        layout::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        layout::rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $y
        set ty [track_of $above $gate]
        drop $x $y $ty $gate/$ty
    }
}

# Height of a net's track in a channel, its shield track if it has no other
proc track_of {channel net} {
    if {[dict exists $channel $net]} {
        return [dict get $channel $net]
    }
    return [dict get $channel $net:shield]
}

# Tracks bottom up from height y: returns dict net -> y
proc tracks {y nets} {
    global pitch
    set result [dict create]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $pitch}]
    }
    return $result
}

# Tap ring tie: Metal1 pad on the ring, via up to Metal2 and a stub down to
# the given track
proc ring_tie {x y ty net} {
    layout::rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    layout::rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    drop $x $y $ty $net/$ty
}

# Ring round a row with its tie to a track in the channel below
proc ring {kind box ty net} {
    global ring_space
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $ring_space}]
    set y1 [expr {$y1 - $ring_space}]
    set x2 [expr {$x2 + $ring_space}]
    set y2 [expr {$y2 + $ring_space}]
    layout::guard_ring $kind $x1 $y1 $x2 $y2
    ring_tie [expr {$x1 + 0.6}] $y1 $ty $net
    return [list $x1 $y1 $x2 $y2]
}

# Row of devices with its ring and both channels, its lowest track at
# height y. Returns the height for the next block and the ring's east edge.
proc block {kind y below above tie entries} {
    global placed ring_space pitch bands
    set below [tracks $y $below]
    set y0 [expr {$y + ([dict size $below] - 1) * $pitch + $ring_space + 0.9}]
    set placed {}
    set box [row 0 $y0 $entries]
    set above [tracks [expr {[lindex $box 3] + $ring_space + 0.9}] $above]
    connect $placed $below $above
    set outer [ring $kind $box [dict get $below $tie] $tie]
    lappend bands [list [lindex $outer 1] [lindex $outer 3]]
    foreach channel [list $below $above] {
        dict for {key height} $channel {
            if {[string match *:* $key]} {
                shield $key $height [lindex $outer 0] [lindex $outer 2]
            }
        }
    }
    set next [expr {[lindex [dict values $above] end] + 2 * $pitch}]
    return [list $next [lindex $outer 2]]
}

# Shield track along a whole row
proc shield {key y x1 x2} {
    set net [lindex [split $key :] 0]
    note_reach $net/$y $x1 $y
    note_reach $net/$y $x2 $y
}

# ------------------------------------------------------------------------------
# Band legs and Iu diode
# ------------------------------------------------------------------------------

# Thirteen 2u/2u units: ML5 (5), ML4 (4), ML2 (2), ML1 and the diode MB0
# spread so that every leg's centroid lies near the array's centre, with a
# dummy at each end
set legs {}
set count [dict create]
foreach unit {X L5 L4 L2 L5 L4 L1 B L5 L4 L5 L2 L4 L5 X} {
    dict incr count $unit
    set index [dict get $count $unit]
    switch $unit {
        X  { lappend legs [list MLX$index sg13_lv_nmos 2 2 vss vss vss] }
        B  { lappend legs [list MB0 sg13_lv_nmos 2 2 ibias ibias vss] }
        default {
            set leg [string index $unit 1]
            lappend legs [list ML${leg}_$index sg13_lv_nmos 2 2 vbp ibias leg$leg]
        }
    }
}
lappend legs {MS5    sg13_lv_nmos 2   0.13 leg5  en    vss} \
             {MS1    sg13_lv_nmos 2   0.13 leg1  band0 vss} \
             {MS2    sg13_lv_nmos 2   0.13 leg2  band1 vss} \
             {MS4    sg13_lv_nmos 2   0.13 leg4  band2 vss} \
             {MB0off sg13_lv_nmos 0.5 0.13 ibias enb   vss}

set bands {}
lassign [block p 0 {leg1 leg2 leg4 leg5 vbp ibias vss} \
                   {ibias vss en band0 band1 band2 enb} vss $legs] y east

# ------------------------------------------------------------------------------
# Sink and replica sink
# ------------------------------------------------------------------------------

# MNK as two 3u/3u units either side of the replica unit MRNK
set sinks {
    {MNKX1  sg13_lv_nmos 3   3    vss   vss     vss}
    {MNK_1  sg13_lv_nmos 3   3    xsnk  vbn     vss}
    {MRNK   sg13_lv_nmos 3   3    xrk   vbn     vss}
    {MNK_2  sg13_lv_nmos 3   3    xsnk  vbn     vss}
    {MNKX2  sg13_lv_nmos 3   3    vss   vss     vss}
    {MRSN   sg13_lv_nmos 2   0.13 vrep  vdd     xrk}
    {MNoff  sg13_lv_nmos 0.5 0.13 vbn   enb     vss}
}
lassign [block p $y {vbn xsnk xrk vrep vss} {vbn vss vdd enb} vss $sinks] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# NMOS switches and NMOS driver halves
# ------------------------------------------------------------------------------

# Each switch sits beside the halves of its own drivers, and the PMOS row
# above keeps the same order, so that every gate line stays within a few
# um. The switches drive vctrl and vdump from their east terminals, so the
# two tracks leave eastward from the last switch and no gate jumper crosses
# them. vss tracks part the gate lines from vctrl and vdump, the pulse
# inputs from the gate lines, and the enable lines from the pulse inputs.
set switches_n {
    {Mgctrl_n_nb sg13_lv_nmos 0.5 0.13 gctrl_n   enb     vss}
    {Mgctrl_n_na sg13_lv_nmos 0.5 0.13 gctrl_n   upb     vss}
    {MSNC        sg13_lv_nmos 4   0.13 xsnk      gctrl_n vctrl}
    {MSND        sg13_lv_nmos 4   0.13 xsnk      gdump_n vdump}
    {Mgdump_n_na sg13_lv_nmos 1   0.13 gdump_n   up      gdump_n_m}
    {Mgdump_n_nb sg13_lv_nmos 1   0.13 gdump_n_m en      vss}
    {Mgctrl_p_na sg13_lv_nmos 2   0.13 gctrl_p   dn      gctrl_p_m}
    {Mgctrl_p_nb sg13_lv_nmos 2   0.13 gctrl_p_m en      vss}
    {Mgdump_p_na sg13_lv_nmos 1   0.13 gdump_p   dnb     vss}
    {Mgdump_p_nb sg13_lv_nmos 1   0.13 gdump_p   enb     vss}
    {MENn        sg13_lv_nmos 0.5 0.13 enb       en      vss}
}
lassign [block p $y {vss:low vctrl vdump vss:shield xsnk gctrl_n gdump_n gdump_n_m \
                     gctrl_p gctrl_p_m gdump_p gap_gate vss enb} \
                    {gctrl_n gdump_n gap_gate vss:low up dn vss:inputs upb dnb vss:shield en enb} vss $switches_n] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# PMOS switches, replica switch and PMOS driver halves
# ------------------------------------------------------------------------------

set switches_p {
    {Mgctrl_n_pb sg13_lv_pmos 2 0.13 gctrl_n_m enb     vdd}
    {Mgctrl_n_pa sg13_lv_pmos 2 0.13 gctrl_n   upb     gctrl_n_m}
    {Mgdump_n_pa sg13_lv_pmos 1 0.13 gdump_n   up      vdd}
    {Mgdump_n_pb sg13_lv_pmos 1 0.13 gdump_n   en      vdd}
    {Mgctrl_p_pb sg13_lv_pmos 2 0.13 gctrl_p   en      vdd}
    {Mgctrl_p_pa sg13_lv_pmos 2 0.13 gctrl_p   dn      vdd}
    {Mgdump_p_pa sg13_lv_pmos 4 0.13 gdump_p   dnb     gdump_p_m}
    {Mgdump_p_pb sg13_lv_pmos 4 0.13 gdump_p_m enb     vdd}
    {MSPC        sg13_lv_pmos 4 0.13 xsrc      gctrl_p vctrl}
    {MSPD        sg13_lv_pmos 4 0.13 xsrc      gdump_p vdump}
    {MRSP        sg13_lv_pmos 2 0.13 vrep      vss     xrs}
    {MPoff       sg13_lv_pmos 1 0.13 vbp       en      vdd}
    {MENp        sg13_lv_pmos 1 0.13 enb       en      vdd}
}
lassign [block n $y {vss:low vctrl vdump vss:shield gctrl_n gctrl_n_m gdump_n gctrl_p gdump_p \
                     gdump_p_m vdd xsrc xrs vrep vbp enb} \
                    {gctrl_p gdump_p gap_gate vss:low up dn vss:inputs upb dnb vss:shield en enb} vdd $switches_p] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# Gate and sink jumpers
# ------------------------------------------------------------------------------

# Metal4 from a net's lowest track to its highest at x, with a via on each.
# Every jumper lies west of the switch terminal that starts vctrl or vdump
# in its rows, so none crosses them.
proc jumper {net x} {
    global reach track
    set heights {}
    foreach key [array names reach $net/*] {
        set y [lindex [split $key /] 1]
        lappend heights $y
        note_reach $key $x $y
        layout::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set heights [lsort -real $heights]
    layout::wire m4 $x [lindex $heights 0] $x [lindex $heights end] $track
}

jumper gctrl_n 2.0
jumper xsnk    2.97
jumper gdump_n 5.2
jumper gctrl_p 9.6
jumper gdump_p 12.2

# Pulse inputs west of the rows, rising pair and falling pair apart, so
# that no input sees a neighbour switch the other way
set inputs {up -2.0 dn -2.6 upb -3.8 dnb -4.4}
dict for {net x} $inputs {
    jumper $net $x
}

# ------------------------------------------------------------------------------
# Source, diode and replica source
# ------------------------------------------------------------------------------

# 2u/0.5u units: MPS (A, 12), MPD (B, 12) and MRPS (C, 6) in two rows, the
# upper row the mirror of the lower, so all three share one centroid
set order {A B C A B A B C B A B A C B A}
foreach half {1 2} {
    set sources [list [list MPX${half}a sg13_lv_pmos 2 0.5 vdd vdd vdd]]
    set index 0
    foreach unit $order {
        incr index
        set name ${half}_$index
        switch $unit {
            A { lappend sources [list MPS_$name  sg13_lv_pmos 2 0.5 xsrc vbp vdd] }
            B { lappend sources [list MPD_$name  sg13_lv_pmos 2 0.5 vbp  vbp vdd] }
            C { lappend sources [list MRPS_$name sg13_lv_pmos 2 0.5 xrs  vbp vdd] }
        }
    }
    lappend sources [list MPX${half}b sg13_lv_pmos 2 0.5 vdd vdd vdd]
    lassign [block n $y {vdd gap_low xsrc gap_high vbp xrs} {vbp vdd} vdd $sources] y edge
    set east [expr {max($east, $edge)}]
    set order [lreverse $order]
}

# xsrc rises from the PMOS switches east of MSPD. Its tracks in the source
# rows keep an empty slot either side, against vdd and vbp.
jumper xsrc 19.6

# ------------------------------------------------------------------------------
# Trunks and tracks
# ------------------------------------------------------------------------------

set bus [expr {$east + 1.5}]
set trunks [dict create]
set index 0
foreach net $trunk_nets {
    dict lappend trunks $net [expr {$bus + $index * $pitch}]
    incr index
}
set bus_end [expr {$bus + ($index - 1) * $pitch}]

proc via3 {x y} {
    layout::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    note_reach trunk/$x $x $y
}

foreach key [array names reach] {
    lassign [split $key /] net y
    lassign $reach($key) x1 x2
    if {[dict exists $trunks $net]} {
        foreach x [dict get $trunks $net] {
            set x2 [expr {max($x2, $x)}]
            via3 $x $y
        }
    }
    layout::wire m3 $x1 $y $x2 $y $track
}

# ------------------------------------------------------------------------------
# Capacitors and zero-nulling resistor
# ------------------------------------------------------------------------------

# Top plate out through TopMetal1 to a TopVia1 and Via4 stack west of the
# cap, bottom plate out through a Metal5 tab. Via4 is kept 0.8 um clear of
# the MIM (MIM.i).
proc top_plate {cap offset} {
    lassign [layout::pin $cap C1] cx cy
    set x [expr {$cx - $offset}]
    set y [expr {$cy + 3.0}]
    layout::rect m6 [expr {$x - 0.8}] [expr {$y - 1.0}] $cx [expr {$y + 1.0}]
    layout::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    layout::via $x $y 4 5
    return [list $x $y]
}

proc bottom_plate {cap side offset} {
    lassign [layout::pin $cap C1] cx cy
    lassign [layout::bounds $cap] llx lly urx ury
    set y [expr {$cy - 5.0}]
    if {$side eq "west"} {
        set x [expr {$cx - $offset}]
        layout::rect m5 [expr {$x - 0.4}] [expr {$y - 1.0}] [expr {$llx + 0.1}] [expr {$y + 1.0}]
    } else {
        set x [expr {$cx + $offset}]
        layout::rect m5 [expr {$urx - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {$y + 1.0}]
    }
    layout::via $x $y 4 5
    return [list $x $y]
}

# Metal4 from a stack to height y, then Metal3 west to the net's trunk
proc to_trunk {point y net} {
    global trunks track
    lassign $point x y0
    layout::wire m4 $x $y0 $x $y $track
    layout::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set tx [lindex [dict get $trunks $net] 0]
    layout::wire m3 $tx $y $x $y $track
    via3 $tx $y
}

# Band interiors carry no Metal3, so the cap wires cross the bus there
proc band_middle {index} {
    global bands
    lassign [lindex $bands $index] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

set x_cap [expr {$bus_end + 14.0}]
layout::place cap_cmim CBP $x_cap 8 w 16 l 16
layout::place cap_cmim CC $x_cap 28 w 18 l 18
lassign [layout::bounds CC] llx lly urx ury
layout::place rppd RZ [expr {$urx + 4.0}] 8 w 1 l 38 bar 0 guard 0

to_trunk [top_plate CBP 10.6] [band_middle 0] vdd
to_trunk [bottom_plate CBP west 9.8] [band_middle 1] vbp
to_trunk [top_plate CC 11.4] [band_middle 2] vbn

# ncz: CC bottom plate east to the resistor's top end
set tab [bottom_plate CC east 10.6]
lassign [layout::pin RZ R1] rx ry
layout::wire m4 [lindex $tab 0] [lindex $tab 1] [lindex $tab 0] $ry $track
layout::via [lindex $tab 0] $ry 3 4
layout::wire m3 [lindex $tab 0] $ry $rx $ry $track
layout::via $rx $ry 2 3

lassign [layout::pin RZ R2] rx ry
layout::via $rx $ry 2 4
to_trunk [list $rx $ry] [band_middle 3] vrep

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

foreach key [array names reach trunk/*] {
    set x [lindex [split $key /] 1]
    lassign $reach($key) x1 x2 y1 y2
    set y2 [expr {max($y2, $y1 + 1.0)}]
    set reach($key) [list $x1 $x2 $y1 $y2]
    layout::wire m4 $x $y1 $x $y2 $track
}

foreach net {vctrl vdump vrep vbn ibias band0 band1 band2 en vdd vss} {
    set x [lindex [dict get $trunks $net] 0]
    lassign $reach(trunk/$x) x1 x2 y1 y2
    layout::port $net m4 $x $y2
}

dict for {net x} $inputs {
    set heights [lmap key [array names reach $net/*] {lindex [split $key /] 1}]
    layout::port $net m4 $x [tcl::mathfunc::max {*}$heights]
}

layout::write_gds pump
quit -noprompt
