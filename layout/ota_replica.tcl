# ------------------------------------------------------------------------------
# ota_replica.tcl    replica OTA, matched rows and channel wiring
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

layout::start ota_replica

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set gap          0.6
set pitch        0.6
set group_gap    0.3
set track_margin 0.5
set ring_margin  0.9
set spine_pitch  0.6

# On 0.13 um gates the generator's poly contact sits too close to the
# source and drain pads (Metal1, Via1 and Metal2 spacing), so it is moved out.
set short_gate_contact 0.35

# Each row gives its ring (p, n or none), then the matched group centred on
# the cell axis, then the devices to its right, each as {name kind w l drain
# gate source}. The a and b halves are placed ABBA so that each pair shares
# its centroid, and the group ends carry dummies tied to the rail. MB is
# split into two 1 um halves, the unit of the tails it mirrors into.
#
# MN1 and MN2 stay single 0.3 um fingers next to each other. Halves of
# 0.15 um would sit at the generator's minimum width with dogbone contacts,
# and two such fingers carry 1.9 times the current of one 0.3 um finger at
# the pair's bias in the kit model, so the split would not be the
# schematic's device. Their own dummies and the axis of the cell hold the
# pair symmetric instead.
set rows {
    {p
     {{DN1 n 1 2 vss vss vss} {MBa n 1 2 ibias ibias vss} {MTN n 1 2 tn ibias vss}
      {MPBN n 1 2 pb ibias vss} {MBb n 1 2 ibias ibias vss} {DN2 n 1 2 vss vss vss}}
     {}}
    {none
     {{DN3 n 0.5 1 vss vss vss} {MN3a n 0.5 1 e1 e1 vss} {MN4a n 0.5 1 out e1 vss}
      {MN4b n 0.5 1 out e1 vss} {MN3b n 0.5 1 e1 e1 vss} {DN4 n 0.5 1 vss vss vss}}
     {{MBoff n 0.5 0.13 ibias enb vss} {MENn n 0.5 0.13 enb en vss}
      {MOff n 0.5 0.13 out enb vss}}}
    {none
     {{DN5 n 0.3 0.13 vss vss vss} {MN1 n 0.3 0.13 d1 inp tn} {MN2 n 0.3 0.13 out inm tn}
      {DN6 n 0.3 0.13 vss vss vss}}
     {}}
    {none
     {{DP1 p 2 0.5 vdd vdd vdd} {MP1a p 2 0.5 e1 inp tp} {MP2a p 2 0.5 out inm tp}
      {MP2b p 2 0.5 out inm tp} {MP1b p 2 0.5 e1 inp tp} {DP2 p 2 0.5 vdd vdd vdd}}
     {}}
    {none
     {{DP3 p 1 1 vdd vdd vdd} {MP3a p 1 1 d1 d1 vdd} {MP4a p 1 1 out d1 vdd}
      {MP4b p 1 1 out d1 vdd} {MP3b p 1 1 d1 d1 vdd} {DP4 p 1 1 vdd vdd vdd}}
     {}}
    {n
     {{DP5 p 2 1 vdd vdd vdd} {MPBDa p 2 1 pb pb vdd} {MTPa p 2 1 tp pb vdd}
      {MTPb p 2 1 tp pb vdd} {MPBDb p 2 1 pb pb vdd} {DP6 p 2 1 vdd vdd vdd}}
     {{MENp p 1 0.13 enb en vdd} {MPBoff p 0.5 0.13 pb en vdd}}}
}

# Metal3 tracks of each channel, bottom to top: the gates of the row below,
# then the sources and drains of the row above. A ring's tie runs on the
# last track under its row.
set channels {
    {{} {pb tn ibias vss}}
    {{vss ibias} {enb ibias out e1 vss}}
    {{vss e1 enb en} {out tn d1 vss}}
    {{vss inp inm} {out tp e1 vdd}}
    {{vdd inp inm} {out d1 vdd}}
    {{vdd d1} {enb tp pb vdd}}
    {{vdd pb en} {}}
}

set ports {inp inm out ibias en vdd vss}

# ------------------------------------------------------------------------------
# Local drawing procs
# ------------------------------------------------------------------------------

