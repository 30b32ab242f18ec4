# ==============================================================================
# fw_bb.tcl  Magic layout of the baseband pair and trim DAC
# ==============================================================================

# Distances are in um. Device origins are those of the kit's generators: the
# gate centre in x, and the diffusion centre less 0.095 um in y.

# ------------------------------------------------------------------------------
# Drawing helpers and kit devices
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Generator vias are off, because the straps below place their own
set mos_options {nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set pair_unit   [make_device sg13_lv_pmos w 10 l 0.5 {*}$mos_options]
set dac_unit    [make_device sg13_lv_pmos w 1 l 10 {*}$mos_options]
set dac_long    [make_device sg13_lv_pmos w 1 l 20 {*}$mos_options]
set switch_unit [make_device sg13_lv_pmos w 1 l 0.3 {*}$mos_options]
set load_unit   [make_device rppd w 0.5 l 35.4 guard 0 bar 0 vias 0]
set load_cap    [make_device cap_cmim w 25.8 l 25.8]

load fw_bb
drc off

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set cx     136.0
set width  310.0
set height 144.5

set y_res  25.0
set y_pair 62.0
set y_long 107.0

set pitch_pair 2.0
set pitch_unit 11.5
set pitch_long 21.5
set pitch_res  1.5

# Trunks on metal 4 beside the DAC, one for each cell and its switch pair
set x_ib_dac [expr {$cx + 133.0}]
set cells    {cell5 cell4 cell3 cell2 cell1 cell0 cellc cellt}
set gates    {{trim5_b trim5} {trim4_b trim4} {trim3_b trim3} {trim2_b trim2}
              {trim1_b trim1} {trim0_b trim0} {ctr_en_b ctr_en} {thr_en_b thr_en}}
foreach net $cells {
    set trunk($net) [expr {$cx + 138.0 + 4.0 * [lsearch $cells $net]}]
}

# Pair channel, shared with the switches' drains
set bus(vdd)   [expr {$y_pair - 6.0}]
set bus(ib_bb) [expr {$y_pair - 7.0}]
set bus(out_p) [expr {$y_pair - 8.0}]
set bus(out_n) [expr {$y_pair - 9.0}]
set bus(det)   [expr {$y_pair + 6.3}]
set bus(ref)   [expr {$y_pair + 7.3}]

set x_ring_left [expr {$cx - 131.5}]

# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------

# Single fingers at the x in xs, sources on vdd. nets gives each finger's
# drain net, or "dummy" for a finger whose every terminal is on vdd. Drain and
# source straps drop on metal 2 to the metal 3 buses {net y ...} below the row.
# The gate bar joins the working fingers and is taken to the ib_dac bus on
# metal 4 from the first of them.
proc unit_row {cell xs y0 l nets buses} {
    array set bus_y $buses
    set reach [expr {$l / 2.0 + 0.19}]
    set strap_top [expr {$y0 + 0.335}]
    set via_y     [expr {$y0 - 0.375}]
    set gate_y    [expr {$y0 + 0.625}]
    set working {}

    foreach x $xs drain $nets {
        place_cell $cell $x $y0
        if {$drain eq "dummy"} {
            set drain vdd
            draw_box metal1 [expr {$x + $l / 2.0 - 0.2}] [expr {$strap_top - 0.3}] \
                [expr {$x + $reach + 0.15}] [expr {$gate_y + 0.105}]
        } else {
            lappend working $x
        }
        foreach {sx net} [list [expr {$x - $reach}] $drain [expr {$x + $reach}] vdd] {
            draw_box via1 [expr {$sx - 0.15}] [expr {$via_y - 0.15}] [expr {$sx + 0.15}] [expr {$via_y + 0.15}]
            draw_wire metal2 0.3 $sx $via_y $sx $bus_y($net)
            via_stack $sx $bus_y($net) 2 3
        }
    }

    set first [lindex $working 0]
    set last  [lindex $working end]
    draw_box metal1 [expr {$first - $l / 2.0 + 0.06}] [expr {$gate_y - 0.105}] \
        [expr {$last + $l / 2.0 - 0.06}] [expr {$gate_y + 0.105}]
    draw_box metal1 [expr {$first - 0.25}] [expr {$gate_y - 0.105}] [expr {$first + 0.25}] [expr {$gate_y + 0.4}]
    set gy [expr {$gate_y + 0.15}]
    via_stack $first $gy 1 4
    draw_wire metal4 0.44 $first $gy $first $bus_y(ib_dac)
    via_stack $first $bus_y(ib_dac) 3 4

    foreach {net y} $buses {
        draw_wire metal3 0.5 [expr {[lindex $xs 0] - $reach}] $y [expr {[lindex $xs end] + $reach}] $y
    }
}

# Positions at a pitch, centred on x
proc spread {x count pitch} {
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
    }
    return $xs
}

