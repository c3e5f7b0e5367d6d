# ------------------------------------------------------------------------------
# ota_follower.tcl    layout of the vdump follower OTA
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

layout::start ota_follower

# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------

# Same rows and channels as the pump. PMOS units abut, since the ring's
# nwell covers the whole row.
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

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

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
lassign [layout::block p 0 {tn ns1 vss} {ibias vss en} vss $tail_n] y east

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
lassign [layout::block p $y {tn ns1 ns2 ns3 ibias pb enb vss} {ibias vss en hold} vss $tail_n] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# NMOS input pair and PMOS-half mirror
# ------------------------------------------------------------------------------

set pair_n [pair sg13_lv_nmos 2 0.5 vss {MN1 d1 inp tn} {MN2 out out tn} 8]
lassign [layout::block p $y {vss:shield d1 tn out vss} {inp vss out} vss $pair_n] y edge
set east [expr {max($east, $edge)}]

set mirror_n [pair sg13_lv_nmos 1.5 0.5 vss {MN3 e1 e1 vss} {MN4 out e1 vss} 8]
lassign [layout::block p $y {e1 out vss} {e1 vss} vss $mirror_n] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# PMOS mirror and input pair
# ------------------------------------------------------------------------------

set mirror_p [pair sg13_lv_pmos 2 0.5 vdd {MP3 d1 d1 vdd} {MP4 out d1 vdd} 16]
lassign [layout::block n $y {d1 out vdd} {d1 vdd} vdd $mirror_p] y edge
set east [expr {max($east, $edge)}]

set pair_p [pair sg13_lv_pmos 3 0.5 vdd {MP1 e1 inp tp} {MP2 out out tp} 16]
lassign [layout::block n $y {vdd:shield e1 tp out vdd} {inp vdd out} vdd $pair_p] y edge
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
lassign [layout::block n $y {tp ps1 vdd} {pb enb vdd} vdd $tail_p] y edge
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
lassign [layout::block n $y {tp ps1 pb pz enb vdd} {pb en hold vdd} vdd $tail_p] y edge
set east [expr {max($east, $edge)}]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------

set bus_end [layout::trunk_bus [expr {$east + 1.5}] $trunk_nets]
layout::track_wires

# ------------------------------------------------------------------------------
# Reservoir capacitor
# ------------------------------------------------------------------------------

set x_cap [expr {$bus_end + 14.0}]
layout::place cap_cmim CD $x_cap 29 w 36 l 36 wmax 75 lmax 75

layout::to_trunk [layout::top_plate CD 20.6] [layout::band_middle 4] out
layout::to_trunk [layout::bottom_plate CD 19.8] [layout::band_middle 3] vss

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

layout::trunk_wires
layout::trunk_ports {inp out ibias en hold vdd vss}

layout::write_gds ota_follower
quit -noprompt
