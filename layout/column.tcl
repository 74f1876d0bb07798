# ---------------------------------------------------------------------------
# column.tcl  -  Magic layout of one bit column
# ---------------------------------------------------------------------------

drc off
units internal
crashbackups stop

# a failed run must leave no GDS behind for make to find
file delete -force column.gds

# ---------------------------------------------------------------------------
# Sizes, um
# ---------------------------------------------------------------------------

set rows         16
set cell_w       3.51       ;# column and bitcell pitch
set cell_h       4.56       ;# bitcell pitch along the column

# bitcell devices
set pd_w         0.30
set pd_l         0.13
set pg_w         0.20
set pg_l         0.13
set pu_w         0.15
set pu_l         0.40
set rd_w         0.40
set rd_l         0.13
set ra_w         0.40
set ra_l         0.13

# rbl_precharge
set pre_w        0.50
set pre_l        0.13

# sense_latch, as {w l}
set sen_p        {1.00 0.13}
set sen_n        {0.15 0.30}
set keep_p       {0.15 1.00}
set ckb_p        {0.30 0.13}
set ckb_n        {0.15 0.13}
set pass_n       {0.30 0.13}
set pass_p       {0.30 0.13}
set fb_p         {0.15 0.13}
set fb_n         {0.15 0.13}
set fbt_p        {0.15 0.13}
set fbc_p        {0.15 0.13}
set fbc_n        {0.15 0.13}
set fbt_n        {0.15 0.13}
set out_p        {1.00 0.13}
set out_n        {0.50 0.13}

# write_driver, as {w l}
set inv_p        {0.30 0.13}
set inv_n        {0.15 0.13}
set bl_n         {0.60 0.13}
set blb_n        {0.60 0.13}
set en_n         {1.20 0.13}
set bl_p         {0.40 0.13}
set blb_p        {0.40 0.13}
set hbl_p        {0.40 0.13}
set hblb_p       {0.40 0.13}

# wires
set bitline_w    0.20       ;# metal3 WBL, RBL, WBLB
set supply_w     0.30       ;# metal3 VSS and VDDA in the array
set supply_d     0.80       ;# their distance from the column's centre line
set wordline_w   0.20       ;# metal2 WWL and RWL
set rail_w       0.30       ;# metal1 rails of the bitcell
set track_w      0.20       ;# metal2 tracks of the periphery

# rule values used to place shapes
set gate_cont    0.245      ;# gate to contact in the periphery, leaves room for via pads
set act_space    0.21

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

# Magic's internal grid is 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# square of side size centred on x, y
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# port label; also kept so that the column can label the same shape
proc pin {name layer x1 y1 x2 y2} {
    global pins current_cell
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
    set pins($current_cell,$name) [list $layer $x1 $y1 $x2 $y2]
}

proc open_cell {name} {
    global current_cell
    cellname create $name
    load $name
    set current_cell $name
}

# bitcell shapes as distance d from the centre line, on side -1 (left), +1 (right) or both
proc side_rect {side layer d1 y1 d2 y2} {
    global cell_w
    set c [expr {$cell_w / 2.0}]
    if {$side <= 0} { rect $layer [expr {$c - $d2}] $y1 [expr {$c - $d1}] $y2 }
    if {$side >= 0} { rect $layer [expr {$c + $d1}] $y1 [expr {$c + $d2}] $y2 }
}

proc side_square {side layer d y size} {
    set half [expr {$size / 2.0}]
    side_rect $side $layer [expr {$d - $half}] [expr {$y - $half}] [expr {$d + $half}] [expr {$y + $half}]
}

# poly contact with its pad
proc poly_pad {x y} {
    square poly $x $y 0.30
    square pc $x $y 0.16
}

# metal1 run along a row; rows that carry a via are 0.21 high
proc m1_run {y x1 x2 {height 0.21}} {
    set half [expr {$height / 2.0}]
    rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Magic draws via1 and via2 0.20 wide and writes them as 0.19 cuts, so metal
# enclosures are counted from the 0.20 square.
proc via1_at {x y} { square via1 $x $y 0.20 }
proc via2_at {x y} { square via2 $x $y 0.20 }

# metal2 track with end caps past its first and last via
proc track {x y1 y2} {
    global track_w
    set half [expr {$track_w / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y1 - 0.145}] [expr {$x + $half}] [expr {$y2 + 0.145}]
}

# metal1 to metal3, with a metal2 landing long enough for the area rule
proc stack_up {x y} {
    via1_at $x $y
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.36}] [expr {$x + 0.10}] [expr {$y + 0.36}]
    via2_at $x $y
}

# ---------------------------------------------------------------------------
# Bitcell
# ---------------------------------------------------------------------------

