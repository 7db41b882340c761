units internal
snap internal

source [file join [file dirname [info script]] draw.tcl]

# FLOORPLAN
# One row of devices along the bottom, gates down, sources and drains up to nine metal2 tracks
# above the row; the reference string's array above the tracks, RG's string above that and the
# MIM over the arrays' left end. A gate reaches its track by a metal3 drop from below the row.
set c_x 102.855
set y_land 0.45
set y_d0 1.45
set track_y0 4.55
set track_pitch 0.8
set y_rail 11.9
set y_ref [expr {$y_rail + 7.93}]
set y_rg [expr {$y_ref + 12.87}]
set x_rg 1.155
set x_rd 2.555
set x_ra [expr {$c_x + 101.0}]
set x_mim 12.5
set y_mim [expr {$y_ref + 9.57}]
set gap 0.6

# TRACKS
# Nets that share a track lie end to end along it.
array set track {
    RD 0 VDDA 0 RA 0
    CR 1
    RP 2 GD 2 KS 2 FSB 2
    G 3 FON 3
    X 4 CRB 4
    EN 5
    XS 6 FSTART 6
    NG 7 READY 7 FN1 7
    ENB 8
}
proc track_y {net} {
    global track track_y0 track_pitch
    return [expr {$track_y0 + $track($net) * $track_pitch}]
}
proc reach {net x} {
    global spans
    lappend spans($net) $x
}

# DEVICES
# Each size is its own cell, drawn by the kit's generator without a guard ring and with its gate
# contacts below the diffusion. Every diffusion starts at y_d0; contact columns on metal1 are
# L + 0.29 apart, with one gate pad a finger.
proc mos_cell {kind w l nf} {
    set cell [string map {. p} tavref_start_${kind}_w${w}_l${l}_nf${nf}]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        place 0 0
        set p [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
        foreach {key value} [list w $w l $l nf $nf guard 0 topc 0 botc 1] {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${kind}fet_01v8_draw $p
        load tavref_start -silent
    }
    return $cell
}

# place a device from its diffusion's left edge; returns its right edge
proc mos {name kind w l nf x_left} {
    global dev y_d0
    set cell [mos_cell $kind $w $l $nf]
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0 + 0.145}]
    set cx [expr {$x_left + $half}]
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
    set pad_gap [expr {$kind eq "n" ? 0.16 : 0.205}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um [expr {$y_d0 + $w / 2.0 - $offset}]]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    dict set dev $name cols $cols
    dict set dev $name fingers $fingers
    dict set dev $name top [expr {$y_d0 + $w}]
    dict set dev $name pad_top [expr {$y_d0 - $pad_gap}]
    dict set dev $name pad_bottom [expr {$y_d0 - $pad_gap - 0.23}]
    dict set dev $name pad_half [expr {$l / 2.0 - 0.02}]
    return [expr {$cx + $half}]
}

# sources and drains up to their track, or to the VSS rail
proc columns {name nets} {
    global dev y_rail
    set top [dict get $dev $name top]
    foreach x [dict get $dev $name cols] net $nets {
        if {$net eq "VSS"} {
            vwire metal1 $x [expr {$top - 0.05}] $y_rail 0.23
        } else {
            set y [track_y $net]
            vwire metal1 $x [expr {$top - 0.05}] [expr {$y + 0.13}] 0.23
            via1 $x $y
            reach $net $x
        }
    }
}

# one metal1 bar along the gate pads, out to x if given
proc gate_bar {name {x ""}} {
    global dev
    set fingers [dict get $dev $name fingers]
    set half [dict get $dev $name pad_half]
    set x1 [expr {[lindex $fingers 0] - $half}]
    set x2 [expr {[lindex $fingers end] + $half}]
    if {$x ne ""} {
        set x1 [expr {min($x1, $x - 0.115)}]
        set x2 [expr {max($x2, $x + 0.115)}]
    }
    rect metal1 $x1 [dict get $dev $name pad_bottom] $x2 [dict get $dev $name pad_top]
}

# gate to metal3 below the row, at its middle finger unless x is given
proc gate_land {name {x ""}} {
    global dev y_land
    if {$x eq ""} {
        set fingers [dict get $dev $name fingers]
        set x [lindex $fingers [expr {[llength $fingers] / 2}]]
    }
    gate_bar $name $x
    vwire metal1 $x [expr {$y_land - 0.13}] [expr {[dict get $dev $name pad_top] - 0.05}] 0.23
    via12 $x $y_land
    return $x
}

