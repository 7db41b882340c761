units internal
snap internal

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
# Each generator device is its own cell, placed by instance. No guard rings: the tree's PMOS share
# one n-well on VDDT with a tap strip below them, the NMOS one substrate tap strip above them.
proc mos_cell {cell kind w l nf} {
    load $cell -silent
    place 0 0
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
}

# Gate units: PMOS 8/0.15 as two 4 um fingers, whose gate heads the generator alternates (the
# first finger's below, the second's above); NMOS 1/0.15 with its head below.
mos_cell tavref_trim_gate_p pfet 4 0.15 2
mos_cell tavref_trim_gate_n nfet 1 0.15 1
mos_cell tavref_trim_inv_p pfet 1 0.5 1
mos_cell tavref_trim_inv_n nfet 0.5 0.5 1

# FILTER RESISTOR
# Ten 200 um units in one array, drawn upright and turned a quarter right into the block: the
# units' upper ends land on the right, unit 10 on top. Unit 1's end is VDDA and unit 10's VDDT,
# both on the right; the other ends join in pairs.
set res_pitch 1.17
set pad_half 0.295
set res_length 200
set pad_near [expr {($res_length - 0.16) / 2.0 + 0.025}]
set pad_far [expr {($res_length - 0.16) / 2.0 + 2.13}]
set pad_middle [expr {($pad_near + $pad_far) / 2.0}]