proc bitcell {} {
    global cell_w cell_h pd_w pd_l pg_w pg_l pu_w pu_l rd_w rd_l ra_w ra_l
    global bitline_w supply_w wordline_w rail_w supply_d
    open_cell bitcell
    set c [expr {$cell_w / 2.0}]

    # rows, bottom to top
    set tap_lo   0.105
    set tap_hi   [expr {$tap_lo + $rail_w}]
    set rwl_y    0.715
    set read_lo  0.935
    set read_hi  [expr {$read_lo + $rd_w}]
    set wwl_y    [expr {$read_hi + 0.24}]
    set n_lo     [expr {$wwl_y + 0.22}]
    set n_hi     [expr {$n_lo + $pd_w}]
    set q_y      [expr {$n_hi + 0.22}]
    set qb_y     [expr {$q_y + 0.34}]
    set p_lo     [expr {$qb_y + 0.22}]
    set ntap_lo  [expr {$p_lo + 0.51}]
    set ntap_hi  [expr {$ntap_lo + $rail_w}]

    # the well must stay 0.24 from the next row's tie (NW.f)
    set least_h [expr {$ntap_hi + 0.48 - $tap_lo}]
    if {$cell_h < $least_h - 1e-6} {
        error "cell_h $cell_h is below the [format %.3f $least_h] that these devices need"
    }

    # columns, as distance from the centre line
    set gate_d   0.45
    set q_d      0.90
    set pg_d     1.20
    set bl_d     1.50
    set ra_d     [expr {$gate_d + ($rd_l + $ra_l) / 2.0 + 0.18}]
    set rbl_d    [expr {$ra_d + $ra_l / 2.0 + 0.19}]
    set rwl_d    [expr {$ra_d + 0.095}]

    # wells and ties
    rect nwell [expr {$c - 1.36}] [expr {$p_lo - 0.31}] [expr {$c + 1.36}] [expr {$ntap_hi + 0.24}]
    rect psd 0.185 $tap_lo [expr {$cell_w - 0.185}] $tap_hi
    rect nsd [expr {$c - 1.12}] $ntap_lo [expr {$c + 1.12}] $ntap_hi
    foreach d {-1.2 -0.6 0 0.6 1.2} {
        square psc [expr {$c + $d}] [expr {$tap_lo + 0.15}] 0.16
    }
    foreach d {-0.6 0 0.6} {
        square nsc [expr {$c + $d}] [expr {$ntap_lo + 0.15}] 0.16
    }

    # write halves: pull-down, pass gate and bitline contact on one strip
    side_rect 0 ndiff 0 $n_lo 1.05 $n_hi
    side_rect 0 ndiff 1.05 $n_lo [expr {$bl_d - 0.15}] [expr {$n_lo + $pg_w}]
    side_rect 0 ndiff [expr {$bl_d - 0.15}] $n_lo [expr {$bl_d + 0.15}] [expr {$n_lo + 0.30}]

    # pull-ups, widened at their contacts
    side_rect 0 pdiff 0 $p_lo 1.05 [expr {$p_lo + $pu_w}]
    side_rect 0 pdiff 0 $p_lo 0.15 [expr {$p_lo + 0.30}]
    side_rect 0 pdiff [expr {$q_d - 0.15}] $p_lo [expr {$q_d + 0.15}] [expr {$p_lo + 0.30}]

    # read stack on the left: VSS, RD (gate QB), RX, RA (gate RWL), RBL
    rect ndiff [expr {$c - $rbl_d - 0.15}] $read_lo [expr {$c + 0.15}] $read_hi

    # cross-coupled gates; the read driver hangs below the left one
    side_rect -1 poly [expr {$gate_d - $rd_l / 2.0}] [expr {$read_lo - 0.18}] [expr {$gate_d + $rd_l / 2.0}] $n_lo
    side_rect 0 poly [expr {$gate_d - $pd_l / 2.0}] [expr {$n_lo - 0.18}] [expr {$gate_d + $pd_l / 2.0}] [expr {$n_hi + 0.07}]
    side_rect 0 poly [expr {$gate_d - $pu_l / 2.0}] [expr {$n_hi + 0.07}] [expr {$gate_d + $pu_l / 2.0}] [expr {$p_lo + $pu_w + 0.18}]

    # pass gates with their wordline pads below the strip
    side_rect 0 poly [expr {$pg_d - $pg_l / 2.0}] [expr {$wwl_y - 0.15}] [expr {$pg_d + $pg_l / 2.0}] [expr {$n_lo + $pg_w + 0.18}]
    side_square 0 poly $pg_d $wwl_y 0.30
    side_square 0 pc $pg_d $wwl_y 0.16

    # read access gate and its wordline pad
    side_rect -1 poly [expr {$ra_d - $ra_l / 2.0}] [expr {$rwl_y - 0.15}] [expr {$ra_d + $ra_l / 2.0}] [expr {$read_hi + 0.18}]
    side_rect -1 poly [expr {$ra_d - $ra_l / 2.0}] [expr {$rwl_y - 0.15}] [expr {$ra_d + 0.255}] [expr {$rwl_y + 0.15}]
    side_square -1 pc $rwl_d $rwl_y 0.16

    # diffusion contacts
    set n_cy [expr {$n_lo + 0.15}]
    set p_cy [expr {$p_lo + 0.15}]
    set r_cy [expr {($read_lo + $read_hi) / 2.0}]
    set q_cy [expr {$n_hi - 0.15}]
    square ndc $c $n_cy 0.16
    side_square 0 ndc $bl_d $n_cy 0.16
    side_square 0 ndc $q_d $q_cy 0.16
    square pdc $c $p_cy 0.16
    side_square 0 pdc $q_d $p_cy 0.16
    square ndc $c $r_cy 0.16
    side_square -1 ndc $rbl_d $r_cy 0.16

    # cross-coupling: Q reaches the right gate low in the gap, QB the left gate above it
    side_square +1 pc $gate_d $q_y 0.16
    side_square -1 pc $gate_d $qb_y 0.16
    # the straps end flush with the storage contacts and take their end
    # enclosure at the sides, so that with a narrow pull-down they clear the
    # write wordline's pads by the Metal1 space
    side_rect 0 m1 [expr {$q_d - 0.08}] [expr {$q_cy - 0.08}] [expr {$q_d + 0.08}] [expr {$p_cy + 0.13}]
    side_rect 0 m1 [expr {$q_d - 0.13}] [expr {$q_cy - 0.08}] [expr {$q_d + 0.13}] [expr {$q_cy + 0.08}]
    rect m1 [expr {$c - $q_d - 0.08}] [expr {$q_y - 0.08}] [expr {$c + $gate_d + 0.13}] [expr {$q_y + 0.08}]
    rect m1 [expr {$c - $gate_d - 0.13}] [expr {$qb_y - 0.08}] [expr {$c + $q_d + 0.08}] [expr {$qb_y + 0.08}]

    # supply rails and the shared source stubs
    rect m1 0 $tap_lo $cell_w $tap_hi
    rect m1 0 $ntap_lo $cell_w $ntap_hi
    rect m1 [expr {$c - 0.08}] $tap_hi [expr {$c + 0.08}] $n_cy
    rect m1 [expr {$c - 0.13}] [expr {$n_cy - 0.08}] [expr {$c + 0.13}] [expr {$n_cy + 0.08}]
    rect m1 [expr {$c - 0.08}] $p_cy [expr {$c + 0.08}] $ntap_lo
    rect m1 [expr {$c - 0.13}] [expr {$p_cy - 0.08}] [expr {$c + 0.13}] [expr {$p_cy + 0.08}]

    # wordlines on metal2, edge to edge
    set wl [expr {$wordline_w / 2.0}]
    side_rect 0 m1 [expr {$pg_d - 0.22}] [expr {$wwl_y - 0.105}] [expr {$pg_d + 0.22}] [expr {$wwl_y + 0.105}]
    side_square 0 via1 $pg_d $wwl_y 0.20
    rect m2 0 [expr {$wwl_y - $wl}] $cell_w [expr {$wwl_y + $wl}]
    side_rect -1 m1 [expr {$rwl_d - 0.18}] [expr {$rwl_y - 0.13}] [expr {$rwl_d + 0.18}] [expr {$rwl_y + 0.13}]
    side_square -1 via1 $rwl_d $rwl_y 0.20
    rect m2 0 [expr {$rwl_y - $wl}] $cell_w [expr {$rwl_y + $wl}]

    # bitlines and supplies on metal3 along the column; RBL takes the middle,
    # with a supply line on either side of it
    set bl_x  [expr {$bl_d - 0.05}]
    set bw    [expr {$bitline_w / 2.0}]
    set sw    [expr {$supply_w / 2.0}]
    side_rect 0 m1 [expr {$bl_d - 0.235}] [expr {$n_cy - 0.085}] [expr {$bl_d + 0.165}] [expr {$n_cy + 0.145}]
    side_square 0 via1 $bl_x [expr {$n_cy + 0.04}] 0.20
    side_rect 0 m2 [expr {$bl_x - 0.18}] [expr {$n_cy - 0.06}] [expr {$bl_x + 0.18}] [expr {$n_cy + 0.36}]
    side_square 0 via2 $bl_x [expr {$n_cy + 0.24}] 0.20
    side_rect 0 m3 [expr {$bl_x - $bw}] 0 [expr {$bl_x + $bw}] $cell_h
    side_rect -1 m1 [expr {$rbl_d - 0.20}] [expr {$r_cy - 0.105}] [expr {$rbl_d + 0.26}] [expr {$r_cy + 0.105}]
    side_square -1 via1 $rbl_d $r_cy 0.20
    side_rect -1 m2 -0.145 [expr {$r_cy - 0.10}] [expr {$rbl_d + 0.365}] [expr {$r_cy + 0.10}]
    square via2 $c $r_cy 0.20
    rect m3 [expr {$c - $bw}] 0 [expr {$c + $bw}] $cell_h
    set rail_y [expr {($tap_lo + $tap_hi) / 2.0}]
    side_square -1 via1 $supply_d $rail_y 0.20
    side_rect -1 m2 [expr {$supply_d - 0.37}] [expr {$rail_y - 0.10}] [expr {$supply_d + 0.37}] [expr {$rail_y + 0.10}]
    side_square -1 via2 $supply_d $rail_y 0.20
    side_rect -1 m3 [expr {$supply_d - $sw}] 0 [expr {$supply_d + $sw}] $cell_h
    set top_y [expr {($ntap_lo + $ntap_hi) / 2.0}]
    side_square +1 via1 $supply_d $top_y 0.20
    side_rect +1 m2 [expr {$supply_d - 0.37}] [expr {$top_y - 0.10}] [expr {$supply_d + 0.37}] [expr {$top_y + 0.10}]
    side_square +1 via2 $supply_d $top_y 0.20
    side_rect +1 m3 [expr {$supply_d - $sw}] 0 [expr {$supply_d + $sw}] $cell_h

    pin WWL m2 0 [expr {$wwl_y - $wl}] 0.20 [expr {$wwl_y + $wl}]
    pin RWL m2 0 [expr {$rwl_y - $wl}] 0.20 [expr {$rwl_y + $wl}]
    pin WBL m3 [expr {$c - $bl_x - $bw}] 0 [expr {$c - $bl_x + $bw}] 0.20
    pin RBL m3 [expr {$c - $bw}] 0 [expr {$c + $bw}] 0.20
    pin WBLB m3 [expr {$c + $bl_x - $bw}] 0 [expr {$c + $bl_x + $bw}] 0.20
    pin VDD m3 [expr {$c + $supply_d - $sw}] 0 [expr {$c + $supply_d + $sw}] 0.20
    pin VSS m3 [expr {$c - $supply_d - $sw}] 0 [expr {$c - $supply_d + $sw}] 0.20
}

