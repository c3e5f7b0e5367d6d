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