# gate up to its track
proc gate_drop {name net} {
    global y_land
    set x [gate_land $name]
    set y [track_y $net]
    vwire metal3 $x $y_land $y
    via2 $x $y
    reach $net $x
}

# diode: the gate bar joined to one of the device's own columns
proc gate_diode {name column} {
    global dev y_d0
    set x [lindex [dict get $dev $name cols] $column]
    gate_bar $name $x
    vwire metal1 $x [dict get $dev $name pad_bottom] [expr {$y_d0 + 0.05}] 0.23
}

# n-tap strip at an n-well island's end, to the VDDA track
proc well_tap {x} {
    global y_d0
    set y2 [expr {$y_d0 + 1.0}]
    box [um $x] [um $y_d0] [um [expr {$x + 0.17}]] [um $y2]
    paint nsc
    box grow n 0.08um
    box grow s 0.08um
    paint li
    box grow n 0.04um
    box grow s 0.04um
    paint nsd
    set xc [expr {$x + 0.085}]
    mcon $xc [expr {$y2 - 0.2}]
    set y [track_y VDDA]
    vwire metal1 $xc [expr {$y2 - 0.3}] [expr {$y + 0.13}] 0.23
    via1 $xc $y
    reach VDDA $xc
}

# RESISTOR CELLS
proc res_cell {cell width length units guard} {
    load $cell -silent
    place 0 0
    set r [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    foreach {key value} [list l $length nx $units guard $guard] {
        dict set r $key $value
    }
    sky130::sky130_fd_pr__res_high_po_${width}_draw $r
}
res_cell tavref_start_ref_array 0p69 200 13 1
res_cell tavref_start_rg_array 0p35 200 10 1
res_cell tavref_start_ks 0p69 1 1 0
res_cell tavref_start_kx 0p69 41 1 0

load tavref_start -silent

# ROW
# Left to right: RG's comparator and the reference diodes under the strings' RD and RG ends;
# the first n-well (xmrpu, xmpg, the reference source and the sense PMOS); the sense, kick and
# clamp NMOS; MS's two source units; the logic's NMOS; the second n-well (the logic's PMOS,
# xmren under the string's RA end). RG stays at the left end, 16 um or more from the nearest
# switching net.

# xmcrr1, xmcrr2: gates at the RG string's end
set x [mos crr n 0.6 4 2 1.8]
columns crr {VSS CR VSS}
gate_land crr $x_rg

# xmrs, xmrd1, xmrd2: one gate, RD's diode at the third column
set x [mos ref n 2 4 3 [expr {$x + $gap}]]
columns ref {RP VSS RD VSS}
gate_diode ref 2

# first n-well
set well1 [expr {$x + 0.5}]
well_tap [expr {$well1 + 0.35}]
set x [mos rpu p 1 0.5 1 [expr {$well1 + 1.07}]]
columns rpu {VDDA RP}
gate_drop rpu EN
set x [mos pg p 2 0.5 1 [expr {$x + $gap}]]
columns pg {VDDA G}
gate_drop pg EN
# xmrp, xmsrc: one gate, RP's diode at the first column
set x [mos src p 2 4 2 [expr {$x + $gap}]]
columns src {RP VDDA X}
gate_diode src 0
# xmgc: one finger of 7.5, as the sense ratio was set; three of 2.5 fall in another of the
# kit's model bins and took the wake from 6.1 to 6.7 us (wake bench, tt). Up under the tracks.
set x [mos gc p 7.5 8 1 [expr {$x + $gap}]]
columns gc {VDDA GD}
gate_drop gc G
well_tap [expr {$x + 0.55}]
set x [expr {$x + 0.72}]
rect nwell $well1 0.55 [expr {$x + 0.35}] [expr {$y_d0 + 2.85}]

# xmgd, xmgs1..3: one gate, GD's diode at the first column
set x [mos gs n 2 4 4 [expr {$x + 0.8}]]
columns gs {GD VSS X VSS X}
gate_diode gs 0
set x [mos xd n 1 1 1 [expr {$x + $gap}]]
columns xd {XS X}
gate_diode xd 1
# xms: two fingers of 10, up under the tracks; its gate is drawn below, on its own
set x [mos ms n 10 1 2 [expr {$x + $gap}]]
columns ms {KS G KS}
# xmgk: one finger of 5
set x [mos gk n 5 0.5 1 [expr {$x + $gap}]]
columns gk {G VDDA}
gate_drop gk NG
set x [mos f n 0.42 2 1 [expr {$x + $gap}]]
columns f {G VSS}
gate_drop f FON
set x [mos ng n 2 0.5 1 [expr {$x + $gap}]]
columns ng {NG VSS}
gate_drop ng ENB
set x [mos xc n 1 0.5 1 [expr {$x + $gap}]]
columns xc {X VSS}
gate_drop xc ENB

# MS GATE
# Its own short segment: a metal3 drop from MS's gate bar up to the X track, which the EN track
# also crosses one pitch above.
set ms_gate X
set x_ms [gate_land ms]
vwire metal3 $x_ms $y_land [track_y $ms_gate]
via2 $x_ms [track_y $ms_gate]
reach $ms_gate $x_ms

# MS AND DIODE SOURCE UNITS
# Laid along the row, ends on metal1 up to KS and XS, and to the VSS rail.
set y_unit [expr {$y_d0 + 1.0}]
proc source_unit {cell length x_left net} {
    global y_unit y_rail
    set half [expr {($length - 0.16) / 2.0 + 2.36}]
    set cx [expr {$x_left + $half}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $y_unit] 90
    set middle [expr {($length - 0.16) / 2.0 + 1.0775}]
    set x_net [expr {$cx - $middle}]
    set y [track_y $net]
    vwire metal1 $x_net $y_unit [expr {$y + 0.13}] 0.3
    via1 $x_net $y
    reach $net $x_net
    vwire metal1 [expr {$cx + $middle}] $y_unit $y_rail 0.3
    return [expr {$cx + $half}]
}
set x [source_unit tavref_start_ks 1 [expr {$x + 1.0}] KS]
set x [source_unit tavref_start_kx 41 [expr {$x + 1.0}] XS]

# logic NMOS
set x [mos fn1 n 0.5 0.5 1 [expr {$x + 1.0}]]
columns fn1 {FON VSS}
gate_drop fn1 FSB
set x [mos fn2 n 0.5 0.5 1 [expr {$x + $gap}]]
columns fn2 {VSS FON}
gate_drop fn2 ENB
set x [mos crd n 1 0.5 1 [expr {$x + $gap}]]
columns crd {CR VSS}
gate_drop crd ENB
set x [mos enn n 0.5 0.5 1 [expr {$x + $gap}]]
columns enn {ENB VSS}
gate_drop enn EN
set x [mos fsn n 0.5 0.5 1 [expr {$x + $gap}]]
columns fsn {FSB VSS}
gate_drop fsn FSTART
set x [mos c1n n 0.5 0.5 1 [expr {$x + $gap}]]
columns c1n {CRB VSS}
gate_drop c1n CR
set x [mos c2n n 0.5 0.5 1 [expr {$x + $gap}]]
columns c2n {READY VSS}
gate_drop c2n CRB

# second n-well: the logic's PMOS
set well2 [expr {$x + 0.5}]
well_tap [expr {$well2 + 0.35}]
set x [mos c2p p 1 0.5 1 [expr {$well2 + 1.07}]]
columns c2p {VDDA READY}
gate_drop c2p CRB
set x [mos c1p p 1 0.5 1 [expr {$x + $gap}]]
columns c1p {VDDA CRB}
gate_drop c1p CR
set x [mos fp2 p 1 0.5 1 [expr {$x + $gap}]]
columns fp2 {FON FN1}
gate_drop fp2 FSB
set x [mos fp1 p 1 0.5 1 [expr {$x + $gap}]]
columns fp1 {FN1 VDDA}
gate_drop fp1 ENB
set x [mos enp p 1 0.5 1 [expr {$x + $gap}]]
columns enp {VDDA ENB}
gate_drop enp EN
set x [mos fsp p 1 0.5 1 [expr {$x + $gap}]]
columns fsp {VDDA FSB}
gate_drop fsp FSTART
set x [mos ren p 1 0.5 1 [expr {$x + $gap}]]
columns ren {VDDA RA}
gate_drop ren ENB
rect nwell $well2 0.55 [expr {$x + 0.3}] [expr {$y_d0 + 1.35}]

# VSS RAIL
# Metal1 along the reference array's guard ring, tied to it every 10 um.
set rail_x1 [expr {$c_x - 102.56}]
set rail_x2 [expr {$c_x + 102.56}]
hwire metal1 $y_rail $rail_x1 $rail_x2
for {set xt [expr {$rail_x1 + 1.5}]} {$xt < $rail_x2} {set xt [expr {$xt + 10.0}]} {
    mcon $xt $y_rail
}

# STRING ARRAYS
# Units side by side across the block, 200 um long, snaking in series on metal1 joins at
# alternate ends. Unit 1 of each string is the row nearest the devices.
proc string_array {cell cy units pitch pad_half first_join} {
    global c_x
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $c_x] [um $cy] 90
    set rows {}
    for {set j 0} {$j < $units} {incr j} {
        lappend rows [expr {$cy + ($j - ($units - 1) / 2.0) * $pitch}]
    }
    for {set j 0} {$j < $units - 1} {incr j} {
        set side [expr {($j % 2 == 0) == ($first_join eq "right") ? 1 : -1}]
        set middle [expr {$c_x + $side * 100.9975}]
        rect metal1 [expr {$middle - 0.5}] [expr {[lindex $rows $j] - $pad_half}] \
            [expr {$middle + 0.5}] [expr {[lindex $rows [expr {$j + 1}]] + $pad_half}]
    }
    return $rows
}
# RD at unit 1's left end, RA at unit 13's right end
set ref_rows [string_array tavref_start_ref_array $y_ref 13 1.17 0.295 right]
# RD at unit 1's left end, RG at unit 10's left end
set rg_rows [string_array tavref_start_rg_array $y_rg 10 0.83 0.125 right]