# ---------------------------------------------------------------------------
# Periphery
# ---------------------------------------------------------------------------

# The periphery lies on its side: NMOS on a vertical strip at the left, PMOS
# on one at the right, gates run across as poly rows. Metal1 runs along the
# rows, metal2 tracks run up the cell, and metal3 carries the column lines.

set column_x(WBL)   [expr {$cell_w / 2.0 - 1.45}]
set column_x(RBL)   [expr {$cell_w / 2.0 - 1.015}]
set column_x(VSS)   [expr {$cell_w / 2.0 - $supply_d}]
set array_rbl_x     [expr {$cell_w / 2.0}]
set column_x(WBLB)  [expr {$cell_w / 2.0 + 1.45}]
set spine_x(VSS)    0.25
set spine_x(VDD)    2.45

# strip edges of the cell being drawn: n_edge is the NMOS strip's right
# edge, p_edge the PMOS strip's left edge
proc strips {n p} {
    global n_edge p_edge
    set n_edge $n
    set p_edge $p
}

proc n_span {y1 y2 w} {
    global n_edge
    rect ndiff [expr {$n_edge - $w}] $y1 $n_edge $y2
}

proc p_span {y1 y2 w} {
    global p_edge
    rect pdiff $p_edge $y1 [expr {$p_edge + $w}] $y2
}