# ------------------------------------------------------------------------------
# DAC array
# ------------------------------------------------------------------------------

# The reference diode (R), the binary cells (5 to 0), the centring cell (C)
# and the threshold cell (T) are 1 um wide fingers of one array. Every finger
# has its mate at the point reflection through the array centre, so a linear
# gradient in x or y moves every cell's current by the same fraction. The
# small cells sit at the centre, and R, 5 and 4 are interleaved over the rest
# so that each has the same spread of distances from it. The LSB and the odd
# reference finger take the two centre positions. Two dummies end each row.
#
# C and T are 20 um long, which does not fit the 11.5 um column pitch, so
# they form one row of their own through the array centre. Their centroid
# then lies within 1.2 um (T) and 10.8 um (C) of the reference's, and they
# see the same mean gradient as the cells they are compared with.
set dac_map {
    R54R5R5R4R5R5R4R5R
    5R45RR54R5R5R4R5R5
    R4R5R332012335R45R
    R54R53321R233R5R4R
    5R5R4R5R5R45RR54R5
    R5R4R5R5R4R5R5R45R
}
set long_map TTTTCTTTTT
array set finger_net {R ib_dac 5 cell5 4 cell4 3 cell3 2 cell2 1 cell1 0 cell0 C cellc T cellt}

proc finger_nets {pattern dummies} {
    global finger_net
    set nets [lrepeat $dummies dummy]
    foreach symbol [split $pattern ""] {lappend nets $finger_net($symbol)}
    return [concat $nets [lrepeat $dummies dummy]]
}

proc channel {y nets} {
    set buses {}
    set offset 2.6
    foreach net [concat vdd ib_dac $nets] {
        lappend buses $net [expr {$y - $offset}]
        set offset [expr {$offset + 1.0}]
    }
    return $buses
}

# Rows 2 and 3 hold every cell, so their channels carry eight buses
set row_offsets {30.5 23.0 11.5 -11.5 -23.0 -30.5}
set row_cells   {{cell5 cell4} {cell5 cell4} {cell5 cell4 cell3 cell2 cell1 cell0}
                 {cell5 cell4 cell3 cell2 cell1 cell0} {cell5 cell4} {cell5 cell4}}
set dac_rows {}
foreach pattern $dac_map offset $row_offsets nets $row_cells {
    set y [expr {$y_long + $offset}]
    lappend dac_rows $y [channel $y $nets]
    unit_row $dac_unit [spread $cx 22 $pitch_unit] $y 10 [finger_nets $pattern 2] [channel $y $nets]
}
lappend dac_rows $y_long [channel $y_long {cellt cellc}]
unit_row $dac_long [spread $cx 12 $pitch_long] $y_long 20 [finger_nets $long_map 1] [channel $y_long {cellt cellc}]

