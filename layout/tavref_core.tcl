# The generators misplace the inner fingers of a long-channel nf=4 device under magicrc's
# lambda snap (fingers 2 and 3 merge over their shared contact), so draw on the internal grid.
units internal
snap internal

source [file join [file dirname [info script]] draw.tcl]

# Resistor geometry, from the res_high_po_0p69 generator: units on a 1.17 um pitch, end pads on
# metal1 0.59 wide from 0.025 to 2.13 um beyond the body, guard ring 2.64 um beyond it.
set res_pitch 1.17
set pad_half 0.295
proc pad_near {length} { return [expr {($length - 0.16) / 2.0 + 0.025}] }
proc pad_far {length} { return [expr {($length - 0.16) / 2.0 + 2.13}] }
proc ring_near {length} { return [expr {($length - 0.16) / 2.0 + 2.64}] }

proc resistor_array {units length} {
    set r [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set r l $length
    dict set r nx $units
    sky130::sky130_fd_pr__res_high_po_0p69_draw $r
}

# LOAD STRINGS
# Long series strings drawn upright in their own cells, then turned a quarter left into the core.
# Unit 1's top end is VSS, tied to the guard ring on li; the last unit's top end is the terminal.
proc load_string {cell units length} {
    global res_pitch pad_half
    load $cell -silent
    place 0 0
    resistor_array $units $length
    set near [pad_near $length]
    set far [pad_far $length]
    set middle [expr {($near + $far) / 2.0}]
    for {set unit 1} {$unit < $units} {incr unit} {
        set x [expr {($unit - ($units + 1) / 2.0) * $res_pitch}]
        set y [expr {$unit % 2 ? -$middle : $middle}]
        rect metal1 [expr {$x - $pad_half}] [expr {$y - 0.5}] [expr {$x + $res_pitch + $pad_half}] [expr {$y + 0.5}]
    }
    set x [expr {(1 - ($units + 1) / 2.0) * $res_pitch}]
    rect locali [expr {$x - 0.345}] [expr {$far - 0.1}] [expr {$x + 0.345}] [expr {[ring_near $length] + 0.17}]
}

load_string tavref_core_top_load 48 200
load_string tavref_core_ptat_load 10 48

# PAIR CELLS
# The generators draw at the cell origin, so each device kind is its own cell, placed by instance.
# Gate heads are joined on metal1, the bottom ring is contacted at each source column (the
# parent's source wire then ties the well to that source), and the drains get a via to metal2.
proc pair_device {cell fingers} {
    load $cell -silent
    place 0 0
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w 15
    dict set p l 8
    dict set p nf $fingers
    dict set p botc 0
    sky130::sky130_fd_pr__pfet_01v8_draw $p
}

pair_device tavref_core_pair_unit 4
rect metal1 -16.415 7.525 16.415 7.755
foreach offset {-16.58 0 16.58} {
    mcon $offset -8.155
}
foreach offset {-8.29 8.29} {
    via1 $offset 6.6
}

# dummy: gate to its own ring, both columns to the bottom ring
pair_device tavref_core_pair_dummy 1
vwire metal1 0 7.6 8.2
mcon 0 8.155
foreach offset {-4.145 4.145} {
    mcon $offset -8.155
}

# RESISTOR ARRAY CELL
load tavref_core_array -silent
place 0 0
resistor_array 65 9.5

load tavref_core -silent

# FLOORPLAN
# Pair row on top with its buses, the matched resistor array below it with the PTAT load and the
# junction beside it, the top load across the bottom. VSS runs down the left edge on metal2.
set left 2.0
set well_gap 1.5
set pair_y 93.0
set array_x 40.5
set array_y 67.8
set top_load_x [expr {$left + 102.77}]
set top_load_y 29.0
set ptat_x 108.8
set ptat_y $array_y
set junction_x 138.0
set vd_y [expr {$array_y + 8.2}]
set junction_y [expr {$vd_y - 1.99}]
set spine_x 0.7

# PAIR
# 1:4 in one row, M1 at the centre and the M2 units two a side, with an off dummy at each end.
# Each device sits in its own n-well and guard ring, tied to its own source on the ring's
# bottom side: M1 and the dummies at VDDA, the M2 units at S2.
set row {dummy_left m2a m2b m1 m2c m2d dummy_right}
set source_bus {dummy_left VDDA m2a S2 m2b S2 m1 VDDA m2c S2 m2d S2 dummy_right VDDA}
set drain_track {m2a D2 m2b D2 m1 D1 m2c D2 m2d D2}

set vdda_bus_y [expr {$pair_y - 10.0}]
set s2_bus_y [expr {$pair_y - 11.3}]
set tap_y [expr {$pair_y - 12.7}]
set gate_bus_y [expr {$pair_y + 9.3}]
set track_y(D1) [expr {$pair_y + 10.6}]
set track_y(D2) [expr {$pair_y + 11.8}]
set bus_y(VDDA) $vdda_bus_y
set bus_y(S2) $s2_bus_y

set x $left
set gate_left {}
set gate_right {}
set s2_left {}
set s2_right {}
set track_left(D1) {}
set track_right(D1) {}
set track_left(D2) {}
set track_right(D2) {}
foreach device $row {
    if {[string match dummy* $device]} {
        set cell tavref_core_pair_dummy
        set half 4.98
        set sources {-4.145 4.145}
        set drains {}
    } else {
        set cell tavref_core_pair_unit
        set half 17.415
        set sources {-16.58 0 16.58}
        set drains {-8.29 8.29}
    }
    set cx [expr {$x + $half}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $cx] [um $pair_y]
    set bus [dict get $source_bus $device]

    # sources to their bus
    foreach offset $sources {
        set sx [expr {$cx + $offset}]
        vwire metal1 $sx [expr {$pair_y - 7.6}] $bus_y($bus) 0.23
        via1 $sx $bus_y($bus)
        if {$bus eq "S2"} {
            if {$s2_left eq "" || $sx < $s2_left} { set s2_left $sx }
            if {$s2_right eq "" || $sx > $s2_right} { set s2_right $sx }
        }
    }

    if {![string match dummy* $device]} {
        # gate out to the gate bus
        foreach offset {-12.435 12.435} {
            set gx [expr {$cx + $offset}]
            vwire metal1 $gx [expr {$pair_y + 7.6}] [expr {$gate_bus_y + 0.2}]
            if {$gate_left eq "" || $gx < $gate_left} { set gate_left $gx }
            if {$gate_right eq "" || $gx > $gate_right} { set gate_right $gx }
        }

        # drains up on metal2 to their metal3 track
        set track [dict get $drain_track $device]
        foreach offset $drains {
            set dx [expr {$cx + $offset}]
            vwire metal2 $dx [expr {$pair_y + 6.5}] [expr {$track_y($track) + 0.2}]
            via2 $dx $track_y($track)
            if {$track_left($track) eq "" || $dx < $track_left($track)} { set track_left($track) $dx }
            if {$track_right($track) eq "" || $dx > $track_right($track)} { set track_right($track) $dx }
        }
    }
    set x [expr {$cx + $half + $well_gap}]
}
set row_right [expr {$x - $well_gap}]

# PAIR BUSES
hwire metal1 $gate_bus_y [expr {$gate_left - 0.15}] [expr {$gate_right + 0.15}] 0.4
foreach track {D1 D2} {
    hwire metal3 $track_y($track) [expr {$track_left($track) - 0.2}] [expr {$track_right($track) + 0.2}] 0.4
}
hwire metal2 $vdda_bus_y $left $row_right 0.5

# SUBSTRATE TAP
# A p+ strip under the pair row's buses, on li, joined to VSS at the left edge.
box [um $left] [um [expr {$tap_y - 0.085}]] [um $row_right] [um [expr {$tap_y + 0.085}]]
sky130::subconn_draw
mcon [expr {$left + 0.3}] $tap_y
hwire metal1 $tap_y $spine_x [expr {$left + 0.3}]
via1 $spine_x $tap_y

# MATCHED RESISTOR ARRAY
# 65 like units in one row: an end dummy each side, the 8 units of R at equal spacings about the
# centre (mirror pairs 4 and 58, 12 and 50, 20 and 42, 27 and 35 of the 63 active places), and
# the 55 string units in order between them. The string snakes from T15 at the bottom of its
# first unit to VD at the top of its last; R snakes from VDDA to S2 on its own tracks.
set r_places {4 12 20 27 35 42 50 58}
set kinds {}
lappend kinds dummy
for {set active 0} {$active < 63} {incr active} {
    lappend kinds [expr {[lsearch $r_places $active] >= 0 ? "r" : "s"}]
}
lappend kinds dummy
box 0 0 0 0
getcell tavref_core_array child 0 0 parent [um $array_x] [um $array_y]

set string_places {}
set r_units {}
for {set place 0} {$place < 65} {incr place} {
    switch [lindex $kinds $place] {
        s { lappend string_places $place }
        r { lappend r_units $place }
    }
}

proc unit_x {place} {
    global array_x res_pitch
    return [expr {$array_x + ($place - 32) * $res_pitch}]
}

set pad_middle [expr {([pad_near 9.5] + [pad_far 9.5]) / 2.0}]
set pad_edge [pad_far 9.5]
set array_ring [ring_near 9.5]
proc side_y {side offset} {
    global array_y
    return [expr {$side eq "top" ? $array_y + $offset : $array_y - $offset}]
}

# dummies tied to the ring at both ends
foreach place {0 64} {
    set ux [unit_x $place]
    foreach side {top bottom} {
        rect locali [expr {$ux - 0.345}] [expr {min([side_y $side 6.73], [side_y $side [expr {$array_ring + 0.17}]])}] \
            [expr {$ux + 0.345}] [expr {max([side_y $side 6.73], [side_y $side [expr {$array_ring + 0.17}]])}]
    }
}

# string: junction k joins units k and k+1, at the top for odd k; taps T14..T0 are junctions 1..15
set string_units [llength $string_places]
for {set k 1} {$k < $string_units} {incr k} {
    set here [lindex $string_places [expr {$k - 1}]]
    set next [lindex $string_places $k]
    set side [expr {$k % 2 ? "top" : "bottom"}]
    set y [side_y $side $pad_middle]
    if {$next - $here == 1} {
        rect metal1 [expr {[unit_x $here] - $pad_half}] [expr {$y - 0.5}] [expr {[unit_x $next] + $pad_half}] [expr {$y + 0.5}]
    } else {
        # over an R unit on metal2
        via1 [unit_x $here] $y
        via1 [unit_x $next] $y
        hwire metal2 $y [unit_x $here] [unit_x $next] 0.36
    }
    if {$k <= 15} {
        set ux [unit_x $here]
        set stub_end [side_y $side 8.6]
        vwire metal1 $ux [side_y $side $pad_edge] $stub_end
        pin T[expr {15 - $k}] metal1 [expr {$ux - 0.15}] [expr {min($stub_end, [side_y $side 7.7])}] \
            [expr {$ux + 0.15}] [expr {max($stub_end, [side_y $side 7.7])}]
    }
}

# R: unit i joins unit i+1 at the bottom for odd i, on a metal2 track outside the ring
set r_track 9.6
for {set i 1} {$i < [llength $r_units]} {incr i} {
    set here [unit_x [lindex $r_units [expr {$i - 1}]]]
    set next [unit_x [lindex $r_units $i]]
    set side [expr {$i % 2 ? "bottom" : "top"}]
    set y [side_y $side $r_track]
    foreach ux [list $here $next] {
        vwire metal1 $ux [side_y $side $pad_edge] $y
        via1 $ux $y
    }
    hwire metal2 $y $here $next 0.36
}

# R's top end up to VDDA, crossing the S2 bus on metal3
set r_first [unit_x [lindex $r_units 0]]
set stack_y [expr {$pair_y - 13.6}]
vwire metal1 $r_first [side_y top $pad_edge] $stack_y
via1 $r_first $stack_y
via2 $r_first $stack_y
vwire metal3 $r_first $stack_y $vdda_bus_y
via2 $r_first $vdda_bus_y

# R's bottom end, S2, up to the S2 bus
set r_last [unit_x [lindex $r_units end]]
vwire metal1 $r_last [side_y top $pad_edge] $s2_bus_y
via1 $r_last $s2_bus_y
hwire metal2 $s2_bus_y [expr {min($s2_left, $r_last)}] [expr {max($s2_right, $r_last)}] 0.5

# ring to VSS on both sides
mcon [expr {[unit_x 0] - 0.825 - 0.085}] $array_y
hwire metal1 $array_y $spine_x [expr {[unit_x 0] - 0.91}]
via1 $spine_x $array_y

# TOP LOAD
getcell tavref_core_top_load child 0 0 parent [um $top_load_x] [um $top_load_y] 270
set load_ring_top [expr {$top_load_y + 23.5 * $res_pitch + 0.91}]
set load_ring_left [expr {$top_load_x - [ring_near 200] - 0.085}]

# T15: the string's first unit straight down onto the top load's terminal pad
set t15_x [unit_x [lindex $string_places 0]]
set t15_y [expr {$top_load_y + 23.5 * $res_pitch}]
vwire metal1 $t15_x [side_y bottom $pad_edge] [expr {$t15_y - 0.2}]
pin T15 metal1 [expr {$t15_x - 0.15}] [side_y bottom 8.6] [expr {$t15_x + 0.15}] [side_y bottom 7.7]

mcon $load_ring_left $top_load_y
hwire metal1 $top_load_y $spine_x $load_ring_left
via1 $spine_x $top_load_y

# array ring to the top load's ring, right of the taps and tracks
set strap_x [unit_x 64]
mcon $strap_x [side_y bottom [expr {$array_ring + 0.085}]]
mcon $strap_x $load_ring_top
vwire metal1 $strap_x $load_ring_top [side_y bottom [expr {$array_ring + 0.085}]]

# PTAT LOAD
getcell tavref_core_ptat_load child 0 0 parent [um $ptat_x] [um $ptat_y] 270
set ptat_end [expr {$ptat_x - [pad_far 48]}]
set ptat_pad_y [expr {$ptat_y + 4.5 * $res_pitch}]
pin VPTAT metal1 $ptat_end [expr {$ptat_pad_y - 0.25}] [expr {$ptat_end + 1.0}] [expr {$ptat_pad_y + 0.25}]
set ptat_ring_bottom [expr {$ptat_y - 4.5 * $res_pitch - 0.91}]
mcon [expr {$ptat_x + 10.0}] $ptat_ring_bottom
mcon [expr {$ptat_x + 10.0}] $load_ring_top
vwire metal1 [expr {$ptat_x + 10.0}] $load_ring_top $ptat_ring_bottom

# JUNCTION
# Q1's base and collector both at VSS: li bridges across the gap between the two rings.
getcell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 child 0 0 parent [um $junction_x] [um $junction_y]
foreach bridge {{0.6 1.0} {2.98 3.38}} {
    rect locali [expr {$junction_x + [lindex $bridge 0]}] [expr {$junction_y + 1.8}] [expr {$junction_x + [lindex $bridge 1]}] [expr {$junction_y + 2.18}]
}
set collector_x [expr {$junction_x + 1.99}]
mcon $collector_x [expr {$junction_y + 0.38}]
mcon $collector_x $load_ring_top
vwire metal1 $collector_x $load_ring_top [expr {$junction_y + 0.38}]

# VD: the string's last unit across to the emitter
set vd_x [unit_x [lindex $string_places end]]
vwire metal1 $vd_x [side_y top $pad_edge] [expr {$vd_y + 0.15}]
hwire metal1 $vd_y $vd_x [expr {$junction_x + 1.99}]
pin VD metal1 [expr {$vd_x + 1.0}] [expr {$vd_y - 0.15}] [expr {$vd_x + 2.0}] [expr {$vd_y + 0.15}]

# VSS SPINE AND LABELS
vwire metal2 $spine_x [expr {$top_load_y - 0.3}] [expr {$tap_y + 0.3}] 0.8
pin VSS metal2 [expr {$spine_x - 0.4}] [expr {$array_y - 1.0}] [expr {$spine_x + 0.4}] [expr {$array_y + 1.0}]
pin VDDA metal2 $left [expr {$vdda_bus_y - 0.25}] [expr {$left + 2.0}] [expr {$vdda_bus_y + 0.25}]
net_label S2 metal2 [expr {$r_last - 1.0}] [expr {$s2_bus_y - 0.25}] [expr {$r_last + 1.0}] [expr {$s2_bus_y + 0.25}]
pin G metal1 $gate_left [expr {$gate_bus_y - 0.2}] [expr {$gate_left + 2.0}] [expr {$gate_bus_y + 0.2}]
foreach track {D1 D2} {
    pin $track metal3 $track_left($track) [expr {$track_y($track) - 0.2}] [expr {$track_left($track) + 2.0}] [expr {$track_y($track) + 0.2}]
}

# OUTPUT
file mkdir build/layout
gds write build/layout/tavref_core.gds
quit -noprompt