proc n_contact {y} {
    global n_edge
    rect ndiff [expr {$n_edge - 0.30}] [expr {$y - 0.15}] $n_edge [expr {$y + 0.15}]
    square ndc [expr {$n_edge - 0.15}] $y 0.16
}

proc p_contact {y} {
    global p_edge
    rect pdiff $p_edge [expr {$y - 0.15}] [expr {$p_edge + 0.30}] [expr {$y + 0.15}]
    square pdc [expr {$p_edge + 0.15}] $y 0.16
}

# centre of a contact row to centre of the next gate row, for devices {w l}
proc pitch {args} {
    global gate_cont
    set l 0
    foreach device $args { set l [expr {max($l, [lindex $device 1])}] }
    return [expr {0.08 + $gate_cont + $l / 2.0}]
}

proc n_x {} { global n_edge; return [expr {$n_edge - 0.15}] }
proc p_x {} { global p_edge; return [expr {$p_edge + 0.15}] }

# gate row from x1 to x2; length l
proc gate {y l x1 x2} {
    set half [expr {$l / 2.0}]
    rect poly $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# supply contact to its spine: metal1 run and via
proc to_spine {net y x} {
    global spine_x
    set s $spine_x($net)
    if {$s < $x} {
        m1_run $y [expr {$s - 0.15}] [expr {max($x + 0.13, $s + 0.30)}]
    } else {
        m1_run $y [expr {min($x - 0.13, $s - 0.30)}] [expr {$s + 0.15}]
    }
    via1_at $s $y
}

proc spines {height} {
    global spine_x track_w
    set half [expr {$track_w / 2.0}]
    foreach net {VSS VDD} {
        rect m2 [expr {$spine_x($net) - $half}] 0 [expr {$spine_x($net) + $half}] $height
    }
}

proc pass_through {height nets} {
    global column_x bitline_w
    set half [expr {$bitline_w / 2.0}]
    foreach net $nets {
        rect m3 [expr {$column_x($net) - $half}] 0 [expr {$column_x($net) + $half}] $height
    }
}

# ---------------------------------------------------------------------------
# rbl_precharge
# ---------------------------------------------------------------------------

proc rbl_precharge {} {
    global pre_w pre_l gate_cont column_x spine_x supply_w precharge_h n_edge p_edge array_rbl_x
    open_cell rbl_precharge
    strips 1.14 1.89

    set vdd_y  0.255
    set gate_y [expr {$vdd_y + 0.08 + $gate_cont + $pre_l / 2.0}]
    set rbl_y  [expr {$gate_y + $pre_l / 2.0 + $gate_cont + 0.08}]
    set vss_y  [expr {$rbl_y + 0.70}]
    set precharge_h [expr {$vss_y + 0.35}]

    rect nwell 1.58 0 3.20 [expr {$rbl_y + 0.46}]
    p_span $vdd_y $rbl_y $pre_w
    p_contact $vdd_y
    p_contact $rbl_y
    gate $gate_y $pre_l 1.50 [expr {$p_edge + $pre_w + 0.18}]
    poly_pad 1.65 $gate_y
    m1_run $gate_y 1.30 1.78

    to_spine VDD $vdd_y [p_x]
    m1_run $rbl_y [expr {$column_x(RBL) - 0.145}] [expr {[p_x] + 0.13}]
    stack_up $column_x(RBL) $rbl_y

    # periphery ground spine up to the array's metal3 ground
    spines $precharge_h
    set half [expr {$supply_w / 2.0}]
    rect m2 [expr {$spine_x(VSS) - 0.10}] [expr {$vss_y - 0.10}] [expr {$column_x(VSS) + 0.145}] [expr {$vss_y + 0.10}]
    via2_at $column_x(VSS) $vss_y
    rect m3 [expr {$column_x(VSS) - $half}] [expr {$vss_y - 0.145}] [expr {$column_x(VSS) + $half}] $precharge_h
    pass_through $precharge_h {WBL WBLB}

    # RBL steps over from its periphery track to the middle of the array
    rect m3 [expr {$column_x(RBL) - 0.10}] 0 [expr {$column_x(RBL) + 0.10}] [expr {$rbl_y + 0.15}]
    rect m3 [expr {$column_x(RBL) - 0.10}] [expr {$rbl_y - 0.10}] [expr {$array_rbl_x + 0.10}] [expr {$rbl_y + 0.10}]
    rect m3 [expr {$array_rbl_x - 0.10}] [expr {$rbl_y - 0.10}] [expr {$array_rbl_x + 0.10}] $precharge_h

    pin PRE_N m1 1.30 [expr {$gate_y - 0.105}] 1.78 [expr {$gate_y + 0.105}]
    pin RBL m3 [expr {$array_rbl_x - 0.10}] [expr {$precharge_h - 0.20}] [expr {$array_rbl_x + 0.10}] $precharge_h
    pin VDD m2 [expr {$spine_x(VDD) - 0.10}] 0 [expr {$spine_x(VDD) + 0.10}] 0.20
}

# ---------------------------------------------------------------------------
# sense_latch
# ---------------------------------------------------------------------------

proc sense_latch {} {
    global gate_cont act_space column_x spine_x sense_h n_edge p_edge
    global sen_p sen_n keep_p ckb_p ckb_n pass_n pass_p fb_p fb_n fbt_p fbc_p fbc_n fbt_n out_p out_n
    open_cell sense_latch
    strips 1.14 1.89
    set left  0.42
    set gap   1.65
    set right 2.41

    # rows, bottom to top
    set tie 0.255
    set rbl [expr {0.405 + 0.21 + 0.15}]
    set r1  [expr {$rbl + [pitch $keep_p]}]
    set c1  [expr {$r1 + [pitch $keep_p]}]
    set r2  [expr {$c1 + [pitch $sen_n $sen_p]}]
    set c2  [expr {$r2 + [pitch $sen_n $sen_p]}]
    set r3  [expr {$c2 + [pitch $pass_n $pass_p]}]
    set c3  [expr {$r3 + [pitch $pass_n $pass_p]}]
    set r4  [expr {$c3 + [pitch $fbc_n $fbc_p]}]
    set r5  [expr {$r4 + max(0.48, ([lindex $fbc_n 1] + [lindex $fbt_n 1]) / 2.0 + 0.35)}]
    set c5  [expr {$r5 + [pitch $fbt_n $fbt_p]}]
    set r6  [expr {$c5 + [pitch $fb_n $fb_p]}]
    set c6  [expr {$r6 + [pitch $fb_n $fb_p]}]
    set c7  [expr {$c6 + 0.30 + $act_space}]
    set r7  [expr {$c7 + [pitch $out_n $out_p]}]
    set c8  [expr {$r7 + [pitch $out_n $out_p]}]
    set r8  [expr {$c8 + [pitch $ckb_n $ckb_p]}]
    set c9  [expr {$r8 + [pitch $ckb_n $ckb_p]}]
    set sense_h [expr {$c9 + 0.255}]
    set mid [expr {($r4 + $r5) / 2.0}]

    rect nwell 1.58 0 3.20 $sense_h

    # ties
    rect psd 0.105 0.105 1.0 0.405
    square psc 0.40 $tie 0.16
    square psc 0.74 $tie 0.16
    m1_run $tie 0.10 1.0 0.30
    via1_at $spine_x(VSS) $tie
    rect nsd 2.355 0.105 2.895 0.405
    square nsc 2.625 $tie 0.16
    m1_run $tie 2.30 2.895 0.30
    via1_at $spine_x(VDD) $tie

    # NMOS strip: VSS MNSEN SN MNPASS X MNFBC FBN MNFBT VSS MNFB Y, then Q MNOUT VSS MNCKB RCLKB
    n_span $c1 $c2 [lindex $sen_n 0]
    n_span $c2 $c3 [lindex $pass_n 0]
    n_span $c3 $mid [lindex $fbc_n 0]
    n_span $mid $c5 [lindex $fbt_n 0]
    n_span $c5 $c6 [lindex $fb_n 0]
    n_span $c7 $c8 [lindex $out_n 0]
    n_span $c8 $c9 [lindex $ckb_n 0]
    foreach y [list $c1 $c2 $c3 $c5 $c6 $c7 $c8 $c9] { n_contact $y }

    # PMOS strip: RBL MPKEEP VDD MPSEN SN MPPASS X MPFBC FBP MPFBT VDD MPFB Y, then Q MPOUT VDD MPCKB RCLKB
    p_span $rbl $c1 [lindex $keep_p 0]
    p_span $c1 $c2 [lindex $sen_p 0]
    p_span $c2 $c3 [lindex $pass_p 0]
    p_span $c3 $mid [lindex $fbc_p 0]
    p_span $mid $c5 [lindex $fbt_p 0]
    p_span $c5 $c6 [lindex $fb_p 0]
    p_span $c7 $c8 [lindex $out_p 0]
    p_span $c8 $c9 [lindex $ckb_p 0]
    foreach y [list $rbl $c1 $c2 $c3 $c5 $c6 $c7 $c8 $c9] { p_contact $y }

    # gate rows; the shared ones cross the gap, the split ones stop short of it
    set n_end [expr {$n_edge + 0.18}]
    set p_end [expr {$p_edge - 0.18}]
    gate $r1 [lindex $keep_p 1] 1.50 [expr {$p_edge + [lindex $keep_p 0] + 0.18}]
    poly_pad $gap $r1
    gate $r2 [lindex $sen_n 1] 0.27 $n_end
    gate $r2 [lindex $sen_p 1] $n_end [expr {$p_edge + [lindex $sen_p 0] + 0.18}]
    poly_pad $left $r2
    gate $r3 [lindex $pass_n 1] 0.27 $n_end
    poly_pad $left $r3
    gate $r3 [lindex $pass_p 1] 1.50 [expr {$p_edge + [lindex $pass_p 0] + 0.18}]
    poly_pad $gap $r3
    gate $r4 [lindex $fbc_n 1] 0.27 $n_end
    poly_pad $left $r4
    gate $r4 [lindex $fbc_p 1] $p_end [expr {$right + 0.15}]
    poly_pad $right $r4
    gate $r5 [lindex $fbt_n 1] [expr {$n_edge - [lindex $fbt_n 0] - 0.18}] [expr {$right + 0.15}]
    poly_pad $right $r5
    gate $r6 [lindex $fb_n 1] 0.27 [expr {$p_edge + [lindex $fb_p 0] + 0.18}]
    poly_pad $left $r6
    gate $r7 [lindex $out_n 1] 0.27 [expr {$p_edge + [lindex $out_p 0] + 0.18}]
    poly_pad $left $r7
    gate $r8 [lindex $ckb_n 1] 0.27 [expr {$p_edge + [lindex $ckb_p 0] + 0.18}]
    poly_pad $left $r8

    # tracks
    set x_rclkb  0.66
    set x_rclk   1.15
    set x_sn     1.57
    set x_x      1.57
    set x_rclkb2 2.00
    set x_y      2.90

    # RBL: precharged line in from metal3, keeper drain at the bottom
    m1_run $rbl [expr {$column_x(RBL) - 0.145}] [expr {[p_x] + 0.13}]
    stack_up $column_x(RBL) $rbl
    m1_run $r2 0.29 [expr {$column_x(RBL) + 0.145}]
    stack_up $column_x(RBL) $r2
    rect m3 [expr {$column_x(RBL) - 0.10}] [expr {$rbl - 0.145}] [expr {$column_x(RBL) + 0.10}] $sense_h

    # supplies
    foreach y [list $c1 $c5 $c8] {
        to_spine VSS $y [n_x]
        to_spine VDD $y [p_x]
    }
    spines $sense_h

    # SN
    m1_run $r1 1.38 1.82
    via1_at $x_sn $r1
    m1_run $c2 [expr {[n_x] - 0.13}] [expr {[p_x] + 0.13}]
    via1_at $x_sn $c2
    track $x_sn $r1 $c2

    # RCLK
    m1_run $r3 0.29 [expr {$x_rclk + 0.145}]
    via1_at $x_rclk $r3
    m1_run $r4 [expr {$x_rclk - 0.145}] [expr {$right + 0.13}]
    via1_at $x_rclk $r4
    m1_run $r8 0.29 [expr {$x_rclk + 0.145}]
    via1_at $x_rclk $r8
    track $x_rclk $r3 $r8

    # RCLKB, on two tracks joined at the top row
    m1_run $r3 [expr {$gap - 0.13}] [expr {$x_rclkb2 + 0.145}]
    via1_at $x_rclkb2 $r3
    m1_run $r4 0.29 [expr {$x_rclkb + 0.145}]
    via1_at $x_rclkb $r4
    m1_run $c9 [expr {$x_rclkb - 0.145}] [expr {[p_x] + 0.13}]
    via1_at $x_rclkb $c9
    via1_at $x_rclkb2 $c9
    track $x_rclkb $r4 $c9
    track $x_rclkb2 $r3 $c9

    # X
    m1_run $c3 [expr {[n_x] - 0.13}] [expr {[p_x] + 0.13}]
    via1_at $x_x $c3
    m1_run $r6 0.29 [expr {$x_x + 0.145}]
    via1_at $x_x $r6
    m1_run $r7 0.29 [expr {$x_x + 0.145}]
    via1_at $x_x $r7
    track $x_x $c3 $r7

    # Y
    m1_run $r5 [expr {$right - 0.13}] [expr {$x_y + 0.145}]
    via1_at $x_y $r5
    m1_run $c6 [expr {[n_x] - 0.13}] [expr {$x_y + 0.145}]
    via1_at $x_y $c6
    track $x_y $r5 $c6

    # Q
    m1_run $c7 [expr {[n_x] - 0.13}] [expr {[p_x] + 0.13}] 0.16

    pass_through $sense_h {WBL WBLB}
    pin RBL m3 [expr {$column_x(RBL) - 0.10}] [expr {$sense_h - 0.20}] [expr {$column_x(RBL) + 0.10}] $sense_h
    pin RCLK m2 [expr {$x_rclk - 0.10}] $r3 [expr {$x_rclk + 0.10}] $r4
    pin Q m1 [expr {[n_x] - 0.13}] [expr {$c7 - 0.08}] [expr {[p_x] + 0.13}] [expr {$c7 + 0.08}]
    pin VDD m2 [expr {$spine_x(VDD) - 0.10}] 0 [expr {$spine_x(VDD) + 0.10}] 0.20
    pin VSS m2 [expr {$spine_x(VSS) - 0.10}] 0 [expr {$spine_x(VSS) + 0.10}] 0.20
}

# ---------------------------------------------------------------------------
# write_driver
# ---------------------------------------------------------------------------

proc write_driver {} {
    global gate_cont act_space column_x spine_x write_h n_edge p_edge
    global inv_p inv_n bl_n blb_n en_n bl_p blb_p hbl_p hblb_p
    open_cell write_driver
    strips 1.675 2.425
    set left 0.255
    set gap  2.185

    # rows, bottom to top
    set tie  0.255
    set k6   0.90
    set row5 [expr {$k6 + [pitch $blb_p]}]
    set k5   [expr {$row5 + [pitch $blb_p]}]
    set row4 [expr {$k5 + [pitch $blb_n $hblb_p]}]
    set k4   [expr {$row4 + [pitch $blb_n $hblb_p]}]
    set k3   [expr {$k4 + 0.30 + $act_space}]
    set row3 [expr {$k3 + [pitch $inv_n $inv_p]}]
    set k2   [expr {$row3 + [pitch $inv_n $inv_p]}]
    set row2 [expr {$k2 + [pitch $en_n $bl_p]}]
    # k1 sits 0.11 higher so that the WBL track above it and the PU_N track
    # below it, both at x 1.95, stay a metal2 space apart
    set k1   [expr {$row2 + [pitch $en_n $bl_p] + 0.11}]
    set row1 [expr {$k1 + [pitch $bl_n $hbl_p]}]
    set k0   [expr {$row1 + [pitch $bl_n $hbl_p]}]
    set jog  [expr {$k0 + 0.45}]
    set write_h [expr {$jog + 0.25}]

    rect nwell 2.115 0 3.135 $write_h

    # ties
    rect psd 0.105 0.105 1.0 0.405
    square psc 0.40 $tie 0.16
    square psc 0.74 $tie 0.16
    m1_run $tie 0.10 1.0 0.30
    via1_at $spine_x(VSS) $tie
    rect nsd 2.355 0.24 2.895 0.54
    square nsc 2.62 0.39 0.16
    m1_run 0.39 2.30 2.895 0.30
    via1_at $spine_x(VDD) 0.39

    # NMOS strip: WBLB MNBLB FOOT, then DB MNINV VSS MNEN FOOT MNBL WBL
    n_span $k5 $k4 [lindex $blb_n 0]
    n_span $k3 $k2 [lindex $inv_n 0]
    n_span $k2 $k1 [lindex $en_n 0]
    n_span $k1 $k0 [lindex $bl_n 0]
    foreach y [list $k5 $k4 $k3 $k2 $k1 $k0] { n_contact $y }

    # PMOS strip: VDD MPBLB WBLB MPHBLB VDD, then DB MPINV VDD MPBL WBL MPHBL VDD
    p_span $k6 $k5 [lindex $blb_p 0]
    p_span $k5 $k4 [lindex $hblb_p 0]
    p_span $k3 $k2 [lindex $inv_p 0]
    p_span $k2 $k1 [lindex $bl_p 0]
    p_span $k1 $k0 [lindex $hbl_p 0]
    foreach y [list $k6 $k5 $k4 $k3 $k2 $k1 $k0] { p_contact $y }

    # gate rows
    set n_end [expr {$n_edge + 0.18}]
    set p_end [expr {$p_edge - 0.18}]
    gate $row5 [lindex $blb_p 1] [expr {$gap - 0.15}] [expr {$p_edge + [lindex $blb_p 0] + 0.18}]
    poly_pad $gap $row5
    gate $row4 [lindex $blb_n 1] 0.105 [expr {$p_edge + [lindex $hblb_p 0] + 0.18}]
    poly_pad $left $row4
    gate $row3 [lindex $inv_n 1] 0.105 [expr {$p_edge + [lindex $inv_p 0] + 0.18}]
    poly_pad $left $row3
    gate $row2 [lindex $en_n 1] 0.105 $n_end
    poly_pad $left $row2
    gate $row2 [lindex $bl_p 1] [expr {$gap - 0.15}] [expr {$p_edge + [lindex $bl_p 0] + 0.18}]
    poly_pad $gap $row2
    gate $row1 [lindex $bl_n 1] 0.105 [expr {$p_edge + [lindex $hbl_p 0] + 0.18}]
    poly_pad $left $row1

    # tracks
    set x_d    0.66
    set x_foot 1.10
    set x_db   1.525
    set x_pu   1.95
    set x_wbl  1.95
    set x_wbl1 2.00

    # supplies
    to_spine VSS $k2 [n_x]
    foreach y [list $k6 $k4 $k2 $k0] { to_spine VDD $y [p_x] }
    spines $write_h

    # WBLB: both strips at one row, up to metal3
    m1_run $k5 [expr {[n_x] - 0.13}] [expr {$column_x(WBLB) + 0.145}]
    stack_up $column_x(WBLB) $k5
    rect m3 [expr {$column_x(WBLB) - 0.10}] [expr {$k5 - 0.145}] [expr {$column_x(WBLB) + 0.10}] $write_h

    # PU_N
    m1_run $row5 [expr {$x_pu - 0.145}] [expr {$gap + 0.13}]
    via1_at $x_pu $row5
    m1_run $row2 [expr {$x_pu - 0.145}] [expr {$gap + 0.13}]
    via1_at $x_pu $row2
    track $x_pu $row5 $row2

    # D
    m1_run $row4 0.125 [expr {$x_d + 0.145}]
    via1_at $x_d $row4
    m1_run $row3 0.125 [expr {$x_d + 0.145}]
    via1_at $x_d $row3
    track $x_d $row4 $row3

    # FOOT
    m1_run $k4 [expr {$x_foot - 0.145}] [expr {[n_x] + 0.13}]
    via1_at $x_foot $k4
    m1_run $k1 [expr {$x_foot - 0.145}] [expr {[n_x] + 0.13}]
    via1_at $x_foot $k1
    track $x_foot $k4 $k1

    # DB
    m1_run $k3 [expr {$x_db - 0.15}] [expr {[p_x] + 0.13}]
    via1_at $x_db $k3
    m1_run $row1 0.125 [expr {$x_db + 0.145}]
    via1_at $x_db $row1
    track $x_db $k3 $row1

    # WCLK
    m1_run $row2 0.125 0.56

    # WBL: both strips to one track, which meets metal3 above the cell's top
    # row; the track is widened so that its two vias can sit 50 nm apart
    m1_run $k1 [expr {$x_wbl1 - 0.145}] [expr {[p_x] + 0.13}]
    via1_at $x_wbl1 $k1
    m1_run $k0 [expr {[n_x] - 0.13}] [expr {$x_wbl + 0.145}]
    via1_at $x_wbl $k0
    track $x_wbl $k1 $jog
    track $x_wbl1 $k1 $jog
    via2_at $x_wbl $jog
    rect m3 [expr {$column_x(WBL) - 0.10}] [expr {$jog - 0.10}] [expr {$x_wbl + 0.145}] [expr {$jog + 0.10}]
    rect m3 [expr {$column_x(WBL) - 0.10}] [expr {$jog - 0.10}] [expr {$column_x(WBL) + 0.10}] $write_h

    pin WBL m3 [expr {$column_x(WBL) - 0.10}] [expr {$write_h - 0.20}] [expr {$column_x(WBL) + 0.10}] $write_h
    pin WBLB m3 [expr {$column_x(WBLB) - 0.10}] [expr {$write_h - 0.20}] [expr {$column_x(WBLB) + 0.10}] $write_h
    pin D m2 [expr {$x_d - 0.10}] $row4 [expr {$x_d + 0.10}] $row3
    pin WCLK m1 0.125 [expr {$row2 - 0.105}] 0.56 [expr {$row2 + 0.105}]
    pin PU_N m2 [expr {$x_pu - 0.10}] $row5 [expr {$x_pu + 0.10}] $row2
    pin VDD m2 [expr {$spine_x(VDD) - 0.10}] 0 [expr {$spine_x(VDD) + 0.10}] 0.20
    pin VSS m2 [expr {$spine_x(VSS) - 0.10}] 0 [expr {$spine_x(VSS) + 0.10}] 0.20
}

# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {[grid $value] / 200.0}]]
}