# Via2 on a 0.2 um Metal2 stub, with the Metal2 end cap along the stub
proc drop {x y} {
    layout::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    layout::rect m2   [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# The Metal1 pad of a 0.3 um wide source or drain is below the minimum area
# (M1.d), so it is lengthened downwards.
proc widen_pad {point} {
    lassign $point x y
    layout::rect m1 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

# Diffusion length of a one-finger device, and the PMOS generator's own
# nwell around it
proc device_width {kind l} {
    return [expr {$l + 0.68 + ($kind eq "p" ? 0.62 : 0.0)}]
}

proc group_width {devices} {
    global gap
    set total 0.0
    foreach device $devices {
        set total [expr {$total + [device_width [lindex $device 1] [lindex $device 3]] + $gap}]
    }
    return [expr {$total - $gap}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set widest 0.0
foreach row $rows {
    set widest [expr {max($widest, [group_width [lindex $row 1]])}]
}
set axis [expr {$ring_margin + 1.0 + $widest / 2.0}]

# Terminal points by channel, track kind and net
array set terminals {}
set y 0.0
set track_y {}
set ring_boxes {}
set well_left  1e9
set well_right 0.0

for {set index 0} {$index < [llength $rows]} {incr index} {
    lassign [lindex $channels $index] below above
    set tracks {}
    set y [expr {$y + $track_margin}]
    foreach net $below {
        lappend tracks [list $net $y gate]
        set y [expr {$y + $pitch}]
    }
    if {[llength $below] && [llength $above]} {
        set y [expr {$y + $group_gap}]
    }
    if {[lindex $rows $index 1 0 1] eq "p" && ![info exists well_bottom]} {
        set well_bottom [expr {$y - ($pitch + $group_gap) / 2.0}]
    }
    foreach net $above {
        lappend tracks [list $net $y source]
        set y [expr {$y + $pitch}]
    }
    lappend track_y $tracks
    set last [expr {$y - $pitch}]

    lassign [lindex $rows $index] ring group extra
    set bottom [expr {$ring eq "none" ? $y - $pitch + $track_margin : $last + $ring_margin}]
    set x [expr {$axis - [group_width $group] / 2.0}]
    set left $x
    set top $bottom
    foreach device [concat $group {{}} $extra] {
        if {$device eq ""} {
            set right [expr {$x - $gap}]
            set x [expr {$x + $ring_margin * 2.0}]
            continue
        }
        lassign $device name kind w l drain gate source
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set options {}
        if {$l < 0.3} {
            lappend options gate_to_polycont $short_gate_contact
        }
        layout::place $generator $name $x $bottom w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 {*}$options
        set box [layout::bounds $name]
        set top [expr {max($top, [lindex $box 3])}]
        if {$kind eq "p"} {
            set well_left  [expr {min($well_left, [lindex $box 0] - 1.5)}]
            set well_right [expr {max($well_right, [lindex $box 2] + 1.5)}]
        }
        set drain_pin  [layout::pin $name D]
        set source_pin [layout::pin $name S]
        lappend terminals($index,source,$drain)  $drain_pin
        lappend terminals($index,source,$source) $source_pin
        if {$w < 0.5} {
            widen_pad $drain_pin
            widen_pad $source_pin
        }
        lappend terminals([expr {$index + 1}],gate,$gate) [layout::pin $name G]
        set x [expr {[lindex $box 2] + $gap}]
    }
    if {$ring ne "none"} {
        lappend ring_boxes [list $ring [expr {$left - $ring_margin}] $last \
                                [expr {$right + $ring_margin}] [expr {$top + $ring_margin}] $index]
        set y [expr {$top + $ring_margin}]
    } else {
        set y $top
    }
}

# Gate tracks above the last row
set well_top [expr {$y + 0.6}]
set tracks {}
set y [expr {$y + $track_margin}]
foreach net [lindex $channels end 0] {
    lappend tracks [list $net $y gate]
    set y [expr {$y + $pitch}]
}
lappend track_y $tracks

# ------------------------------------------------------------------------------
# Guard rings and nwell
# ------------------------------------------------------------------------------

foreach entry $ring_boxes {
    lassign $entry kind x1 y1 x2 y2 index
    layout::guard_ring $kind $x1 $y1 $x2 $y2
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    set corner [expr {$kind eq "p" ? $x1 : $x2}]
    layout::via $corner $y1 1 3
    lappend terminals($index,tie,$net) [list $corner $y1]
}

layout::rect nwell $well_left $well_bottom $well_right $well_top

# ------------------------------------------------------------------------------
# Stubs, tracks and spines
# ------------------------------------------------------------------------------

# Metal4 spine of each net as near the middle of its terminals as the
# spines already placed allow
set wanted [dict create]
set span [dict create]
for {set index 0} {$index < [llength $track_y]} {incr index} {
    foreach track [lindex $track_y $index] {
        lassign $track net ty kind
        foreach key [list $index,$kind,$net $index,tie,$net] {
            if {[info exists terminals($key)]} {
                foreach point $terminals($key) {
                    dict lappend wanted $net [lindex $point 0]
                }
            }
        }
        dict lappend span $net $ty
    }
}

set order [lsort -real -index 1 [lmap net [dict keys $wanted] {
    set xs [dict get $wanted $net]
    list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}]]
set spine_x [dict create]
foreach entry $order {
    lassign $entry net centre
    set low  [tcl::mathfunc::min {*}[dict get $span $net]]
    set high [tcl::mathfunc::max {*}[dict get $span $net]]
    for {set step 0} {1} {incr step} {
        set x [layout::grid [expr {$centre + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]]
        set free 1
        dict for {other placed} $spine_x {
            lassign $placed ox olow ohigh
            if {abs($ox - $x) < $spine_pitch && $olow <= $high + 1.0 && $low <= $ohigh + 1.0} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    dict set spine_x $net [list $x $low $high]
}

for {set index 0} {$index < [llength $track_y]} {incr index} {
    foreach track [lindex $track_y $index] {
        lassign $track net ty kind
        set points {}
        if {[info exists terminals($index,$kind,$net)]} {
            set points $terminals($index,$kind,$net)
        }
        foreach point $points {
            lassign $point px py
            layout::wire m2 $px $py $px $ty 0.2
            drop $px $ty
        }
        if {$kind eq "source" && [info exists terminals($index,tie,$net)]} {
            lappend points {*}$terminals($index,tie,$net)
        }
        set sx [lindex [dict get $spine_x $net] 0]
        set xs [concat $sx [lmap point $points {lindex $point 0}]]
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$high - $low < 0.2} {
            # Metal3 minimum area (M3.d)
            set low  [expr {($low + $high) / 2.0 - 0.1}]
            set high [expr {$low + 0.2}]
        }
        layout::wire m3 $low $ty $high $ty 0.3
        layout::rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
    }
}

dict for {net placed} $spine_x {
    lassign $placed sx low high
    layout::wire m4 $sx $low $sx $high 0.3
    if {$net in $ports} {
        layout::port $net m4 $sx [expr {($low + $high) / 2.0}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

layout::write_gds ota_replica
quit -noprompt
