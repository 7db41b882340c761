units internal
snap internal

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
# Each kind is its own cell at the origin, placed by instance; the generator's gate heads are
# joined on metal1. Geometry below is the generators' (topc on the gate side, botc off), in um
# from the cell's centre: columns (l + 0.29) apart, gate heads just past the diffusion, the guard
# ring 0.57 beyond the outer columns and its well edge 0.265 beyond that.
proc mos_cell {cell kind w l nf {flipped 0}} {
    load $cell -silent
    place 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc [expr {!$flipped}]
    dict set p botc $flipped
    sky130::sky130_fd_pr__${kind}_draw $p
    if {$nf > 1} {
        set edge [expr {$nf * ($l + 0.29) / 2.0 - 0.165}]
        lassign [head_y $kind $w $flipped] low high
        rect metal1 [expr {-$edge}] $low $edge $high
    }
}

proc head_y {kind w flipped} {
    set offset [expr {$kind eq "pfet_01v8" ? 0.02 : 0.0}]
    set low [expr {$w / 2.0 + 0.005 + $offset}]
    set high [expr {$w / 2.0 + 0.235 + $offset}]
    if {$flipped} { return [list [expr {-$high}] [expr {-$low}]] }
    return [list $low $high]
}

proc column_x {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc half_x {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.835}]
}

proc place_cell {cell x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y] $orient
    }
}

# copies (VDDA well) and cascodes (well on their own source)
mos_cell bias_copy4 pfet_01v8 15 8 4
mos_cell bias_copy2 pfet_01v8 15 8 2
mos_cell bias_copy1 pfet_01v8 7.5 8 1
mos_cell bias_casc2 pfet_01v8 15 1 2
# M2's cascodes with metal1 cut back on their columns, drains to the top and sources to the
# bottom: N2 floats at wake while VC and D2 fall by about 1 V, and the full columns coupled
# 16 fF onto it, the cut ones 9 fF (li still joins the contacts).
mos_cell bias_casc2n pfet_01v8 15 1 2
foreach {x low high} {-1.29 -6.2 7.4 0 -7.8 6.2 1.29 -6.2 7.4} {
    box [um [expr {$x - 0.2}]] [um $low] [um [expr {$x + 0.2}]] [um $high]
    erase viali
    erase metal1
}
mos_cell bias_casc1 pfet_01v8 15 1 1
mos_cell bias_cascs pfet_01v8 3.75 1 1
# NMOS mirror, its cascodes, switches and drain clamps
mos_cell bias_mirror nfet_01v8 8 8 1
mos_cell bias_ncasc nfet_01v8 8 2 2
mos_cell bias_switch nfet_01v8 2 0.5 1
mos_cell bias_clamp nfet_01v8 4 0.5 1 1
mos_cell bias_clamps nfet_01v8 1 0.5 1 1

