units internal
snap internal

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
# Each generator device is its own cell, without a guard ring: the PMOS share one n-well on VDDA
# with a tap strip along the top, the NMOS a substrate tap strip along the bottom. The gate heads
# face the channel between the rows in the select gating, and face out of it in the switches.
proc mos_cell {cell kind w l nf topc botc} {
    load $cell -silent
    place 0 0
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
}

mos_cell tavref_tmux_gate_p pfet 1 0.5 1 0 1
mos_cell tavref_tmux_gate_n nfet 1 0.5 1 1 0
mos_cell tavref_tmux_inv_n nfet 0.5 0.5 1 1 0
# V_d switch: the NMOS in six 5 um fingers, its gates joined below
mos_cell tavref_tmux_sd_n nfet 5 0.5 6 0 1
mos_cell tavref_tmux_sd_p pfet 2 0.15 1 1 0
mos_cell tavref_tmux_sp_n nfet 2 0.5 1 0 1
mos_cell tavref_tmux_sp_p pfet 1 0.15 1 1 0
mos_cell tavref_tmux_sr_n nfet 2 0.5 1 0 1
# VREF switch: the PMOS in six 4 um fingers, whose gate heads the generator alternates
mos_cell tavref_tmux_sr_p pfet 4 0.15 6 1 1