proc place {cell y} {
    box values 0 [grid $y] 0 [grid $y]
    getcell $cell child 0 0 parent 0 [um $y]
}

# label a port of a placed cell again in the column, on a copy of its shape
proc relabel {cell name y {as ""}} {
    global pins
    if {$as eq ""} { set as $name }
    lassign $pins($cell,$name) layer x1 y1 x2 y2
    rect $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
    pin $as $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
}

# Magic stamps the time into the library and every cell; zero the stamps
# (BGNLIB and BGNSTR records) so that the same script gives the same file.
proc clear_dates {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data "@${at}Su@[expr {$at + 2}]cu" size kind
        if {$size < 4} { break }
        if {$kind == 1 || $kind == 5} {
            set data [string replace $data [expr {$at + 4}] [expr {$at + 27}] [binary format x24]]
        }
        incr at $size
    }
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}

bitcell
rbl_precharge
sense_latch
write_driver

open_cell column
set sense_y  $write_h
set pre_y    [expr {$sense_y + $sense_h}]
set array_y  [expr {$pre_y + $precharge_h}]

# periphery, then the bitcells upwards from it, row 0 first
place write_driver 0
place sense_latch $sense_y
place rbl_precharge $pre_y
for {set row 0} {$row < $rows} {incr row} {
    place bitcell [expr {$array_y + $row * $cell_h}]
}

# ports
for {set row 0} {$row < $rows} {incr row} {
    relabel bitcell WWL [expr {$array_y + $row * $cell_h}] WWL$row
    relabel bitcell RWL [expr {$array_y + $row * $cell_h}] RWL$row
}
relabel bitcell VDD $array_y VDDA
relabel bitcell VSS $array_y
relabel rbl_precharge PRE_N $pre_y
relabel sense_latch RCLK $sense_y
relabel sense_latch Q $sense_y
relabel write_driver D 0
relabel write_driver WCLK 0
relabel write_driver PU_N 0
relabel write_driver VDD 0

select top cell
expand
gds write column.gds
clear_dates column.gds
quit -noprompt
