# ------------------------------------------------------------------------------
# ota_follower.tcl    layout of the vdump follower OTA
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

layout::start ota_follower

# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------

# Same scheme as the pump: one row of single-finger units per ring, source
# and drain stubs down to Metal3 tracks in the channel below the row, gate
# stubs up to the channel above, and Metal4 trunks east of the rows for
# every net that leaves its row.
set pitch      0.6
set gap        {sg13_lv_nmos 0.3 sg13_lv_pmos 0.0}
set ring_space 1.0
set stub       0.2
set track      0.3

# inp and out trunks run between vss trunks
set trunk_nets {
    vdd ps1 pb ibias en enb hold ns1 tn tp d1 e1
    vss inp vss out vss
}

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

# Each entry: instance, device, w, l, drain, gate and source nets. PMOS
# units abut, since the ring's nwell covers the whole row.
proc row {x0 y0 entries} {
    global gap placed
    set x $x0
    set top $y0
    foreach entry $entries {
        lassign $entry name device w l drain gate source
        layout::place $device $name $x $y0 w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0
        lassign [layout::bounds $name] llx lly urx ury
        set x [expr {$urx + [dict get $gap $device]}]
        set top [expr {max($top, $ury)}]
        lappend placed [list $name $drain $gate $source]
    }
    return [list $x0 $y0 [expr {$x - [dict get $gap $device]}] $top]
}

# The gate via sits 0.45 um above its contact to keep it 0.21 um from the
# drain and source Metal2 of a 0.5 um device (M2.b).
proc connect {entries below above} {
    foreach entry $entries {
        lassign $entry name drain gate source
        foreach {label net} [list D $drain S $source] {
            lassign [layout::pin $name $label] x y
            drop $x $y [dict get $below $net] $net/[dict get $below $net]
        }
        lassign [layout::pin $name G] x y
        set y [expr {$y + 0.45}]
        layout::rect m1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        layout::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        layout::rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $y
        drop $x $y [dict get $above $gate] $gate/[dict get $above $gate]
    }
}

# Tracks bottom up from height y: net -> height
proc tracks {y nets} {
    global pitch
    set result [dict create]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $pitch}]
    }
    return $result
}

proc ring_tie {x y ty net} {
    layout::rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    layout::rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    drop $x $y $ty $net/$ty
}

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

# Row with its ring and both channels, lowest track at height y. Returns
# the height for the next block and the ring's east edge.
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
    dict for {key height} $below {
        if {[string match *:* $key]} {
            shield $key $height [lindex $outer 0] [lindex $outer 2]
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

# Matched pair as units in ABBA order with a dummy at each end. Each
# entry of a and b: name, drain, gate, source.
proc pair {device w l rail a b count} {
    set units [list [list [lindex $a 0]X1 $device $w $l $rail $rail $rail]]
    set index [dict create A 0 B 0]
    for {set unit 0} {$unit < 2 * $count} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "A" : "B"}]
        dict incr index $side
        set n [dict get $index $side]
        lassign [expr {$side eq "A" ? $a : $b}] name drain gate source
        lappend units [list ${name}_$n $device $w $l $drain $gate $source]
    }
    lappend units [list [lindex $a 0]X2 $device $w $l $rail $rail $rail]
    return $units
}

# Numbered units of one device
proc unit_run {prefix device w l drain gate source first last} {
    set units {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend units [list ${prefix}_$n $device $w $l $drain $gate $source]
    }
    return $units
}

set bands {}

# ------------------------------------------------------------------------------
# NMOS tail, bias mirror and switches
# ------------------------------------------------------------------------------

# MTNE as 32 units of 2u/2u in two rows, the upper one split by its diode
# MB with the hold tail and the PMOS bias leg beside it
set tail_n [concat {{MTNX1 sg13_lv_nmos 2 2 vss vss vss}} \
                   [unit_run MTNE sg13_lv_nmos 2 2 tn ibias ns1 1 16] \
                   {{MTNX2 sg13_lv_nmos 2    2    vss vss vss}} \
                   {{MSWN  sg13_lv_nmos 4    0.13 ns1 en  vss}}]
lassign [block p 0 {tn ns1 vss} {ibias vss en} vss $tail_n] y east

set tail_n [concat {{MTNX3 sg13_lv_nmos 2 2 vss vss vss}} \
                   [unit_run MTNE sg13_lv_nmos 2 2 tn ibias ns1 17 24] \
                   {{MTNH sg13_lv_nmos 0.5 2 tn    ibias ns2}
                    {MB   sg13_lv_nmos 2   2 ibias ibias vss}
                    {MPBN sg13_lv_nmos 0.5 2 pb    ibias ns3}} \
                   [unit_run MTNE sg13_lv_nmos 2 2 tn ibias ns1 25 32] \
                   {{MTNX4 sg13_lv_nmos 2    2    vss vss  vss}
                    {MSWH  sg13_lv_nmos 0.5  0.13 ns2 hold vss}
                    {MSB1  sg13_lv_nmos 0.5  0.13 ns3 en   vss}
                    {MSB2  sg13_lv_nmos 0.5  0.13 ns3 hold vss}
                    {MENn  sg13_lv_nmos 0.5  0.13 enb en   vss}}]