# rings joined, and the RG ring to VSS
set ref_ring_top [expr {$y_ref + 7.93}]
set rg_ring_bottom [expr {$y_rg - 4.475}]
foreach xt {40.0 160.0} {
    mcon $xt $ref_ring_top
    mcon $xt $rg_ring_bottom
    vwire metal1 $xt $ref_ring_top $rg_ring_bottom 0.23
}

# RD: both strings' first units, down to the RD track
set rd_top [lindex $rg_rows 0]
via12 $x_rd $rd_top
via12 $x_rd [lindex $ref_rows 0]
vwire metal3 $x_rd [track_y RD] $rd_top
via2 $x_rd [track_y RD]
reach RD $x_rd

# RA: the reference string's last unit down to the RA track
set ra_top [lindex $ref_rows end]
via12 $x_ra $ra_top
vwire metal3 $x_ra [track_y RA] $ra_top
via2 $x_ra [track_y RA]
reach RA $x_ra

# RG: RG's last unit down to xmcrr's gates and across to the MIM
set rg_top [lindex $rg_rows end]
via12 $x_rg $rg_top
vwire metal3 $x_rg $y_land $rg_top
via3 $x_rg $y_mim

# MIM
# Top plate RG on metal4, bottom plate VSS on metal3, down to the reference ring beside the
# plate's contacts, where no via2 may sit under the cap.
load tavref_start_cg -silent
place 0 0
set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap w 14
dict set cap l 14
sky130::sky130_fd_pr__cap_mim_m3_1_draw $cap
load tavref_start -silent
box 0 0 0 0
getcell tavref_start_cg child 0 0 parent [um $x_mim] [um $y_mim]
hwire metal4 $y_mim $x_rg [expr {$x_mim - 7.3}] 0.5
mcon [expr {$x_mim + 6.9}] $ref_ring_top
via12 [expr {$x_mim + 6.9}] $ref_ring_top