load tavref_tmux_riso -silent
place 0 0
set r [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set r l 7.5
sky130::sky130_fd_pr__res_high_po_0p69_draw $r

load tavref_tmux -silent

# FLOORPLAN
# PMOS row above, NMOS row below, a channel between them. On the left the select gating, three
# cells of a NAND (select and EN) and an inverter; on the right the three switches onto VTEST,
# the V_d switch last, beside the VTEST pin. The gating's outputs run to the switch gates on
# metal2 lines above the PMOS row (the PMOS gates) and below the NMOS row (the NMOS gates), so
# no select line enters the channel where VTEST and the inputs are joined. Riso lies under the
# rows.
set n_top 11.0
set p_bottom 14.6
set level_in 11.8
set level_test 12.8
set vss_y 3.0
set vdda_y 21.6
set top_y 22.1
set b_line(REF) 19.8
set b_line(PTAT) 20.3
set b_line(VD) 20.8
set on_line(REF) 4.9
set on_line(PTAT) 4.4
set on_line(VD) 3.9
set s_line(VD) 11.8
set s_line(PTAT) 12.45
set s_line(VREF) 13.1
set en_line 13.75
set left 0.4
set cell_x0 2.0
set cell_pitch 5.2
set dev_pitch 1.6
set ref_x 19.5
set ptat_x 23.5
set vd_x 28.0
set riso_y 1.2

# SELECT GATING
# Per cell, left to right: the PMOS and NMOS on the select, on EN, and the inverter. B (the NAND)
# drives the switch's PMOS and the inverter; ON drives the switch's NMOS.
set p_y [expr {$p_bottom + 0.32}]
set n_y [expr {$n_top - 0.345}]
set inv_n_y [expr {$n_top - 0.095}]
set cells {VD SVD PTAT SPTAT REF SVREF}
set k 0
foreach {channel select} $cells {
    set x0 [expr {$cell_x0 + $k * $cell_pitch}]
    set x1 [expr {$x0 + $dev_pitch}]
    set x2 [expr {$x1 + $dev_pitch}]
    foreach x [list $x0 $x1 $x2] {
        box 0 0 0 0
        getcell tavref_tmux_gate_p child 0 0 parent [um $x] [um $p_y]
    }
    foreach x [list $x0 $x1] {
        box 0 0 0 0
        getcell tavref_tmux_gate_n child 0 0 parent [um $x] [um $n_y]
    }
    box 0 0 0 0
    getcell tavref_tmux_inv_n child 0 0 parent [um $x2] [um $inv_n_y]

    # gates joined across the channel
    foreach x [list $x0 $x1 $x2] {
        vwire metal1 $x [expr {$n_top + 0.16}] [expr {$p_bottom - 0.435}] 0.23
    }
    set s_y $s_line([string range $select 1 end])
    via1 [expr {$x0 - 0.1}] $s_y
    via2 [expr {$x0 - 0.1}] $s_y
    via1 $x1 $en_line
    via2 $x1 $en_line

    # VDDA: the select PMOS's left, the EN PMOS's right and the inverter PMOS's left, up to the rail
    foreach x [list [expr {$x0 - 0.395}] [expr {$x1 + 0.395}] [expr {$x2 - 0.395}]] {
        vwire metal1 $x [expr {$p_y + 0.68}] $vdda_y 0.23
    }

    # B: the two NAND PMOS joined above the row, up to its line, down to the select NMOS, across
    # to the inverter's gate
    set b_top [expr {$p_y + 0.93}]
    hwire metal1 $b_top [expr {$x0 + 0.28}] [expr {$x1 - 0.28}] 0.23
    foreach x [list [expr {$x0 + 0.395}] [expr {$x1 - 0.395}]] {
        vwire metal1 $x [expr {$p_y + 0.68}] $b_top 0.23
    }
    set b_mid [expr {($x0 + $x1) / 2.0}]
    vwire metal1 $b_mid $b_top $b_line($channel) 0.23
    via1 $b_mid $b_line($channel)
    lappend b_from($channel) $b_mid
    set b_x [expr {$x0 + 0.395}]
    via1 $b_x [expr {$p_y + 0.1}]
    via1 $b_x [expr {$n_y + 0.05}]
    vwire metal2 $b_x [expr {$n_y - 0.13}] [expr {$p_y + 0.28}] 0.26
    set b_y [expr {$s_y == $s_line(PTAT) ? $s_line(VD) : $s_line(PTAT)}]
    hwire metal2 $b_y $b_x [expr {$x2 - 0.05}] 0.26
    via1 [expr {$x2 - 0.05}] $b_y

    # G: the NAND's NMOS in series, joined below the row
    set g_y [expr {$n_y - 1.055}]
    hwire metal1 $g_y [expr {$x0 - 0.51}] [expr {$x1 - 0.28}] 0.23
    foreach x [list [expr {$x0 - 0.395}] [expr {$x1 - 0.395}]] {
        vwire metal1 $x [expr {$n_y - 0.655}] $g_y 0.23
    }

    # VSS: the EN NMOS's right and the inverter NMOS's left, down to the rail
    foreach x [list [expr {$x1 + 0.395}] [expr {$x2 - 0.395}]] {
        vwire metal1 $x [expr {$n_top - 0.5}] $vss_y 0.23
    }

    # ON: the inverter's outputs joined on metal2, down to its line
    set on_x [expr {$x2 + 0.395}]
    via1 $on_x [expr {$p_y + 0.1}]
    via1 $on_x [expr {$n_top - 0.25}]
    vwire metal2 $on_x [expr {$n_top - 0.38}] [expr {$p_y + 0.28}] 0.26
    vwire metal1 $on_x [expr {$n_top - 0.5}] $on_line($channel) 0.23
    via1 $on_x $on_line($channel)
    lappend on_from($channel) $on_x
    incr k
}

# INPUT LINES
# The select pins and EN come in from the left edge on metal3 along the channel.
foreach select {VD PTAT VREF} {
    set x_end [expr {$cell_x0 + [lsearch {VD PTAT VREF} $select] * $cell_pitch - 0.1}]
    hwire metal3 $s_line($select) $left [expr {$x_end + 0.19}]
    pin S$select metal3 $left [expr {$s_line($select) - 0.15}] [expr {$left + 0.6}] [expr {$s_line($select) + 0.15}]
}
hwire metal3 $en_line $left [expr {$cell_x0 + 2 * $cell_pitch + $dev_pitch + 0.19}]
pin EN metal3 $left [expr {$en_line - 0.15}] [expr {$left + 0.6}] [expr {$en_line + 0.15}]

# SWITCHES
# In each switch the input side joins on a metal2 bus at level_in, VTEST on one metal1 bar at
# level_test above it that runs to the right edge. The NMOS come up on metal1; the PMOS come
# down, on metal2 where they cross the VTEST bar.

# VREF switch: Riso, then the PMOS 24/0.15 and the NMOS
set sr_y [expr {$p_bottom + 2.0}]
set srn_y [expr {$n_top - 1.155}]
box 0 0 0 0
getcell tavref_tmux_sr_p child 0 0 parent [um $ref_x] [um $sr_y]
box 0 0 0 0
getcell tavref_tmux_sr_n child 0 0 parent [um $ref_x] [um $srn_y]
for {set strip 0} {$strip < 7} {incr strip} {
    set x [expr {$ref_x - 1.44 + 0.48 * $strip}]
    set y [expr {$strip % 2 ? $p_bottom + 0.9 : $p_bottom + 0.4}]
    via1 $x $y
    if {$strip % 2} {
        vwire metal2 $x $level_in [expr {$y + 0.18}] 0.26
    } else {
        vwire metal2 $x [expr {$level_test - 0.18}] [expr {$y + 0.18}] 0.26
        via1 $x $level_test
    }
}
hwire metal2 $level_in [expr {$ref_x - 1.07}] [expr {$ref_x + 1.07}] 0.4
vwire metal1 [expr {$ref_x - 0.395}] [expr {$n_top - 0.2}] $level_in 0.23
via1 [expr {$ref_x - 0.395}] $level_in
vwire metal1 [expr {$ref_x + 0.395}] [expr {$n_top - 0.2}] $level_test 0.23

# its gate: the lower heads joined below and round the left side to the upper ones, up to REFB
set head_low [expr {$sr_y - 2.32}]
set head_high [expr {$sr_y + 2.32}]
rect metal1 [expr {$ref_x - 2.115}] [expr {$head_low - 0.115}] [expr {$ref_x + 0.865}] [expr {$head_low + 0.115}]
rect metal1 [expr {$ref_x - 2.115}] [expr {$head_high - 0.115}] [expr {$ref_x + 1.345}] [expr {$head_high + 0.115}]
vwire metal1 [expr {$ref_x - 2.0}] $head_low $head_high 0.23
vwire metal1 [expr {$ref_x + 0.24}] $head_high $b_line(REF) 0.23
via1 [expr {$ref_x + 0.24}] $b_line(REF)
lappend b_from(REF) [expr {$ref_x + 0.24}]
vwire metal1 $ref_x [expr {$srn_y - 1.12}] $on_line(REF) 0.23
via1 $ref_x $on_line(REF)
lappend on_from(REF) $ref_x

# VPTAT switch
set spp_y [expr {$p_bottom + 0.68}]
set spn_y [expr {$n_top - 1.155}]
box 0 0 0 0
getcell tavref_tmux_sp_p child 0 0 parent [um $ptat_x] [um $spp_y]
box 0 0 0 0
getcell tavref_tmux_sp_n child 0 0 parent [um $ptat_x] [um $spn_y]
via1 [expr {$ptat_x - 0.22}] [expr {$p_bottom + 0.25}]
vwire metal2 [expr {$ptat_x - 0.22}] $level_in [expr {$p_bottom + 0.43}] 0.26
vwire metal1 [expr {$ptat_x + 0.22}] $level_test $p_bottom 0.23
vwire metal1 [expr {$ptat_x - 0.395}] [expr {$n_top - 0.2}] $level_in 0.23
via1 [expr {$ptat_x - 0.395}] $level_in
vwire metal1 [expr {$ptat_x + 0.395}] [expr {$n_top - 0.2}] $level_test 0.23
hwire metal2 $level_in [expr {$ptat_x - 0.95}] [expr {$ptat_x - 0.09}] 0.4
vwire metal1 $ptat_x [expr {$spp_y + 0.64}] $b_line(PTAT) 0.23
via1 $ptat_x $b_line(PTAT)
lappend b_from(PTAT) $ptat_x
vwire metal1 $ptat_x [expr {$spn_y - 1.12}] $on_line(PTAT) 0.23
via1 $ptat_x $on_line(PTAT)
lappend on_from(PTAT) $ptat_x

# V_d switch: the NMOS's four VTEST sides straight up onto the bar
set sdp_y [expr {$p_bottom + 1.18}]
set sdn_y [expr {$n_top - 2.655}]
box 0 0 0 0
getcell tavref_tmux_sd_p child 0 0 parent [um $vd_x] [um $sdp_y]
box 0 0 0 0
getcell tavref_tmux_sd_n child 0 0 parent [um $vd_x] [um $sdn_y]
for {set strip 0} {$strip < 7} {incr strip} {
    set x [expr {$vd_x - 2.37 + 0.79 * $strip}]
    if {$strip % 2} {
        vwire metal1 $x [expr {$n_top - 0.2}] $level_in 0.23
        via1 $x $level_in
    } else {
        vwire metal1 $x [expr {$n_top - 0.2}] $level_test 0.23
    }
}
hwire metal2 $level_in [expr {$vd_x - 1.71}] [expr {$vd_x + 1.71}] 0.4
via1 [expr {$vd_x - 0.22}] [expr {$p_bottom + 0.25}]
vwire metal2 [expr {$vd_x - 0.22}] $level_in [expr {$p_bottom + 0.43}] 0.26
vwire metal1 [expr {$vd_x + 0.22}] $level_test $p_bottom 0.23
vwire metal1 $vd_x [expr {$sdp_y + 1.14}] $b_line(VD) 0.23
via1 $vd_x $b_line(VD)
lappend b_from(VD) $vd_x
set sdn_heads [expr {$sdn_y - 2.62}]
hwire metal1 $sdn_heads [expr {$vd_x - 2.205}] [expr {$vd_x + 2.205}] 0.23
vwire metal1 $vd_x $sdn_heads $on_line(VD) 0.23
via1 $vd_x $on_line(VD)
lappend on_from(VD) $vd_x

# VTEST bar and pin
set right [expr {$vd_x + 3.4}]
hwire metal1 $level_test [expr {$ref_x - 1.57}] $right 0.3
pin VTEST metal1 [expr {$right - 0.6}] [expr {$level_test - 0.15}] $right [expr {$level_test + 0.15}]

# GATE LINES
foreach channel {VD PTAT REF} {
    hwire metal2 $b_line($channel) [expr {[lindex $b_from($channel) 0] - 0.13}] [expr {[lindex $b_from($channel) 1] + 0.13}] 0.26
    hwire metal2 $on_line($channel) [expr {[lindex $on_from($channel) 0] - 0.13}] [expr {[lindex $on_from($channel) 1] + 0.13}] 0.26
}

# INPUT PINS
# V_d and VPTAT up to the top edge on metal3; Riso's far end is the VREF pin.
foreach {name x} [list VD [expr {$vd_x + 1.2}] VPTAT [expr {$ptat_x - 0.8}]] {
    via2 $x $level_in
    vwire metal3 $x $level_in $top_y
    pin $name metal3 [expr {$x - 0.15}] [expr {$top_y - 0.5}] [expr {$x + 0.15}] $top_y
}

set pad_middle [expr {((7.5 - 0.16) / 2.0 + 0.025 + (7.5 - 0.16) / 2.0 + 2.13) / 2.0}]
set riso_x [expr {$ref_x - $pad_middle}]
box 0 0 0 0
getcell tavref_tmux_riso child 0 0 parent [um $riso_x] [um $riso_y] 90
mcon $riso_x [expr {$riso_y + 0.91}]
vwire metal1 $riso_x [expr {$riso_y + 0.91}] $vss_y 0.23
via1 $ref_x $riso_y
via2 $ref_x $riso_y
vwire metal3 $ref_x $riso_y $level_in
via2 $ref_x $level_in
set vref_x [expr {$riso_x - $pad_middle}]
pin VREF metal1 [expr {$vref_x - 0.295}] [expr {$riso_y - 0.25}] [expr {$vref_x + 0.295}] [expr {$riso_y + 0.25}]

# WELL, TAPS AND RAILS
set row_right [expr {$vd_x + 1.2}]
rect nwell $left [expr {$p_bottom - 0.9}] $row_right [expr {$vdda_y + 0.4}]
box [um [expr {$left + 0.4}]] [um [expr {$vdda_y - 0.085}]] [um [expr {$row_right - 0.4}]] [um [expr {$vdda_y + 0.085}]]
paint nsc
rect locali [expr {$left + 0.32}] [expr {$vdda_y - 0.085}] [expr {$row_right - 0.32}] [expr {$vdda_y + 0.085}]
rect nsd [expr {$left + 0.28}] [expr {$vdda_y - 0.21}] [expr {$row_right - 0.28}] [expr {$vdda_y + 0.21}]
hwire metal1 $vdda_y [expr {$left + 0.4}] [expr {$row_right - 0.4}] 0.3
for {set x [expr {$left + 0.8}]} {$x < $row_right - 0.6} {set x [expr {$x + 1.0}]} {
    mcon $x $vdda_y
}
pin VDDA metal1 [expr {$left + 0.4}] [expr {$vdda_y - 0.15}] [expr {$left + 1.4}] [expr {$vdda_y + 0.15}]

box [um [expr {$left + 0.4}]] [um [expr {$vss_y - 0.085}]] [um [expr {$right - 0.4}]] [um [expr {$vss_y + 0.085}]]
sky130::subconn_draw
hwire metal1 $vss_y [expr {$left + 0.4}] [expr {$right - 0.4}] 0.3
for {set x [expr {$left + 0.8}]} {$x < $right - 0.6} {set x [expr {$x + 1.0}]} {
    mcon $x $vss_y
}
pin VSS metal1 [expr {$left + 0.4}] [expr {$vss_y - 0.15}] [expr {$left + 1.4}] [expr {$vss_y + 0.15}]

# OUTPUT
file mkdir build/layout
gds write build/layout/tavref_tmux.gds
quit -noprompt