lassign [block p $y {tn ns1 ns2 ns3 ibias pb enb vss} {ibias vss en hold} vss $tail_n] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# NMOS input pair and PMOS-half mirror
# ------------------------------------------------------------------------------

set pair_n [pair sg13_lv_nmos 2 0.5 vss {MN1 d1 inp tn} {MN2 out out tn} 8]
lassign [block p $y {vss:shield d1 tn out vss} {inp vss out} vss $pair_n] y edge
set east [expr {max($east, $edge)}]

set mirror_n [pair sg13_lv_nmos 1.5 0.5 vss {MN3 e1 e1 vss} {MN4 out e1 vss} 8]
lassign [block p $y {e1 out vss} {e1 vss} vss $mirror_n] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# PMOS mirror and input pair
# ------------------------------------------------------------------------------

set mirror_p [pair sg13_lv_pmos 2 0.5 vdd {MP3 d1 d1 vdd} {MP4 out d1 vdd} 16]
lassign [block n $y {d1 out vdd} {d1 vdd} vdd $mirror_p] y edge
set east [expr {max($east, $edge)}]

set pair_p [pair sg13_lv_pmos 3 0.5 vdd {MP1 e1 inp tp} {MP2 out out tp} 16]
lassign [block n $y {vdd:shield e1 tp out vdd} {inp vdd out} vdd $pair_p] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# PMOS tail, bias diode and switches
# ------------------------------------------------------------------------------

# MTPE as 32 units of 4u/2u in two rows, the upper one split by the bias
# diode MPBD and the hold tail. MSWP is four 4u units.
set tail_p [concat {{MTPX1 sg13_lv_pmos 4 2 vdd vdd vdd}} \
                   [unit_run MTPE sg13_lv_pmos 4 2 tp pb ps1 1 16] \
                   {{MTPX2 sg13_lv_pmos 4 2 vdd vdd vdd}} \
                   [unit_run MSWP sg13_lv_pmos 4 0.13 ps1 enb vdd 1 4]]
lassign [block n $y {tp ps1 vdd} {pb enb vdd} vdd $tail_p] y edge
set east [expr {max($east, $edge)}]

set tail_p [concat {{MTPX3 sg13_lv_pmos 4 2 vdd vdd vdd}} \
                   [unit_run MTPE sg13_lv_pmos 4 2 tp pb ps1 17 24] \
                   {{MTPH sg13_lv_pmos 1 2 tp pb vdd}
                    {MPBD sg13_lv_pmos 1 2 pb pb vdd}} \
                   [unit_run MTPE sg13_lv_pmos 4 2 tp pb ps1 25 32] \
                   {{MTPX4  sg13_lv_pmos 4   2    vdd vdd  vdd}
                    {MPoff1 sg13_lv_pmos 0.5 0.13 pz  en   vdd}
                    {MPoff2 sg13_lv_pmos 0.5 0.13 pb  hold pz}
                    {MENp   sg13_lv_pmos 1   0.13 enb en   vdd}}]
lassign [block n $y {tp ps1 pb pz enb vdd} {pb en hold vdd} vdd $tail_p] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# Trunks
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
# Reservoir capacitor
# ------------------------------------------------------------------------------

# Top plate (out) through TopMetal1 to a TopVia1 and Via4 stack west of the
# cap, bottom plate (vss) through a Metal5 tab. Via4 stays 0.8 um clear of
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

proc bottom_plate {cap offset} {
    lassign [layout::pin $cap C1] cx cy
    lassign [layout::bounds $cap] llx lly urx ury
    set x [expr {$cx - $offset}]
    set y [expr {$cy - 5.0}]
    layout::rect m5 [expr {$x - 0.4}] [expr {$y - 1.0}] [expr {$llx + 0.1}] [expr {$y + 1.0}]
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
layout::place cap_cmim CD $x_cap 29 w 36 l 36 wmax 75 lmax 75

to_trunk [top_plate CD 20.6] [band_middle 4] out
to_trunk [bottom_plate CD 19.8] [band_middle 3] vss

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

foreach net {inp out ibias en hold vdd vss} {
    set x [lindex [dict get $trunks $net] 0]
    lassign $reach(trunk/$x) x1 x2 y1 y2
    layout::port $net m4 $x $y2
}

layout::write_gds ota_follower
quit -noprompt