# Buses run out to the ring on the left (vdd) or to their trunk on the right
foreach {y buses} $dac_rows {
    foreach {net bus_y} $buses {
        if {$net eq "vdd"} {
            draw_wire metal3 0.5 $x_ring_left $bus_y [expr {$cx - 120}] $bus_y
            via_stack $x_ring_left $bus_y 1 3
        } else {
            set x [expr {$net eq "ib_dac" ? $x_ib_dac : $trunk($net)}]
            draw_wire metal3 0.5 [expr {$cx + 120}] $bus_y $x $bus_y
            via_stack $x $bus_y 3 4
            lappend trunk_top($net) $bus_y
        }
    }
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

# Each cell's pair of switches sits at the foot of its trunk, the n-side
# switch on the left. Sources meet on metal 2 under the trunk, and drains
# drop to the out_n and out_p buses, which the pair shares.
set y_switch $y_pair
set via_y [expr {$y_switch - 0.375}]
set gate_y [expr {$y_switch + 0.625}]
foreach net $cells pair $gates {
    set x $trunk($net)
    foreach side {-1 1} gate $pair drain {out_n out_p} {
        set xg [expr {$x + $side * 1.0}]
        place_cell $switch_unit $xg $y_switch
        draw_box metal1 [expr {$xg - 0.25}] [expr {$gate_y - 0.105}] [expr {$xg + 0.25}] [expr {$gate_y + 0.4}]
        via_stack $xg [expr {$gate_y + 0.15}] 1 3
        draw_wire metal3 0.44 $xg [expr {$gate_y + 0.15}] $xg [expr {$gate_y + 1.0}]
        pin $gate metal3 $xg [expr {$gate_y + 0.9}]
        foreach sx [list [expr {$x + $side * 0.66}] [expr {$x + $side * 1.34}]] {
            draw_box via1 [expr {$sx - 0.15}] [expr {$via_y - 0.15}] [expr {$sx + 0.15}] [expr {$via_y + 0.15}]
        }
        set sx [expr {$x + $side * 1.34}]
        draw_wire metal2 0.3 $sx $via_y $sx $bus($drain)
        via_stack $sx $bus($drain) 2 3
    }
    draw_wire metal2 0.3 [expr {$x - 0.66}] $via_y [expr {$x + 0.66}] $via_y
    via_stack $x $via_y 2 4
    draw_wire metal4 0.6 $x $via_y $x [tcl::mathfunc::max {*}$trunk_top($net)]
}
draw_wire metal4 0.6 $x_ib_dac [tcl::mathfunc::min {*}$trunk_top(ib_dac)] $x_ib_dac [tcl::mathfunc::max {*}$trunk_top(ib_dac)]

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

# XMinn (N) and XMinp (P) alternate as ABBA four times, so both share the
# row's centroid, and a dummy ends the row on each side. Every finger has
# its drain on the left, so the two devices also share their orientation.
set pair_map  NPPNNPPNNPPNNPPN
set pair_xs   [spread $cx 18 $pitch_pair]
set via_y     [expr {$y_pair - 4.875}]
set strap_top [expr {$y_pair + 4.835}]
set gate_y    [expr {$y_pair + 5.125}]
foreach x $pair_xs symbol [split "D${pair_map}D" ""] {
    place_cell $pair_unit $x $y_pair
    switch $symbol {
        N {set drain out_n; set source ib_bb; set gate det}
        P {set drain out_p; set source ib_bb; set gate ref}
        D {set drain vdd;   set source vdd;   set gate ""}
    }
    if {$gate eq ""} {
        draw_box metal1 [expr {$x + 0.05}] [expr {$strap_top - 0.3}] [expr {$x + 0.59}] [expr {$gate_y + 0.105}]
    } else {
        draw_box metal1 [expr {$x - 0.25}] [expr {$gate_y - 0.105}] [expr {$x + 0.25}] [expr {$gate_y + 0.4}]
        via_stack $x [expr {$gate_y + 0.15}] 1 2
        draw_wire metal2 0.3 $x [expr {$gate_y + 0.15}] $x $bus($gate)
        via_stack $x $bus($gate) 2 3
    }
    foreach {sx net} [list [expr {$x - 0.44}] $drain [expr {$x + 0.44}] $source] {
        draw_box via1 [expr {$sx - 0.15}] [expr {$via_y - 0.15}] [expr {$sx + 0.15}] [expr {$via_y + 0.15}]
        draw_wire metal2 0.3 $sx $via_y $sx $bus($net)
        via_stack $sx $bus($net) 2 3
    }
}

set x_first [expr {[lindex $pair_xs 0] - 0.44}]
set x_last  [expr {[lindex $pair_xs end] + 0.44}]
foreach net {det ref ib_bb} {
    draw_wire metal3 0.5 $x_first $bus($net) $x_last $bus($net)
}
draw_wire metal3 0.5 $x_ring_left $bus(vdd) $x_last $bus(vdd)
via_stack $x_ring_left $bus(vdd) 1 3
foreach net {out_p out_n} {
    draw_wire metal3 0.5 $x_first $bus($net) [expr {$trunk(cellt) + 1.34}] $bus($net)
}

# Well, ring and well ties
draw_box nwell [expr {$cx - 132.5}] 50.0 [expr {$cx + 170.5}] 141.0
tap_ring ntap [expr {$cx - 132.0}] 50.5 [expr {$cx + 170.0}] 140.5

# The ring alone leaves the middle rows of the DAC up to 33 um from a well
# tie (LU.a allows 20 um), so four strips cross the array in the channels,
# placed symmetrically about its centre.
foreach offset {17.25 5.75 -5.75 -17.25} {
    set y [expr {$y_long + $offset}]
    tap_bar ntap [expr {$cx - 131.5}] [expr {$y - 0.5}] [expr {$cx + 169.5}] [expr {$y + 0.5}]
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# XRp (P) and XRn (N) are eight equal segments each, ABBA four times, so
# both share the array's centroid, with a dummy segment at each end. Segment
# ends are joined alternately at the top and the bottom, on metal 2 at two
# levels so that the jumpers of one resistor pass over those of the other.
set load_map P[string repeat NNPP 3]NNP
set res_xs [spread $cx 18 $pitch_res]
set head 17.98

proc res_end {x side reach} {
    global y_res head
    set y0 [expr {$y_res + $side * $head}]
    set y1 [expr {$y_res + $side * ($head + $reach)}]
    draw_wire metal1 0.3 $x $y0 $x $y1
    via_stack $x $y1 1 2
    return $y1
}

proc res_jumper {x1 x2 side reach} {
    set y [res_end $x1 $side $reach]
    res_end $x2 $side $reach
    draw_wire metal2 0.4 $x1 $y $x2 $y
}

# Chain order of each resistor's segments, from its out end to vss
foreach symbol {P N} {
    set chain($symbol) {}
    foreach k [lsearch -all [split $load_map ""] $symbol] {
        lappend chain($symbol) [lindex $res_xs [expr {$k + 1}]]
    }
}

# P's bottom jumpers span N's segments and N's top jumpers span P's, so
# those take the outer level
array set level {P,-1 1.7 P,1 0.7 N,-1 0.7 N,1 1.7}
foreach symbol {P N} {
    set xs $chain($symbol)
    for {set k 0} {$k < 7} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        res_jumper [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $side $level($symbol,$side)
    }
}

# Out ends rise to the pair's buses on metal 4, clear of the pair's straps
foreach symbol {P N} net {out_p out_n} {
    set x [lindex $chain($symbol) 0]
    set y [res_end $x 1 2.7]
    via_stack $x $y 2 4
    draw_wire metal4 0.44 $x $y $x $bus($net)
    via_stack $x $bus($net) 3 4
}

# Grounded ends and both ends of the dummies reach the ring on metal 1
foreach {x side} [list [lindex $chain(P) end] 1 [lindex $chain(N) end] 1 \
                       [lindex $res_xs 0] 1 [lindex $res_xs 0] -1 \
                       [lindex $res_xs end] 1 [lindex $res_xs end] -1] {
    draw_wire metal1 0.3 $x [expr {$y_res + $side * $head}] $x [expr {$y_res + $side * 22.0}]
}
foreach x $res_xs {place_cell $load_unit $x $y_res}

# Substrate ring, tied to the guard ring
tap_ring ptap [expr {$cx - 15.5}] [expr {$y_res - 22.5}] [expr {$cx + 15.5}] [expr {$y_res + 22.5}]
draw_wire metal1 0.8 $cx 0.5 $cx [expr {$y_res - 22.0}]

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

# XCp and XCn side by side and wired alike. Top plates are reached on top
# metal 1 from the out buses, and bottom plates go down to the guard ring on
# metal 5.
foreach x [list [expr {$cx + 32.0}] [expr {$cx + 62.0}]] net {out_p out_n} {
    place_cell $load_cap $x $y_res
    via_stack $x $bus($net) 3 6
    draw_wire metal6 2.0 $x $bus($net) $x [expr {$y_res + 12.0}]
    via_stack $x 0.5 1 5
    draw_wire metal5 1.0 $x 0.5 $x [expr {$y_res - 13.0}]
}

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

tap_ring ptap 0 0 $width $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

via_stack [expr {$cx - 20.0}] 0.5 1 3
draw_wire metal3 0.44 [expr {$cx - 20.0}] 0.5 [expr {$cx - 18.0}] 0.5

pin vdd    metal3 [expr {$cx - 20.0}] $bus(vdd)
pin vss    metal3 [expr {$cx - 18.2}] 0.5
pin det    metal3 [lindex $pair_xs 0] $bus(det)
pin ref    metal3 [lindex $pair_xs 0] $bus(ref)
pin ib_bb  metal3 [lindex $pair_xs 0] $bus(ib_bb)
pin out_p  metal3 [expr {$cx + 100.0}] $bus(out_p)
pin out_n  metal3 [expr {$cx + 100.0}] $bus(out_n)
pin ib_dac metal3 [expr {$x_ib_dac - 2.0}] [tcl::mathfunc::min {*}$trunk_top(ib_dac)]

select top cell
gds write build/layout/fw_bb.gds
quit -noprompt