# TRACK WIRES
foreach net [lsort [array names spans]] {
    set xs [lsort -real $spans($net)]
    set spans($net) [list [lindex $xs 0] [lindex $xs end]]
    hwire metal2 [track_y $net] [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
}
foreach a [array names spans] {
    foreach b [array names spans] {
        if {$a < $b && $track($a) == $track($b)} {
            lassign $spans($a) a1 a2
            lassign $spans($b) b1 b2
            if {$a1 < $b2 + 0.6 && $b1 < $a2 + 0.6} {
                puts stderr "tracks overlap: $a and $b on track $track($a)"
            }
        }
    }
}

# PORTS AND LABELS
proc track_pin {net {kind pin}} {
    global spans
    set x [expr {[lindex $spans($net) 0] + 0.3}]
    set y [track_y $net]
    $kind $net metal2 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
}
track_pin VDDA
pin VSS metal1 [expr {$rail_x1 + 5.0}] [expr {$y_rail - 0.15}] [expr {$rail_x1 + 6.0}] [expr {$y_rail + 0.15}]
track_pin EN
track_pin FSTART
track_pin G
track_pin NG
track_pin CR
track_pin READY
track_pin ENB
track_pin KS net_label

# OUTPUT
file mkdir build/layout
gds write build/layout/tavref_start.gds
quit -noprompt