load tavref_trim_filter -silent
place 0 0
set r [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set r l $res_length
dict set r nx 10
sky130::sky130_fd_pr__res_high_po_0p69_draw $r
for {set unit 1} {$unit < 10} {incr unit} {
    set x [expr {(5.5 - $unit - 1) * $res_pitch}]
    set y [expr {$unit % 2 ? -$pad_middle : $pad_middle}]
    rect metal1 [expr {$x - $pad_half}] [expr {$y - 0.5}] [expr {$x + $res_pitch + $pad_half}] [expr {$y + 0.5}]
}

# FILTER CAPACITOR
load tavref_trim_cap -silent
place 0 0
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 22
dict set c l 22
sky130::sky130_fd_pr__cap_mim_m3_1_draw $c

load tavref_trim -silent

# FLOORPLAN
# The filter resistor across the bottom; above it, from the left, the tree's single row of gate
# slots with the select inverters at its right end, and the capacitor over the resistor's right
# end. In each slot the NMOS sits above the PMOS; the select lines run in a channel below the
# PMOS row and the taps enter from the top edge, so that a tap or VSEL line meets no select line
# but its own gate's.
set res_x 102.855
set res_y 6.385
set ring_top [expr {$res_y + 6.175}]
set row_y 20.0
set nmos_dy 3.55
set n_y [expr {$row_y + $nmos_dy}]
set ntap_y [expr {$row_y - 2.9}]
set ptap_y [expr {$row_y + 4.75}]
set top_y [expr {$row_y + 5.3}]
set slot_x0 3.0
set slot_pitch 3.4
set stub_dx 1.4
set vss_x 0.7
set cap_x 191.07
set cap_y 12.6
set vddt_x 204.2
set stack_x 205.1

proc slot_x {slot} {
    global slot_x0 slot_pitch
    return [expr {$slot_x0 + $slot * $slot_pitch}]
}

# select channel: eight lines on metal2, top to bottom
set lines {C0 C0B C1 C1B C2 C2B C3 C3B}
set index 0
foreach line $lines {
    set line_y($line) [expr {$row_y - 3.65 - 0.5 * $index}]
    incr index
}

# data tracks on metal3 over the row, one for each level of inner node
set track_dy(PAIR) 0.0
set track_dy(QUAD) 0.9
set track_dy(HALF) 1.8

# TREE ORDER
# The subtree under a node: its first child's subtree, the gates from both children, the
# second child's subtree. Taps then come in order, each node's gates sit together, and the two
# gates onto VSEL meet in the middle of the row.
set level_net {T PAIR QUAD HALF VSEL}
proc subtree {level index} {
    if {$level == 0} { return {} }
    set first [expr {2 * $index}]
    set second [expr {$first + 1}]
    set lower [expr {$level - 1}]
    return [concat [subtree $lower $first] [list [list $lower $first] [list $lower $second]] [subtree $lower $second]]
}
set gates [subtree 4 0]

# PLACE THE GATES
# T15 on the left and T0 on the right, the order in which the core's string delivers its taps.
set n_gates [llength $gates]
set points {}
for {set q 0} {$q < $n_gates} {incr q} {
    lassign [lindex $gates $q] level index
    set slot [expr {$n_gates - 1 - $q}]
    set x [slot_x $slot]
    set a_net [lindex $level_net $level]$index
    set upper [expr {$level + 1}]
    set y_net [lindex $level_net $upper]
    if {$upper < 4} { append y_net [expr {$index / 2}] }
    set select C$level
    if {$index % 2} {
        set n_line $select
        set p_line ${select}B
    } else {
        set n_line ${select}B
        set p_line $select
    }

    box 0 0 0 0
    getcell tavref_trim_gate_p child 0 0 parent [um $x] [um $row_y]
    box 0 0 0 0
    getcell tavref_trim_gate_n child 0 0 parent [um [expr {$x - 0.24}]] [um $n_y]

    # PMOS gates: the lower head straight down, the upper one round the right side
    vwire metal1 [expr {$x - 0.24}] [expr {$row_y - 2.3}] $line_y($p_line) 0.23
    via1 [expr {$x - 0.24}] $line_y($p_line)
    rect metal1 [expr {$x + 0.095}] [expr {$row_y + 2.205}] [expr {$x + $stub_dx + 0.115}] [expr {$row_y + 2.435}]
    vwire metal1 [expr {$x + $stub_dx}] [expr {$row_y + 2.435}] $line_y($p_line) 0.23
    via1 [expr {$x + $stub_dx}] $line_y($p_line)

    # NMOS gate round the left side
    rect metal1 [expr {$x - $stub_dx - 0.115}] [expr {$n_y - 0.735}] [expr {$x - 0.095}] [expr {$n_y - 0.505}]
    vwire metal1 [expr {$x - $stub_dx}] [expr {$n_y - 0.505}] $line_y($n_line) 0.23
    via1 [expr {$x - $stub_dx}] $line_y($n_line)

    # A: the NMOS's right side and the PMOS's middle, on one metal2 column
    set a_x [expr {$x - 0.01}]
    via1 $a_x [expr {$n_y + 0.4}]
    via1 $x [expr {$row_y - 0.7}]
    set a_top [expr {$level == 0 ? $top_y : $n_y + 0.58}]
    vwire metal2 $a_x [expr {$row_y - 0.88}] $a_top

    # Y: the NMOS's left side and both outer PMOS sides, joined below the middle's via
    set y_x [expr {$x - 0.47}]
    via1 $y_x [expr {$n_y - 0.1}]
    via1 [expr {$x - 0.48}] [expr {$row_y - 1.3}]
    via1 [expr {$x + 0.48}] [expr {$row_y - 1.3}]
    set y_top [expr {$upper == 4 ? $top_y - 0.45 : $n_y + 0.08}]
    vwire metal2 $y_x [expr {$row_y - 1.45}] $y_top
    hwire metal2 [expr {$row_y - 1.3}] $y_x [expr {$x + 0.48}]

    # tap pins; the inner nodes to their tracks
    if {$level == 0} {
        pin $a_net metal2 [expr {$a_x - 0.15}] [expr {$top_y - 0.5}] [expr {$a_x + 0.15}] $top_y
    } else {
        lappend points $a_net $a_x
    }
    if {$upper < 4} {
        lappend points $y_net $y_x
    } else {
        lappend vsel_x $y_x
    }
}

# DATA TRACKS
foreach {net x} $points {
    lappend net_x($net) $x
}
foreach net [array names net_x] {
    regexp {^([A-Z]+)} $net -> kind
    set y [expr {$row_y + $track_dy($kind)}]
    set xs [lsort -real $net_x($net)]
    foreach x $xs {
        via2 $x $y
    }
    hwire metal3 $y [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}]
}

