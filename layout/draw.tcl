# ==============================================================================
# draw.tcl  Drawing helpers shared by the block layouts
# ==============================================================================

# Distances are in um. Coordinates are snapped to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc draw_box {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# A straight wire from one point to another, with square ends
proc draw_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        draw_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        draw_box $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Vias from metal `from` up to metal `to`, with pads large enough for min area
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 5} {
            draw_box metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            draw_box metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            draw_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            draw_box metal$level [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
            draw_box metal$upper [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
            draw_box via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# A tap strip with contacts and metal 1 along its middle
proc tap_bar {kind x1 y1 x2 y2} {
    draw_box $kind $x1 $y1 $x2 $y2
    draw_box metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    draw_box ${kind}c [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# A tap ring, 1 um wide
proc tap_ring {kind x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}]  $x1 [expr {$y2 - 1}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 1}] $y2  [expr {$x2 - 1}] $y1 $x2 $y2] {
        tap_bar $kind $a $b $c $d
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Each generator runs once in a scratch cell, and its cell is then placed by
# origin as often as needed. No helper may reuse the name of a Magic command,
# because the generators call those.
proc make_device {type args} {
    load fw_scratch
    box 0 0 0 0
    set before [cellname list children fw_scratch]
    magic::gencell sg13g2::$type unit[llength $before] {*}$args
    foreach child [cellname list children fw_scratch] {
        if {[lsearch $before $child] < 0} {return $child}
    }
}

proc place_cell {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}
