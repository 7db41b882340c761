# Drawing primitives shared by the block scripts: boxes, contacts, wires and labels on the
# internal grid, in um. Each block script sources this file after 'units internal'.
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

proc mcon {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# metal1 up to metal3 at one point
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}