# Resistor arrays, drawn upright and turned a quarter into the block: units on a 1.17 um pitch,
# end pads on metal1 from 0.025 to 2.13 um beyond the body, guard ring 2.725 um beyond it.
set res_pitch 1.17
proc res_cell {cell units length} {
    load $cell -silent
    place 0 0
    set r [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set r l $length
    dict set r nx $units
    sky130::sky130_fd_pr__res_high_po_0p69_draw $r
}
proc pad_near {length} { return [expr {($length - 0.16) / 2.0 + 0.025}] }
proc pad_far {length} { return [expr {($length - 0.16) / 2.0 + 2.13}] }
proc ring_x {length} { return [expr {($length - 0.16) / 2.0 + 2.725}] }
proc ring_y {units} { global res_pitch; return [expr {($units - 1) / 2.0 * $res_pitch + 0.91}] }
proc well_y {units} { return [expr {[ring_y $units] + 0.265}] }
# unit k counted from the top of the turned array
proc unit_y {cy units k} {
    global res_pitch
    return [expr {$cy + (($units - 1) / 2.0 - $k) * $res_pitch}]
}

res_cell bias_rs 6 88
res_cell bias_rn 2 92.5
# Rx: six units between two dummies
set rx_rows 8
res_cell bias_rx $rx_rows 9.5

# unit end tied to the ring on li (dummies, and the units' VSS ends)
proc ring_tie {cx cy length side} {
    set inner [expr {($length - 0.16) / 2.0 + 2.06}]
    set outer [expr {[ring_x $length] + 0.085}]
    if {$side eq "left"} {
        rect locali [expr {$cx - $outer}] [expr {$cy - 0.345}] [expr {$cx - $inner}] [expr {$cy + 0.345}]
    } else {
        rect locali [expr {$cx + $inner}] [expr {$cy - 0.345}] [expr {$cx + $outer}] [expr {$cy + 0.345}]
    }
}

proc pad_x {cx length side} {
    set middle [expr {([pad_near $length] + [pad_far $length]) / 2.0}]
    return [expr {$side eq "left" ? $cx - $middle : $cx + $middle}]
}

load tavref_bias -silent

# FLOORPLAN
# The PMOS row across the top (copies left, cascodes right), the NMOS mirror group under the
# copies with the drain clamps under the cascodes, and the resistor band at the bottom: R_S
# centred under the mirror group, Rn below it, Rx at the right. Tracks run on metal3 over the
# devices, crossings of the row on metal4; VSS runs down the left edge on metal2.
set yc 30.9
set row_head [expr {$yc + 7.525}]
set vdda_y [expr {$yc - 7.0}]
set link_y(CS) [expr {$yc + 6.3}]
set link_y(P3) [expr {$yc + 5.4}]
set link_y(P4) [expr {$yc + 4.5}]
set link_y(P5) [expr {$yc + 3.6}]
set g_track [expr {$yc + 7.71}]
set top_via [expr {$yc + 6.8}]
set pin_top [expr {$yc + 9.0}]

set yn [expr {$yc - 13.8}]
# At wake N2, NG, X1 and X2 float and N2 and NG go lowest: S1 and S2N, held by R_S, shield N2
# from the copies' gates above and X1 and X2 from NG.
set track(S1) [expr {$yc - 10.4}]
set track(N2) [expr {$yc - 11.3}]
set track(NG) [expr {$yc - 12.2}]
set track(S2N) [expr {$yc - 13.1}]
set vc_rail [expr {$yc - 14.0}]
set track(X1) [expr {$yc - 14.9}]
set track(X2) [expr {$yc - 15.8}]
set yk [expr {$yc - 11.88}]
set nvss_y [expr {$yn - 4.63}]
set kvss_y [expr {$yk - 2.63}]

set rs_x 50.51
set rs_y [expr {$yc - 22.795}]
set rn_x 49.46
set rn_y [expr {$rs_y - [well_y 6] - [well_y 2]}]
set rx_x 108.46
# the array's ring from y 3.485 up: its bottom edge lies within Rn's ring's height, where the two
# rings join on metal1
set rx_y [expr {3.485 + [ring_y $rx_rows]}]
set spine_x 0.7
# VSS strap between the mirror group and the clamps
set strap_x [expr {$rs_x + 39.49}]

# PMOS ROW
# name cell l nf source-columns drain-columns well
set row {
    mcr1 bias_copy1 8 1 {0} {1} VDDA
    mcr2 bias_copy1 8 1 {1} {0} VDDA
    mcb bias_copy2 8 2 {0 2} {1} VDDA
    mcv bias_copy2 8 2 {0 2} {1} VDDA
    mcs bias_copy4 8 4 {0 2 4} {1 3} VDDA_S
    mcsc bias_casc2 1 2 {0 2} {1} P3
    mcvc bias_casc1 1 1 {0} {1} P4
    mcbc bias_casc1 1 1 {0} {1} P5
    mcrc1 bias_cascs 1 1 {0} {1} CS
    mcrc2 bias_cascs 1 1 {0} {1} CS
    m1c bias_casc2 1 2 {0 2} {1} D1
    m2ca bias_casc2n 1 2 {0 2} {1} D2
    m2cb bias_casc2n 1 2 {0 2} {1} D2
    m2cc bias_casc2n 1 2 {0 2} {1} D2
    m2cd bias_casc2n 1 2 {0 2} {1} D2
}
set widths {bias_copy4 15 bias_copy2 15 bias_copy1 7.5 bias_casc2 15 bias_casc2n 15 bias_casc1 15
    bias_cascs 3.75}

# Wells of one net touch; wells of different nets sit 1.4 um apart. MCS, M1's own size and
# finger geometry, has its own well on VDDA, as M1 has in the core.
set x 0.5
set last_well ""
foreach {name cell l nf sources drains well} $row {
    if {$last_well ne "" && $well ne $last_well} { set x [expr {$x + 1.4}] }
    set half [half_x $l $nf]
    set cx [expr {$x + $half}]
    set w [dict get $widths $cell]
    # heads in line across the row
    set cy [expr {$row_head - ($w / 2.0 + 0.025)}]
    place_cell $cell $cx $cy
    set dev($name) [list $cx $cy $l $nf $w]
    set src($name) {}
    foreach k $sources { lappend src($name) [column_x $cx $l $nf $k] }
    set drn($name) {}
    foreach k $drains { lappend drn($name) [column_x $cx $l $nf $k] }
    set x [expr {$cx + $half}]
    set last_well $well
}
set row_right $x

# sources to the bottom ring: every PMOS well is tied to its own source
foreach {name cell l nf sources drains well} $row {
    lassign $dev($name) cx cy l nf w
    set ring [expr {$cy - $w / 2.0 - 0.655}]
    foreach sx $src($name) {
        vwire metal1 $sx [expr {$cy - $w / 2.0 - 0.1}] $ring 0.23
        mcon $sx $ring
    }
}

# COPIES
# Sources down to the VDDA bus; drains to their cascode's link; gates on one metal1 strip.
foreach name {mcr1 mcr2 mcb mcv mcs} {
    lassign $dev($name) cx cy l nf w
    foreach sx $src($name) {
        vwire metal1 $sx [expr {$cy - $w / 2.0}] $vdda_y 0.23
        via1 $sx $vdda_y
    }
}
foreach {name link} {mcr1 CS mcr2 CS mcb P5 mcv P4 mcs P3} {
    foreach dx $drn($name) { via12 $dx $link_y($link) }
}
set g_left [expr {[lindex $dev(mcr1) 0] - 3.835}]
set g_right [expr {[lindex $src(mcs) end] - 0.165}]
rect metal1 $g_left $row_head $g_right [expr {$row_head + 0.375}]
set g_via [expr {[lindex $src(mcs) end] - 4.145}]
via12 $g_via $g_track

# CASCODES
# Sources up to the link from their copy; drains up to the pins (m2c to N2, m1c to G).
foreach {name link} {mcsc P3 mcvc P4 mcbc P5 mcrc1 CS mcrc2 CS} {
    foreach sx $src($name) { via12 $sx $link_y($link) }
}
foreach link {CS P3 P4 P5} {
    set ends {}
    foreach {name cell l nf sources drains well} $row {
        if {$well eq $link} { set ends [concat $ends $src($name)] }
    }
    foreach copy [dict get {CS {mcr1 mcr2} P3 mcs P4 mcv P5 mcb} $link] {
        set ends [concat $ends $drn($copy)]
    }
    set ends [lsort -real $ends]
    hwire metal3 $link_y($link) [expr {[lindex $ends 0] - 0.2}] [expr {[lindex $ends end] + 0.2}] 0.42
    net_label $link metal3 [lindex $ends 0] [expr {$link_y($link) - 0.21}] [expr {[lindex $ends 0] + 1.0}] [expr {$link_y($link) + 0.21}]
}

# output drains to their pins on metal2
foreach {name port} {mcsc T15 mcvc VPTAT mcbc IB mcrc1 CR mcrc2 CR} {
    set dx [lindex $drn($name) 0]
    via1 $dx $top_via
    vwire metal2 $dx $top_via $pin_top
    if {$name ne "mcrc2"} {
        pin $port metal2 [expr {$dx - 0.15}] [expr {$pin_top - 0.5}] [expr {$dx + 0.15}] $pin_top
    }
}
hwire metal2 [expr {$pin_top - 0.25}] [lindex $drn(mcrc1) 0] [lindex $drn(mcrc2) 0]

# m1c's drain is G: up to the G track, which runs back over the copies' gate strip
set m1c_drain [lindex $drn(m1c) 0]
via1 $m1c_drain $top_via
vwire metal2 $m1c_drain $top_via $g_track
via2 $m1c_drain $g_track
hwire metal3 $g_track [expr {$g_via - 0.2}] [expr {$m1c_drain + 0.2}] 0.42

# m2c's drains are N2: a metal3 strap, then down on metal4
foreach name {m2ca m2cb m2cc m2cd} {
    foreach dx $drn($name) { via12 $dx $top_via }
}
hwire metal3 $top_via [expr {[lindex $drn(m2ca) 0] - 0.2}] [expr {[lindex $drn(m2cd) 0] + 0.2}] 0.42
set n2_drop [expr {([lindex $drn(m2cb) 0] + [lindex $drn(m2cc) 0]) / 2.0}]
via3 $n2_drop $top_via
vwire metal4 $n2_drop $top_via $track(N2) 0.4
via3 $n2_drop $track(N2)

# cascode gate strip (VC), and its drop at the right end to the clamps' gate rail
set vc_left [expr {[lindex $src(mcsc) 0] + 0.165}]
set vc_edge [expr {$row_right + 0.5}]
rect metal1 $vc_left $row_head [expr {$vc_edge + 0.15}] [expr {$row_head + 0.23}]
vwire metal1 $vc_edge $row_head [expr {$vc_rail - 0.115}]

# D1 and D2 buses under the ring
set d_bus [expr {$yc - 8.7}]
foreach {bus names} {D1 {m1c} D2 {m2ca m2cb m2cc m2cd}} {
    set columns {}
    foreach name $names {
        lassign $dev($name) cx cy l nf w
        foreach sx $src($name) {
            vwire metal1 $sx [expr {$cy - $w / 2.0}] $d_bus 0.23
            lappend columns $sx
        }
    }
    set columns [lsort -real $columns]
    hwire metal1 $d_bus [expr {[lindex $columns 0] - 0.115}] [expr {[lindex $columns end] + 0.115}]
    pin $bus metal1 [lindex $columns 0] [expr {$d_bus - 0.15}] [expr {[lindex $columns 0] + 1.0}] [expr {$d_bus + 0.15}]
}

# DRAIN CLAMPS
# Each under its cascode, its source column straight under the cascode's first source column.
set clamp_cells {mcsc bias_clamp 4 mcvc bias_clamp 4 mcbc bias_clamp 4 mcrc1 bias_clamps 1
    m1c bias_clamp 4 m2ca bias_clamp 4 m2cb bias_clamp 4 m2cc bias_clamp 4 m2cd bias_clamp 4}
foreach {name cell w} $clamp_cells {
    set sx [lindex $src($name) 0]
    set kx [expr {$sx + 0.395}]
    # gate heads in line with the W 4 clamps'
    set ky [expr {$yk - (2.0 - $w / 2.0)}]
    place_cell $cell $kx $ky
    set top [expr {$ky + $w / 2.0 + 0.155}]
    lassign $dev($name) cx cy l nf dw
    vwire metal1 $sx [expr {$cy - $dw / 2.0}] [expr {$top - 0.05}] 0.23
    set dx [expr {$kx + 0.395}]
    via1 $dx [expr {$top - 0.175}]
    vwire metal2 $dx [expr {$top - 0.175}] $vdda_y
    via1 $dx $vdda_y
    mcon $kx $kvss_y
    set vdda_right [expr {$dx + 0.2}]
}
hwire metal2 $vdda_y 0.5 $vdda_right 0.5
set rail_left [expr {$strap_x + 2.0}]
hwire metal1 $vc_rail $rail_left $vc_edge 0.23
hwire metal1 $kvss_y $strap_x [expr {[lindex $src(m2cd) 0] + 1.3}] 0.32

# NMOS MIRROR GROUP
# One row, ABBA with a dummy at each end: MN1a MN2a MN2b MN1b, mirror symmetric about the
# R_S array's centre, with MN2c at the left end and MN1c at the right, next to the clamps' gate
# rail. The four switches sit left of the group.
set group {mn2c bias_ncasc 2 2 dummy_l bias_mirror 8 1 mn1a bias_mirror 8 1 mn2a bias_mirror 8 1
    mn2b bias_mirror 8 1 mn1b bias_mirror 8 1 dummy_r bias_mirror 8 1 mn1c bias_ncasc 2 2}
set x [expr {$rs_x - 36.13}]
foreach {name cell l nf} $group {
    set half [half_x $l $nf]
    set cx [expr {$x + $half}]
    place_cell $cell $cx $yn
    set ndev($name) $cx
    set x [expr {$cx + $half}]
}

# column nets: left column first
set columns {mn1a {S1 X1} mn2a {S2N X2} mn2b {X2 S2N} mn1b {X1 S1}}
foreach {name nets} $columns {
    set cx $ndev($name)
    via12 [expr {$cx - 4.145}] $track([lindex $nets 0])
    via12 [expr {$cx + 4.145}] $track([lindex $nets 1])
}
foreach {name outer} {mn1c X1 mn2c X2} {
    set cx $ndev($name)
    via12 [expr {$cx - 2.29}] $track($outer)
    via12 [expr {$cx + 2.29}] $track($outer)
    # gate heads (N2) widened for a via, down to the N2 track
    set head_low [expr {$yn + 4.005}]
    rect metal1 [expr {$cx - 2.125}] $head_low [expr {$cx + 2.125}] [expr {$head_low + 0.395}]
    set gx [expr {$cx - 1.145}]
    via1 $gx [expr {$head_low + 0.2}]
    vwire metal2 $gx [expr {$head_low + 0.2}] $track(N2)
    via2 $gx $track(N2)
}

# MN2c's drain to the NG track; MN1c's drain (VC) on metal2 to the clamps' gate rail, clear of
# the mirror's tracks: VC falls by about 1 V at wake while they float.
via12 $ndev(mn2c) $track(NG)
via1 $ndev(mn1c) $vc_rail
set rail_stub [expr {$rail_left + 0.2}]
hwire metal2 $vc_rail $ndev(mn1c) $rail_stub
via1 $rail_stub $vc_rail

# NG gate strip over MN1a to MN1b, down to the NG track at the centre
set ng_left [expr {$ndev(mn1a) - 3.835}]
set ng_right [expr {$ndev(mn1b) + 3.835}]
set head_low [expr {$yn + 4.005}]
rect metal1 $ng_left $head_low $ng_right [expr {$head_low + 0.395}]
via1 $rs_x [expr {$head_low + 0.2}]
vwire metal2 $rs_x [expr {$head_low + 0.2}] $track(NG)
via2 $rs_x $track(NG)

# dummies: gate to the top of their ring, both columns to the bottom
foreach name {dummy_l dummy_r} {
    set cx $ndev($name)
    vwire metal1 $cx [expr {$yn + 4.2}] [expr {$yn + 4.63}] 0.3
    mcon $cx [expr {$yn + 4.63}]
    foreach offset {-4.145 4.145} {
        vwire metal1 [expr {$cx + $offset}] [expr {$yn - 4.0}] $nvss_y 0.23
        mcon [expr {$cx + $offset}] $nvss_y
    }
}

# VSS strip along the group's bottom rings
foreach {name cell l nf} $group { mcon $ndev($name) $nvss_y }
hwire metal1 $nvss_y $spine_x $strap_x 0.32

# SWITCHES
# X1, X2, S1 and S2N held at VSS in power-down; sources tied to their ring.
set sw_left [expr {$ndev(mn2c) - 3.125 - 4 * 2.46}]
set sw_nets {X1 X2 S1 S2N}
for {set i 0} {$i < 4} {incr i} {
    set cx [expr {$sw_left + 1.23 + $i * 2.46}]
    place_cell bias_switch $cx $yn
    set sx [expr {$cx - 0.395}]
    set dx [expr {$cx + 0.395}]
    vwire metal1 $sx [expr {$yn - 1.0}] $nvss_y 0.23
    mcon $sx [expr {$yn - 1.63}]
    set net [lindex $sw_nets $i]
    set ty $track($net)
    if {$ty > $yn + 0.7 || $ty < $yn - 1.0} {
        set vy [expr {$ty > $yn ? $yn + 0.6 : $yn - 0.95}]
        via1 $dx $vy
        vwire metal2 $dx $vy $ty
        via2 $dx $ty
    } else {
        via12 $dx $ty
    }
}
set enb_y [expr {$yn + 1.005}]
rect metal1 [expr {$sw_left + 1.23 - 0.23}] $enb_y [expr {$sw_left + 1.23 + 3 * 2.46 + 0.23}] [expr {$enb_y + 0.23}]
pin ENB metal1 [expr {$sw_left + 1.0}] $enb_y [expr {$sw_left + 2.0}] [expr {$enb_y + 0.23}]

# R_S ARRAY
# Top to bottom: dummy, xrs1a, xrs2a, xrs2b, xrs1b, dummy. S1 and S2N at the right ends of
# xrs1a and xrs2a, the midpoints at the left, the VSS ends tied to the ring at the right.
place_cell bias_rs $rs_x $rs_y 90
foreach k {0 5} {
    foreach side {left right} { ring_tie $rs_x [unit_y $rs_y 6 $k] 88 $side }
}
foreach k {3 4} { ring_tie $rs_x [unit_y $rs_y 6 $k] 88 right }
set rs_left_pad [pad_x $rs_x 88 left]
set rs_right_pad [pad_x $rs_x 88 right]
# s2m on metal1, s1m on metal2 across it
set y2a [unit_y $rs_y 6 2]
set y2b [unit_y $rs_y 6 3]
set pad_lo [expr {$rs_x - [pad_far 88]}]
set pad_hi [expr {$rs_x - [pad_near 88]}]
rect metal1 $pad_lo [expr {$y2b - 0.295}] $pad_hi [expr {$y2a + 0.295}]
net_label s2m metal1 $pad_lo [expr {$y2b - 0.2}] $pad_hi [expr {$y2a + 0.2}]
set y1a [unit_y $rs_y 6 1]
set y1b [unit_y $rs_y 6 4]
via1 $rs_left_pad $y1a
via1 $rs_left_pad $y1b
vwire metal2 $rs_left_pad $y1a $y1b
net_label s1m metal1 $pad_lo [expr {$y1a - 0.2}] [expr {$pad_lo + 1.0}] [expr {$y1a + 0.2}]
# S1 and S2N up to their tracks
set rs_drop(S1) [expr {$rs_right_pad - 0.5}]
set rs_drop(S2N) [expr {$rs_right_pad + 0.5}]
foreach {net k} {S1 1 S2N 2} {
    set x $rs_drop($net)
    set y [unit_y $rs_y 6 $k]
    via1 $x $y
    vwire metal2 $x $y $track($net)
    via2 $x $track($net)
}
# ring to VSS at the left and to the clamps' strip at the right
mcon [expr {$rs_x - [ring_x 88]}] $rs_y
hwire metal1 $rs_y $spine_x [expr {$rs_x - [ring_x 88]}] 0.32
mcon $strap_x [expr {$rs_y + [ring_y 6]}]
vwire metal1 $strap_x $kvss_y [expr {$rs_y + [ring_y 6]}] 0.32

# Rn
# Two 92.5 um units joined at the right: N2 on the upper unit's left end, NG on the lower's.
place_cell bias_rn $rn_x $rn_y 90
set rn_a [unit_y $rn_y 2 0]
set rn_b [unit_y $rn_y 2 1]
set rn_hi [expr {$rn_x + [pad_far 92.5]}]
set rn_lo [expr {$rn_x + [pad_near 92.5]}]
rect metal1 $rn_lo [expr {$rn_b - 0.295}] $rn_hi [expr {$rn_a + 0.295}]
foreach {net x y} [list N2 2.1 $rn_a NG 2.9 $rn_b] {
    via1 $x $y
    vwire metal2 $x $y $track($net)
    via2 $x $track($net)
}
mcon [expr {$rn_x - [ring_x 92.5]}] $rn_y
via1 $spine_x $rn_y
hwire metal1 $rn_y [expr {$spine_x - 0.3}] [expr {$spine_x + 0.2}] 0.32

# Rx
# Six 9.5 um units between two dummies, snaking from G at the first unit's left end to VC at
# the last unit's left end; the junctions are rx1 to rx5.
place_cell bias_rx $rx_x $rx_y 90
foreach k [list 0 [expr {$rx_rows - 1}]] {
    foreach side {left right} { ring_tie $rx_x [unit_y $rx_y $rx_rows $k] 9.5 $side }
}
set rx_lo(right) [expr {$rx_x + [pad_near 9.5]}]
set rx_hi(right) [expr {$rx_x + [pad_far 9.5]}]
set rx_lo(left) [expr {$rx_x - [pad_far 9.5]}]
set rx_hi(left) [expr {$rx_x - [pad_near 9.5]}]
for {set j 1} {$j <= $rx_rows - 3} {incr j} {
    set side [expr {$j % 2 ? "right" : "left"}]
    set upper [unit_y $rx_y $rx_rows $j]
    set lower [unit_y $rx_y $rx_rows [expr {$j + 1}]]
    rect metal1 $rx_lo($side) [expr {$lower - 0.295}] $rx_hi($side) [expr {$upper + 0.295}]
    net_label rx$j metal1 $rx_lo($side) [expr {$lower - 0.2}] $rx_hi($side) [expr {$upper + 0.2}]
}
set g_drop [expr {$rx_lo(left) + 0.45}]
set g_pad [unit_y $rx_y $rx_rows 1]
via12 $g_drop $g_pad
via3 $g_drop $g_pad
rect metal3 [expr {$g_drop - 0.3}] [expr {$g_pad - 0.3}] [expr {$g_drop + 0.3}] [expr {$g_pad + 0.3}]
via3 $g_drop $g_track
vwire metal4 $g_drop $g_track $g_pad 0.4
set vc_drop [expr {$rx_hi(left) - 0.45}]
set vc_pad [unit_y $rx_y $rx_rows [expr {$rx_rows - 2}]]
via1 $vc_drop $vc_pad
vwire metal2 $vc_drop $vc_pad $vc_rail
via1 $vc_drop $vc_rail
set rx_ring_left [expr {$rx_x - [ring_x 9.5]}]
set rx_ring_bottom [expr {$rx_y - [ring_y $rx_rows]}]
set rn_ring_right [expr {$rn_x + [ring_x 92.5]}]
mcon $rx_ring_left $rx_ring_bottom
mcon $rn_ring_right $rx_ring_bottom
hwire metal1 $rx_ring_bottom $rn_ring_right $rx_ring_left 0.32

# TRACKS OVER THE NMOS ROW
set spans [list \
    N2 2.1 $n2_drop \
    NG 2.9 $rs_x \
    X1 [expr {$sw_left + 1.23 + 0.395}] [expr {$ndev(mn1c) + 2.29}] \
    X2 [expr {$sw_left + 3.69 + 0.395}] [expr {$ndev(mn2b) - 4.145}] \
    S1 [expr {$sw_left + 6.15 + 0.395}] $rs_drop(S1) \
    S2N [expr {$sw_left + 8.61 + 0.395}] $rs_drop(S2N)]
foreach {net from to} $spans {
    hwire metal3 $track($net) [expr {$from - 0.2}] [expr {$to + 0.2}] 0.42
}
foreach net {N2 X1 X2 S1 S2N} {
    net_label $net metal3 [expr {$ndev(mn1a) - 1.0}] [expr {$track($net) - 0.21}] $ndev(mn1a) [expr {$track($net) + 0.21}]
}
pin NG metal3 [expr {$ndev(mn1a) - 1.0}] [expr {$track(NG) - 0.21}] $ndev(mn1a) [expr {$track(NG) + 0.21}]
pin VC metal2 [expr {$ndev(mn1c) + 1.0}] [expr {$vc_rail - 0.15}] [expr {$ndev(mn1c) + 2.0}] [expr {$vc_rail + 0.15}]

# VSS SPINE AND LABELS
vwire metal2 $spine_x [expr {$rn_y - 0.5}] [expr {$nvss_y + 0.3}] 0.8
via1 $spine_x $nvss_y
via1 $spine_x $rs_y
pin VSS metal2 [expr {$spine_x - 0.4}] [expr {$rs_y - 1.0}] [expr {$spine_x + 0.4}] [expr {$rs_y + 1.0}]
pin VDDA metal2 0.5 [expr {$vdda_y - 0.25}] 2.5 [expr {$vdda_y + 0.25}]
pin G metal1 $g_left $row_head [expr {$g_left + 2.0}] [expr {$row_head + 0.375}]

# OUTPUT
file mkdir build/layout
gds write build/layout/tavref_bias.gds
quit -noprompt
