# ==============================================================================
# fw_cmp.tcl  Magic layout of the StrongARM comparator
# ==============================================================================

# Distances are in um. The cell is mirror-symmetric about x = 0: everything
# drawn in a loop over side {-1 1} has its mirror image, and the side at
# negative x holds the p half (inp, dp, rst, rst_b, q_b). Device origins are
# those of the kit's generators: the gate or middle diffusion in x, and the
# diffusion centre less 0.095 um in y (plus 0.095 um with the gate contact
# at the bottom).

# ------------------------------------------------------------------------------
# Drawing helpers and kit devices
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# Tap sides, 1 um wide, with contacts and metal 1 along their middle
proc tap_sides {kind sides} {
    foreach {a b c d} $sides {
        tap_bar $kind $a $b $c $d
    }
}

# Generator vias are off, because the straps below place their own. Rows B
# and C face each other with their gate contacts, so that a gate of the
# p row and the n gate below it meet on one metal 1 line.
set top    {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set bottom {guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

set device(pair)  [make_device sg13_lv_pmos w 3   l 0.5  nf 2 {*}$top]
set device(dummy) [make_device sg13_lv_pmos w 3   l 0.5  nf 1 {*}$top]
set device(tail)  [make_device sg13_lv_pmos w 1   l 0.13 nf 2 {*}$top]
set device(ckp)   [make_device sg13_lv_pmos w 1   l 1    nf 1 {*}$bottom]
set device(rgp)   [make_device sg13_lv_pmos w 1   l 0.13 nf 1 {*}$bottom]
set device(brp)   [make_device sg13_lv_pmos w 0.6 l 0.13 nf 1 {*}$bottom]
set device(latp)  [make_device sg13_lv_pmos w 0.6 l 0.13 nf 2 {*}$bottom]
set device(ckn)   [make_device sg13_lv_nmos w 0.5 l 1    nf 1 {*}$top]
set device(reset) [make_device sg13_lv_nmos w 0.3 l 0.5  nf 2 {*}$top]
set device(rgn)   [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 {*}$top]
set device(brn)   [make_device sg13_lv_nmos w 0.3 l 0.13 nf 1 {*}$top]
set device(latn)  [make_device sg13_lv_nmos w 0.6 l 0.13 nf 2 {*}$top]

load fw_cmp
drc off

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Row A: input pair, tail and dummies. Row B: p devices of the
# regeneration pair, buffers, output latch and clock inverter. Row C: their
# n devices and the reset switches. Metal 3 tracks run in the channels.

# Tracks are named by the net of their left part. Where a pair of nets swaps
# sides at the axis, the right part of each track holds the mirror net.

# Rows, by the diffusion edge that faces the gate contacts
set row_a     17.8
set row_b_bot 10.6
set row_c_top 4.6

# Channel below row C
set y_low_q   2.0
set y_low_q_b 3.2

# Channel between rows B and C. set is on the left part of both gate
# tracks, and rst on the left part of the drain track.
set y_clk_b   5.6
set y_gate_n  6.4
set y_drain   7.6
set y_gate_p  8.8
set y_q_b     9.6

# Channel between rows A and B
set y_dp      13.1
set y_vdd     13.9
set y_com     14.7

# Channel above row A
set y_clk_top 19.67
set y_inp     20.57

# Well ties at the top
set y_ntap    21.2
set y_ptap    23.3

# Columns, by distance from the axis
set x_pair    3.0
set x_dummy   5.745
set x_reset   3.6
set x_regen   6.2
set x_buffer  8.1
set x_latch   10.1
set x_clock   12.4
set x_tap     14.4

# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------

# Place a device by the diffusion edge that faces its gate contact
proc place_top {name x edge w} {
    global device
    place_cell $device($name) $x [expr {$edge - $w / 2.0 + 0.095}]
}
proc place_bottom {name x edge w} {
    global device
    place_cell $device($name) $x [expr {$edge + $w / 2.0 - 0.095}]
}

# A strap from a source or drain contact at (x, y_via) on metal 2 to a
# metal 3 track at y_track. Where the strap passes its own gate contact, a
# via 0.19 um inside the diffusion edge keeps its metal 1 0.18 um away.
proc strap {x y_via y_track} {
    draw_box via1 [expr {$x - 0.15}] [expr {$y_via - 0.15}] [expr {$x + 0.15}] [expr {$y_via + 0.15}]
    draw_wire metal2 0.3 $x $y_via $x $y_track
    via_stack $x $y_track 2 3
}

# A gate line on metal 1 taken sideways to a via stack on its track
proc gate_tap {x x_via y to} {
    draw_wire metal1 0.26 $x $y $x_via $y
    via_stack $x_via $y 1 $to
}

# Two nets that swap sides at the axis, each on a pair of tracks. With hand
# 1, the net on the left part of y_from reaches the right part of y_to on
# metal 4, and the other net passes under it on metal 2 along the mirror
# image of that path; hand -1 is the mirror image. Both tracks end 0.35 um
# either side of the axis, and the two nets differ only in the layer of a
# 1.6 um jog.
proc crossover {hand y_from reach_from y_to reach_to} {
    set h $hand
    set middle [expr {($y_from + $y_to) / 2.0}]
    foreach side {-1 1} {
        draw_wire metal3 0.44 [expr {$side * 0.35}] $y_from [expr {$side * $reach_from}] $y_from
        draw_wire metal3 0.44 [expr {$side * 0.35}] $y_to [expr {$side * $reach_to}] $y_to
    }
    set a [expr {-0.35 * $h}]
    set b [expr {0.35 * $h}]
    via_stack $a $y_from 3 4
    via_stack $b $y_to 3 4
    draw_wire metal4 0.3 $a $y_from $a $middle
    draw_wire metal4 0.3 $a $middle $b $middle
    draw_wire metal4 0.3 $b $middle $b $y_to
    via_stack $b $y_from 2 3
    via_stack $a $y_to 2 3
    draw_wire metal2 0.3 $b $y_from $b $middle
    draw_wire metal2 0.3 $b $middle $a $middle
    draw_wire metal2 0.3 $a $middle $a $y_to
}

# ------------------------------------------------------------------------------
# Row A: input pair, tail and dummies
# ------------------------------------------------------------------------------

# The pair is mirrored about the axis, inp on the left and inn on the
# right, each one two-finger cell with its drain in the middle and com
# outside, so that dp and dn, and inp and inn, are wired as exact mirror
# images. A common-centroid order (inp inn | inn inp) put dp and dn on
# tracks with different neighbours, and the extracted cell decided wrongly
# at 1 mV. An interdigitated order (inp inn | inp inn) needs both pairs to
# cross at the axis, and the crossing left 0.06 fF more on dp, about 0.9 mV
# of offset. The 6 um between the mirrored centroids adds gradient offset,
# which is trimmed out with the rest. A dummy sits beyond each outer finger,
# as far from its gate as the tail gate is from the inner one.
set a_bottom [expr {$row_a - 1.5}]
set a_top    [expr {$row_a + 1.5}]
set gate_a   [expr {$a_top + 0.22}]

foreach side {-1 1} {
    set x [expr {$side * $x_pair}]
    place_top pair $x $a_top 3
    strap [expr {$x - 0.88}] [expr {$a_bottom + 0.15}] $y_com
    strap $x                 [expr {$a_bottom + 0.15}] $y_dp
    strap [expr {$x + 0.88}] [expr {$a_bottom + 0.15}] $y_com

    # Both gates on one track
    foreach gx [list [expr {$x - 0.44}] [expr {$x + 0.44}]] {
        draw_box metal1 [expr {$gx - 0.25}] [expr {$gate_a - 0.105}] [expr {$gx + 0.25}] [expr {$gate_a + 0.4}]
        via_stack $gx [expr {$gate_a + 0.15}] 1 2
        draw_wire metal2 0.3 $gx [expr {$gate_a + 0.15}] $gx $y_inp
        via_stack $gx $y_inp 2 3
    }

    # Dummy, every terminal on vdd
    set x [expr {$side * $x_dummy}]
    place_top dummy $x $a_top 3
    draw_box metal1 [expr {$x - 0.57}] [expr {$a_top - 0.3}] [expr {$x + 0.57}] [expr {$gate_a + 0.08}]
    draw_wire metal1 0.3 $x $gate_a $x [expr {$y_ntap + 0.5}]
}

# The tail is split into two 1 um fingers with com in the middle, so that
# the axis passes through its drain and both halves of the pair see it
# alike. Its gates take clk_b from the top, and its sources reach vdd by
# legs outside the gate contacts.
place_top tail 0 [expr {$row_a + 0.5}] 1
set tail_gate [expr {$row_a + 0.5 + 0.22}]
strap 0 [expr {$row_a - 0.5 + 0.19}] $y_com
draw_box metal1 -0.385 [expr {$tail_gate - 0.08}] 0.385 [expr {$tail_gate + 0.08}]
draw_box metal1 -0.15 [expr {$tail_gate - 0.08}] 0.15 $y_clk_top
via_stack 0 $y_clk_top 1 3
foreach side {-1 1} {
    draw_wire metal1 0.26 [expr {$side * 0.51}] $row_a [expr {$side * 1.2}] $row_a
    draw_wire metal1 0.26 [expr {$side * 1.2}] $row_a [expr {$side * 1.2}] [expr {$y_ntap + 0.5}]
}

foreach side {-1 1} {
    draw_wire metal3 0.44 [expr {$side * 1.0}] $y_inp [expr {$side * 6.6}] $y_inp
    draw_wire metal3 0.44 [expr {$side * ($x_pair - 0.88)}] $y_dp [expr {$side * ($x_regen - 0.255)}] $y_dp
}
draw_wire metal3 0.44 [expr {-$x_pair - 0.88}] $y_com [expr {$x_pair + 0.88}] $y_com

# ------------------------------------------------------------------------------
# Row B: p devices
# ------------------------------------------------------------------------------

set b_up   [expr {$row_b_bot + 0.19}]
set gate_b [expr {$row_b_bot - 0.22}]

foreach side {-1 1} {
    # Regeneration pair: source up to its side of the pair, drain down
    set x [expr {$side * $x_regen}]
    place_bottom rgp $x $row_b_bot 1
    strap [expr {$x - $side * 0.255}] [expr {$row_b_bot + 0.85}] $y_dp

    # Buffer
    set x [expr {$side * $x_buffer}]
    place_bottom brp $x $row_b_bot 0.6
    strap [expr {$x - $side * 0.255}] [expr {$row_b_bot + 0.45}] $y_vdd

    # Latch: both devices share q_b (q) in the middle
    set x [expr {$side * $x_latch}]
    place_bottom latp $x $row_b_bot 0.6
    strap [expr {$x - 0.51}] [expr {$row_b_bot + 0.45}] $y_vdd
    strap [expr {$x + 0.51}] [expr {$row_b_bot + 0.45}] $y_vdd
    strap $x $b_up $y_q_b

    # vdd to the well tie
    draw_wire metal3 0.44 [expr {$side * 6.6}] $y_vdd [expr {$side * $x_tap}] $y_vdd
}

# ------------------------------------------------------------------------------
# Row C: n devices and reset switches
# ------------------------------------------------------------------------------

set c_up   [expr {$row_c_top - 0.19}]
set gate_c [expr {$row_c_top + 0.22}]

foreach side {-1 1} {
    # Reset switches for dp and rst (dn and set), one two-finger cell with
    # vss in the middle and both gates on clk_b
    set x [expr {$side * $x_reset}]
    place_top reset $x $row_c_top 0.3
    strap [expr {$x - $side * 0.88}] $c_up $y_dp
    strap [expr {$x + $side * 0.88}] $c_up $y_drain
    draw_wire metal1 0.26 $x [expr {$row_c_top - 0.23}] $x 0.5
    draw_box metal1 [expr {$x - 0.67}] [expr {$gate_c - 0.08}] [expr {$x + 0.67}] [expr {$gate_c + 0.08}]
    draw_box metal1 [expr {$x - 0.15}] [expr {$gate_c - 0.08}] [expr {$x + 0.15}] $y_clk_b
    via_stack $x $y_clk_b 1 3

    # Regeneration pair
    set x [expr {$side * $x_regen}]
    place_top rgn $x $row_c_top 0.5
    draw_wire metal1 0.26 [expr {$x - $side * 0.255}] [expr {$row_c_top - 0.43}] [expr {$x - $side * 0.255}] 0.5

    # Buffer
    set x [expr {$side * $x_buffer}]
    place_top brn $x $row_c_top 0.3
    draw_wire metal1 0.26 [expr {$x - $side * 0.255}] [expr {$row_c_top - 0.23}] [expr {$x - $side * 0.255}] 0.5

    # Latch: q_b (q) inside, the series node in the middle, vss outside
    set x [expr {$side * $x_latch}]
    place_top latn $x $row_c_top 0.6
    strap [expr {$x - $side * 0.51}] $c_up $y_q_b
    draw_wire metal2 0.44 $x $y_q_b [expr {$x - $side * 0.51}] $y_q_b
    draw_wire metal3 0.44 $x $y_q_b [expr {$x - $side * 0.51}] $y_q_b
    draw_wire metal2 0.3 [expr {$x - $side * 0.51}] $c_up [expr {$x - $side * 0.51}] $y_low_q_b
    via_stack [expr {$x - $side * 0.51}] $y_low_q_b 2 3
    draw_wire metal1 0.26 [expr {$x + $side * 0.51}] [expr {$row_c_top - 0.53}] [expr {$x + $side * 0.51}] 0.5
}

# ------------------------------------------------------------------------------
# Channel between rows B and C
# ------------------------------------------------------------------------------

# Every p gate meets its n gate on one metal 1 line. Drains that the two
# rows share run straight down on metal 2, and the rest meet on metal 3.
# Gate lines stop at the contact pads, because the drain vias sit 0.18 um
# from them.
proc gate_line {x half} {
    global gate_b gate_c
    draw_box metal1 [expr {$x - $half}] [expr {$gate_c - 0.08}] [expr {$x + $half}] [expr {$gate_b + 0.08}]
}
proc drain_line {x} {
    global b_up c_up
    foreach y [list $b_up $c_up] {
        draw_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    draw_wire metal2 0.3 $x $c_up $x $b_up
}

foreach side {-1 1} {
    # Regeneration gates (set on the left) and drains (rst)
    set x [expr {$side * $x_regen}]
    gate_line $x 0.13
    drain_line [expr {$x + $side * 0.255}]
    via_stack [expr {$x + $side * 0.255}] $y_drain 2 3
    gate_tap $x [expr {$side * ($x_regen - 0.9)}] $y_gate_p 3
    gate_tap $x [expr {$side * ($x_regen - 0.9)}] $y_gate_n 3

    # Buffer gates (rst) and drains (rst_b)
    set x [expr {$side * $x_buffer}]
    gate_line $x 0.13
    drain_line [expr {$x + $side * 0.255}]
    gate_tap $x [expr {$side * ($x_buffer - 0.9)}] $y_drain 3

    # Latch gates: rst_b inside, taken to the buffer drain on metal 2; q
    # outside, taken down to its track below row C
    set x [expr {$side * $x_latch}]
    set inner [expr {$x - $side * 0.255}]
    set outer [expr {$x + $side * 0.255}]
    set x_q [expr {$side * ($x_latch + 1.155)}]
    gate_line $inner 0.13
    gate_line $outer 0.13
    gate_tap $inner [expr {$side * ($x_buffer + 0.545)}] $y_clk_b 2
    gate_tap $outer $x_q $y_gate_n 2
    draw_wire metal2 0.3 $x_q $y_gate_n $x_q $y_low_q
    via_stack $x_q $y_low_q 2 3
}

# The regeneration pair swaps sides at the axis: the drains on the left
# (rst) reach the right-hand gates and those on the right (set) the
# left-hand ones. The p gates and the n gates cross in two halves, each the
# mirror image of the other, so that rst and set each cross once on metal 2
# and once on metal 4. A single crossing, with rst on metal 2, loaded rst
# more than set by 0.06 fF, close to 1 mV of offset. The latch swaps q and
# q_b below row C, because its crossing, even 2 um from these, loaded rst
# more than set by 0.05 fF.
crossover 1 $y_gate_p [expr {$x_regen - 0.9}] $y_drain [expr {$x_buffer - 0.9}]
crossover -1 $y_gate_n [expr {$x_regen - 0.9}] $y_drain [expr {$x_buffer - 0.9}]
crossover 1 $y_low_q_b [expr {$x_latch - 0.51}] $y_low_q [expr {$x_latch + 1.155}]

# ------------------------------------------------------------------------------
# Clock inverter and clk_b
# ------------------------------------------------------------------------------

# clk_b swings the full supply as evaluation starts, and 0.19 fF more from
# clk_b to dp than to dn gave 4 mV of offset in the extracted cell. A single
# finger cannot be symmetric, so the inverter sits at the end of rows B and
# C, and clk_b runs round the cell: down the left and right edges to the
# reset gates, and along the top to the tail. Nowhere does it come near the
# axis below row A.
set x [expr {-$x_clock}]
place_bottom ckp $x $row_b_bot 1
place_top ckn $x $row_c_top 0.5
strap [expr {$x + 0.69}] [expr {$row_b_bot + 0.85}] $y_vdd
draw_wire metal1 0.26 [expr {$x + 0.69}] [expr {$row_c_top - 0.43}] [expr {$x + 0.69}] 0.5
gate_line $x 0.15

set x_clock_b [expr {$x_clock + 0.69}]
drain_line -$x_clock_b
foreach side {-1 1} {
    set x [expr {$side * $x_clock_b}]
    draw_wire metal2 0.3 $x $y_clk_b $x $y_clk_top
    via_stack $x $y_clk_b 2 3
    via_stack $x $y_clk_top 2 3
    draw_wire metal3 0.44 $x $y_clk_b [expr {$side * $x_reset}] $y_clk_b
}
draw_wire metal3 0.44 -$x_clock_b $y_clk_top $x_clock_b $y_clk_top

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------

# The n-well tie is open at the bottom, where the gate lines cross to row C.
# A substrate ring around the whole cell is the guard ring and the tie of
# the n devices, whose sources run straight down to it.
set well_bot [expr {$row_b_bot - 0.5}]
set well_top [expr {$y_ntap + 1.5}]
set well_side [expr {$x_tap + 1.0}]
set tap_in    [expr {$x_tap - 0.5}]
set tap_out   [expr {$x_tap + 0.5}]
draw_box nwell -$well_side $well_bot $well_side $well_top
tap_sides ntap [list -$tap_out $y_ntap $tap_out [expr {$y_ntap + 1}] \
    -$tap_out $row_b_bot -$tap_in [expr {$y_ntap + 1}]  $tap_in $row_b_bot $tap_out [expr {$y_ntap + 1}]]
foreach side {-1 1} {
    via_stack [expr {$side * $x_tap}] $y_vdd 1 3
}
set ring_top [expr {$y_ptap + 1}]
set ring_in  [expr {$well_side + 0.6}]
set ring_out [expr {$well_side + 1.6}]
tap_sides ptap [list -$ring_out 0 $ring_out 1  -$ring_out $y_ptap $ring_out $ring_top \
    -$ring_out 0 -$ring_in $ring_top  $ring_in 0 $ring_out $ring_top]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin inp metal3 -6.4 $y_inp
pin inn metal3 6.4 $y_inp
pin clk metal1 [expr {-$x_clock}] 4.8
pin q   metal3 [expr {$x_latch - 0.255}] $y_q_b
pin vdd metal1 1.2 [expr {$y_ntap - 0.2}]
pin vss metal1 $x_reset 1.5

select top cell
gds write build/layout/fw_cmp.gds
quit -noprompt