# VSEL: both gates' Y columns up to a bar under the top edge, the pin at its middle
set vsel_y [expr {$top_y - 0.6}]
hwire metal2 $vsel_y [lindex $vsel_x 0] [lindex $vsel_x 1]
set vsel_mid [expr {([lindex $vsel_x 0] + [lindex $vsel_x 1]) / 2.0}]
vwire metal2 $vsel_mid $vsel_y $top_y
pin VSEL metal2 [expr {$vsel_mid - 0.15}] [expr {$top_y - 0.5}] [expr {$vsel_mid + 0.15}] $top_y

# SELECT INVERTERS
# C0 to C3 come down from the top edge on metal3 beyond the inverters; each inverter drives its
# complement line.
set first_inverter $n_gates
set channel_right [expr {[slot_x [expr {$first_inverter + 3}]] + 2.0}]
for {set k 0} {$k < 4} {incr k} {
    set x [slot_x [expr {$first_inverter + $k}]]
    box 0 0 0 0
    getcell tavref_trim_inv_p child 0 0 parent [um $x] [um $row_y]
    box 0 0 0 0
    getcell tavref_trim_inv_n child 0 0 parent [um $x] [um $n_y]

    # gates to Ck
    vwire metal1 $x [expr {$row_y - 0.6}] $line_y(C$k) 0.23
    via1 $x $line_y(C$k)
    rect metal1 [expr {$x - 1.115}] [expr {$n_y - 0.485}] [expr {$x - 0.23}] [expr {$n_y - 0.255}]
    vwire metal1 [expr {$x - 1.0}] [expr {$n_y - 0.255}] $line_y(C$k) 0.23
    via1 [expr {$x - 1.0}] $line_y(C$k)

    # sources: the PMOS's on li down to the n-well tap, the NMOS's up to the substrate tap
    rect locali [expr {$x - 0.9}] [expr {$row_y + 0.53}] [expr {$x - 0.31}] [expr {$row_y + 0.7}]
    rect locali [expr {$x - 0.9}] $ntap_y [expr {$x - 0.73}] [expr {$row_y + 0.7}]
    rect locali [expr {$x - 0.48}] [expr {$n_y + 0.4}] [expr {$x - 0.31}] $ptap_y

    # drains joined on metal2, then round the right side to CkB
    via1 [expr {$x + 0.395}] [expr {$n_y + 0.15}]
    via1 [expr {$x + 0.395}] [expr {$row_y + 0.2}]
    vwire metal2 [expr {$x + 0.395}] [expr {$row_y + 0.02}] [expr {$n_y + 0.33}]
    rect metal1 [expr {$x + 0.28}] [expr {$row_y + 0.3}] [expr {$x + 1.115}] [expr {$row_y + 0.53}]
    vwire metal1 [expr {$x + 1.0}] [expr {$row_y + 0.53}] $line_y(C${k}B) 0.23
    via1 [expr {$x + 1.0}] $line_y(C${k}B)

    # the input from its pin
    set riser_x [expr {$channel_right + 1.0 + 1.2 * $k}]
    hwire metal2 $line_y(C$k) [expr {$x - 1.1}] [expr {$riser_x + 0.15}]
    via2 $riser_x $line_y(C$k)
    vwire metal3 $riser_x $line_y(C$k) $top_y
    pin C$k metal3 [expr {$riser_x - 0.15}] [expr {$top_y - 0.5}] [expr {$riser_x + 0.15}] $top_y
}

