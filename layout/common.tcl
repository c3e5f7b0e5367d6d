# ------------------------------------------------------------------------------
# common.tcl    placement and wiring procs for the drawn cells
# ------------------------------------------------------------------------------

namespace eval layout {
    variable labels
    variable top ""
    array set labels {}
}

# ------------------------------------------------------------------------------
# Grid and cell
# ------------------------------------------------------------------------------

# Every coordinate is in um and snapped to the 5 nm manufacturing grid
proc layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc layout::begin {cell} {
    variable top $cell
    drc off
    load $cell
    units microns
    snap internal
    box values 0 0 0 0
}

# Starts from an empty cell. A .mag left by an earlier run would be loaded
# by layout::begin with its generated subcells missing, and the labels of
# those empty placeholders then fail to resolve.
proc layout::start {cell} {
    file delete -force $cell.mag
    begin $cell
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Places a kit device from its generator with the lower-left corner of its
# bounding box at (x, y), unrotated, and returns the instance name.
proc layout::place {device name x y args} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    return $name
}

# Bounding box of an instance in the top cell
proc layout::bounds {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

# Terminal labels of a generated cell, read once from its definition
proc layout::definition_labels {definition} {
    variable labels
    variable top
    if {[info exists labels($definition)]} {
        return $labels($definition)
    }
    load $definition
    select top cell
    set origin [box values]
    set result [dict create]
    select area
    foreach entry [lindex [what -list] 1] {
        set name [lindex $entry 0]
        if {[dict exists $result $name]} continue
        findlabel $name
        set found [box values]
        dict set result $name [list \
            [expr {([lindex $found 0] + [lindex $found 2]) / 2.0 - [lindex $origin 0]}] \
            [expr {([lindex $found 1] + [lindex $found 3]) / 2.0 - [lindex $origin 1]}]]
    }
    select clear
    load $top
    set labels($definition) $result
    return $result
}

# Position {x y} of a device terminal label (D, S, G, B, C1, C2, R1, ...)
# in the top cell
proc layout::pin {inst label} {
    set definition [instance list celldef $inst]
    set local [dict get [definition_labels $definition] $label]
    set corner [bounds $inst]
    return [list [grid [expr {[lindex $corner 0] + [lindex $local 0]}]] \
                 [grid [expr {[lindex $corner 1] + [lindex $local 1]}]]]
}

# ------------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------------

proc layout::rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Straight wire along its centre line, extended by half its width at both
# ends so that a via pad at either end is covered
proc layout::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        error "layout::wire $layer: ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# Via stack centred on (x, y) from metal `low` up to metal `high` (1 to 5).
# Each level gets a 0.4 um pad, which meets the 0.144 um2 minimum area of
# Metal2 to Metal5 on its own.
proc layout::via {x y low high {size 0.26} {pad 0.4}} {
    set half [expr {$size / 2.0}]
    set halfpad [expr {$pad / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - $halfpad}] [expr {$y - $halfpad}] \
                     [expr {$x + $halfpad}] [expr {$y + $halfpad}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] \
                       [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Tap ring whose contact centre lines run along the given rectangle: kind p
# is a substrate ring (psd), kind n an nwell ring (nsd) that also paints
# the nwell over the ring and everything inside it.
proc layout::guard_ring {kind x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$kind eq "n"} {
        pushbox
        box grow c 0.6um
        paint nwell
        popbox
        sg13g2::guard_ring_draw nsc nsd
    } else {
        sg13g2::guard_ring_draw psc psd
    }
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

# Devices sit in rows of single-finger units, each row in its own tap ring.
# Source and drain stubs drop on Metal2 to Metal3 tracks in a channel under
# the row, gate stubs rise to a channel above it, and nets that leave a row
# meet Metal4 trunks east of the rows.
#
# These procs share their settings and state with the calling script as
# globals:
#   pitch       track pitch
#   gap         space after a device, by device name
#   ring_space  ring centre line to row
#   stub        Metal2 stub width
#   track       Metal3 and Metal4 wire width
#   reach       extent of every track and trunk, keyed net/height and trunk/x
#   placed      terminal nets of the row being connected
#   bands       bottom and top of every ring, in block order
#   trunks      trunk x of every net, set by layout::trunk_bus

proc layout::note_reach {key x y} {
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
proc layout::drop {x y ty key} {
    global stub
    set half [expr {$stub / 2.0}]
    if {$ty < $y} {
        rect m2 [expr {$x - $half}] [expr {$ty - 0.2}] [expr {$x + $half}] $y
    } else {
        rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ty + 0.2}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    note_reach $key $x $ty
}

# Each entry: instance, device, w, l, drain, gate and source nets. Returns
# the row's bounding box.
proc layout::row {x0 y0 entries} {
    global gap placed
    set x $x0
    set top $y0
    foreach entry $entries {
        lassign $entry name device w l drain gate source
        place $device $name $x $y0 w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0
        lassign [bounds $name] llx lly urx ury
        set x [expr {$urx + [dict get $gap $device]}]
        set top [expr {max($top, $ury)}]
        lappend placed [list $name $drain $gate $source]
    }
    return [list $x0 $y0 [expr {$x - [dict get $gap $device]}] $top]
}

# Stubs of every placed device to its row's tracks. The gate via sits
# 0.45 um above the gate contact, because the generator's own gate via on
# a 0.5 um wide device comes within 0.21 um of its drain and source Metal2
# (M2.b). A second track of a net takes a suffix (vss:shield).
proc layout::connect {entries below above} {
    foreach entry $entries {
        lassign $entry name drain gate source
        foreach {label net} [list D $drain S $source] {
            lassign [pin $name $label] x y
            set ty [track_of $below $net]
            drop $x $y $ty $net/$ty
        }
        lassign [pin $name G] x y
        set y [expr {$y + 0.45}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $y
        set ty [track_of $above $gate]
        drop $x $y $ty $gate/$ty
    }
}

# Height of a net's track in a channel, its shield track if it has no other
proc layout::track_of {channel net} {
    if {[dict exists $channel $net]} {
        return [dict get $channel $net]
    }
    return [dict get $channel $net:shield]
}

# Tracks bottom up from height y: returns dict net -> y
proc layout::tracks {y nets} {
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
proc layout::ring_tie {x y ty net} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    drop $x $y $ty $net/$ty
}

# Ring round a row with its tie to a track in the channel below
proc layout::ring {kind box ty net} {
    global ring_space
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $ring_space}]
    set y1 [expr {$y1 - $ring_space}]
    set x2 [expr {$x2 + $ring_space}]
    set y2 [expr {$y2 + $ring_space}]
    guard_ring $kind $x1 $y1 $x2 $y2
    ring_tie [expr {$x1 + 0.6}] $y1 $ty $net
    return [list $x1 $y1 $x2 $y2]
}

# Row of devices with its ring and both channels, its lowest track at
# height y. Returns the height for the next block and the ring's east edge.
proc layout::block {kind y below above tie entries} {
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
proc layout::shield {key y x1 x2} {
    set net [lindex [split $key :] 0]
    note_reach $net/$y $x1 $y
    note_reach $net/$y $x2 $y
}

# ------------------------------------------------------------------------------
# Multi-finger rows
# ------------------------------------------------------------------------------

# Rows of the kit's multi-finger devices, in the same channels and rings as
# the rows above. Magic extracts one transistor a finger, so a device drawn
# with few wide fingers costs few transistors in every simulation of the
# extracted cell. Each entry: instance, device, finger width, l, fingers,
# drain, gate and source nets.
proc layout::finger_row {x0 y0 entries} {
    global gap placed
    set x $x0
    set top $y0
    foreach entry $entries {
        lassign $entry name device w l fingers drain gate source
        place $device $name $x $y0 w $w l $l nf $fingers guard 0 topc 1 botc 0 viagate 0 conn_gates 1
        lassign [bounds $name] llx lly urx ury
        set x [expr {$urx + [dict get $gap $device]}]
        set top [expr {max($top, $ury)}]
        lappend placed [list $name $fingers $drain $gate $source]
    }
    return [list $x0 $y0 [expr {$x - [dict get $gap $device]}] $top]
}

# Centres of a device's diffusion strips, west to east, drain first. The
# generator leaves the east strip of an even finger count unlabelled, so
# the strips are stepped at the pitch of the first two.
proc layout::strips {inst fingers} {
    if {$fingers == 1} {
        return [list [pin $inst D] [pin $inst S]]
    }
    lassign [pin $inst D0] west y
    set step [expr {[lindex [pin $inst S1] 0] - $west}]
    set result {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend result [list [grid [expr {$west + $strip * $step}]] $y]
    }
    return $result
}

# Gate stub raised 0.45 um above the joined gate contacts, for the same
# Metal2 spacing as in layout::connect
proc layout::gate_stub {inst channel net} {
    lassign [pin $inst G] x y
    set y [expr {$y + 0.45}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect m2   [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  $y
    set height [track_of $channel $net]
    drop $x $y $height $net/$height
}

# Every strip to its net's track below the row, the gate to its track above
proc layout::finger_connect {entries below above} {
    foreach entry $entries {
        lassign $entry name fingers drain gate source
        set strip 0
        foreach point [strips $name $fingers] {
            set net [expr {$strip % 2 ? $source : $drain}]
            set height [track_of $below $net]
            drop {*}$point $height $net/$height
            incr strip
        }
        gate_stub $name $above $gate
    }
}

# Tap ring and shield tracks round a placed row. Returns the height for
# the next block and the ring's east edge.
proc layout::enclose {kind box below above tie} {
    global pitch bands
    set outer [ring $kind $box [dict get $below $tie] $tie]
    lappend bands [list [lindex $outer 1] [lindex $outer 3]]
    foreach channel [list $below $above] {
        foreach key [dict keys $channel *:*] {
            shield $key [dict get $channel $key] [lindex $outer 0] [lindex $outer 2]
        }
    }
    return [list [expr {[lindex [dict values $above] end] + 2 * $pitch}] [lindex $outer 2]]
}

# Multi-finger row with its ring and both channels, its lowest track at
# height y
proc layout::finger_block {kind y below above tie entries} {
    global placed ring_space pitch
    set below [tracks $y $below]
    set placed {}
    set box [finger_row 0 [expr {$y + ([dict size $below] - 1) * $pitch + $ring_space + 0.9}] $entries]
    set above [tracks [expr {[lindex $box 3] + $ring_space + 0.9}] $above]
    finger_connect $placed $below $above
    return [enclose $kind $box $below $above $tie]
}

# ------------------------------------------------------------------------------
# Trunks and capacitor plates
# ------------------------------------------------------------------------------

proc layout::via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    note_reach trunk/$x $x $y
}

# Trunks a pitch apart east from x, in the given order, where a net listed
# twice gets two. Returns the x of the last trunk.
proc layout::trunk_bus {x nets} {
    global trunks pitch
    set trunks [dict create]
    set index 0
    foreach net $nets {
        dict lappend trunks $net [expr {$x + $index * $pitch}]
        incr index
    }
    return [expr {$x + ($index - 1) * $pitch}]
}

# Metal3 along every track, carried east to each trunk of its net
proc layout::track_wires {} {
    global reach trunks track
    foreach key [array names reach] {
        lassign [split $key /] net y
        lassign $reach($key) x1 x2
        if {[dict exists $trunks $net]} {
            foreach x [dict get $trunks $net] {
                set x2 [expr {max($x2, $x)}]
                via3 $x $y
            }
        }
        wire m3 $x1 $y $x2 $y $track
    }
}

# Metal4 along every trunk, at least 1 um long
proc layout::trunk_wires {} {
    global reach track
    foreach key [array names reach trunk/*] {
        set x [lindex [split $key /] 1]
        lassign $reach($key) x1 x2 y1 y2
        set y2 [expr {max($y2, $y1 + 1.0)}]
        set reach($key) [list $x1 $x2 $y1 $y2]
        wire m4 $x $y1 $x $y2 $track
    }
}

# Port at the north end of a net's first trunk
proc layout::trunk_ports {nets} {
    global reach trunks
    foreach net $nets {
        set x [lindex [dict get $trunks $net] 0]
        lassign $reach(trunk/$x) x1 x2 y1 y2
        port $net m4 $x $y2
    }
}

# Top plate out through TopMetal1 to a TopVia1 and Via4 stack west of the
# cap, bottom plate out through a Metal5 tab on the given side. Via4 is
# kept 0.8 um clear of the MIM (MIM.i).
proc layout::top_plate {cap offset} {
    lassign [pin $cap C1] cx cy
    set x [expr {$cx - $offset}]
    set y [expr {$cy + 3.0}]
    rect m6 [expr {$x - 0.8}] [expr {$y - 1.0}] $cx [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via $x $y 4 5
    return [list $x $y]
}

proc layout::bottom_plate {cap offset {side west}} {
    lassign [pin $cap C1] cx cy
    lassign [bounds $cap] llx lly urx ury
    set y [expr {$cy - 5.0}]
    if {$side eq "west"} {
        set x [expr {$cx - $offset}]
        rect m5 [expr {$x - 0.4}] [expr {$y - 1.0}] [expr {$llx + 0.1}] [expr {$y + 1.0}]
    } else {
        set x [expr {$cx + $offset}]
        rect m5 [expr {$urx - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {$y + 1.0}]
    }
    via $x $y 4 5
    return [list $x $y]
}

# Metal4 from a stack to height y, then Metal3 west to the net's trunk
proc layout::to_trunk {point y net} {
    global trunks track
    lassign $point x y0
    wire m4 $x $y0 $x $y $track
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set tx [lindex [dict get $trunks $net] 0]
    wire m3 $tx $y $x $y $track
    via3 $tx $y
}

# Band interiors carry no Metal3, so the cap wires cross the bus there
proc layout::band_middle {index} {
    global bands
    lassign [lindex $bands $index] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

# Port label on metal in the top cell, on a square of the given size that
# must lie on drawn metal of the same net
proc layout::port {name layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    magic::label $name c $layer
    magic::port make
}

# Magic writes rppd and rhigh bodies without EXTBlock (111/0), which the
# kit's deck needs over the resistor poly, so it is added to the GDS here
# as that poly grown by 0.18 um.
variable layout::extblock_fix {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    cell.shapes(block).insert((heads + bodies).merged().sized(grow))
layout.write(sys.argv[1])
}

proc layout::write_gds {cell} {
    variable extblock_fix
    select top cell
    save $cell
    file delete -force $cell.gds
    gds write $cell.gds
    exec $::env(PYTHON_EXE) -c $extblock_fix $cell.gds
}