# SELECT LINES
set channel_left [expr {[slot_x 0] - $stub_dx - 0.3}]
foreach line $lines {
    hwire metal2 $line_y($line) $channel_left $channel_right
}

# WELL AND TAPS
set row_left [expr {[slot_x 0] - 1.6}]
set row_right [expr {[slot_x [expr {$first_inverter + 3}]] + 2.4}]
rect nwell $row_left [expr {$row_y - 3.3}] $row_right [expr {$row_y + 2.5}]
box [um [expr {$row_left + 0.4}]] [um [expr {$ntap_y - 0.085}]] [um [expr {$row_right - 0.4}]] [um [expr {$ntap_y + 0.085}]]
paint nsc
rect locali [expr {$row_left + 0.32}] [expr {$ntap_y - 0.085}] [expr {$row_right - 0.32}] [expr {$ntap_y + 0.085}]
rect nsd [expr {$row_left + 0.28}] [expr {$ntap_y - 0.21}] [expr {$row_right - 0.28}] [expr {$ntap_y + 0.21}]
box [um [expr {$vss_x - 0.1}]] [um [expr {$ptap_y - 0.085}]] [um [expr {$row_right - 0.4}]] [um [expr {$ptap_y + 0.085}]]
sky130::subconn_draw

# VSS: the substrate tap strip down the left edge to the resistor's ring
mcon $vss_x $ptap_y
mcon $vss_x $ring_top
vwire metal1 $vss_x $ring_top $ptap_y
pin VSS metal1 [expr {$vss_x - 0.115}] [expr {$row_y - 1.0}] [expr {$vss_x + 0.115}] [expr {$row_y + 1.0}]

# FILTER
box 0 0 0 0
getcell tavref_trim_filter child 0 0 parent [um $res_x] [um $res_y] 90
set pad_x [expr {$res_x + $pad_middle}]
set unit1_y [expr {$res_y - 4.5 * $res_pitch}]
set unit10_y [expr {$res_y + 4.5 * $res_pitch}]
set ring_right [expr {$res_x + 102.645}]
pin VDDA metal1 $pad_x [expr {$unit1_y - 0.25}] [expr {$ring_right + 0.085}] [expr {$unit1_y + 0.25}]

# VDDT: the resistor's top end, the n-well tap and the capacitor's top plate
set vddt_y $ntap_y
mcon [expr {$row_right - 0.6}] $ntap_y
hwire metal1 $vddt_y [expr {$row_right - 0.6}] $stack_x 0.3
vwire metal1 $vddt_x $unit10_y $vddt_y 0.3

# up to metal4 clear of the capacitor's plates
via1 $stack_x $vddt_y
via2 $stack_x $vddt_y
rect metal3 [expr {$stack_x - 0.25}] [expr {$vddt_y - 0.3}] [expr {$stack_x + 0.25}] [expr {$vddt_y + 0.3}]
box [um [expr {$stack_x - 0.2}]] [um [expr {$vddt_y - 0.2}]] [um [expr {$stack_x + 0.2}]] [um [expr {$vddt_y + 0.2}]]
sky130::via3_draw
net_label VDDT metal1 [expr {$row_right + 2.0}] [expr {$vddt_y - 0.15}] [expr {$row_right + 4.0}] [expr {$vddt_y + 0.15}]

box 0 0 0 0
getcell tavref_trim_cap child 0 0 parent [um $cap_x] [um $cap_y] 180
hwire metal4 $vddt_y [expr {$cap_x + 9.0}] [expr {$stack_x + 0.3}] 1.0

# capacitor's bottom plate to the ring, beside its top plate
set plate_x [expr {$cap_x - 11.1}]
mcon $plate_x $ring_top
via1 $plate_x $ring_top
via2 $plate_x $ring_top

# OUTPUT
file mkdir build/layout
gds write build/layout/tavref_trim.gds
quit -noprompt
