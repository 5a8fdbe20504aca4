# SIZES
# Keep these equal to xschem/ilfd.sch.
set pair_w      100     ;# M5, M6 each
set pair_nf     20
set pair_l      0.15
set tail_w      10      ;# M3
set tail_nf     2
set tail_l      0.18
set inj_w       55      ;# M4
set inj_nf      11
set inj_l       0.18
set diode_w     3       ;# M1
set diode_l     0.18
set pullup_w    1       ;# M2
set pullup_l    0.15
set inj_res_l   9.8     ;# R1, res_high_po at 0.35 um
set fixed_mim   8.88     ;# C1A, C1B side each
set moscap_w    280     ;# M7, M8 each (pfet_g5v0d10v5)
set moscap_nf   28
set moscap_l    0.5
set copy_mim    31      ;# C5, C6 side
set copy_w      190     ;# M50, M51 each
set copy_nf     38
set copy_l      0.18
set copy_res_l  600     ;# R50, R51 each
set copy_segments 15    ;# drawn as this many equal segments in series
set unit_w      4.62    ;# bank unit MIM
set unit_l      4.62
set switch_w    10      ;# one unit's switch
set switch_nf   2
set switch_l    0.15
set plate_res_l 40      ;# each plate resistor
set res_segments 5
set driver_pw   1       ;# M11, M13
set driver_pl   1
set driver_nw   1       ;# M12, M14
set driver_nl   0.5
set rail_res_l  12      ;# R2 segment, R3 is two in series
set rail_top    3       ;# R2, segments in parallel
set rail_bottom 2       ;# R3, segments in series
set rail_cap_w  5       ;# M60, nfet gate capacitor on gate_rail
set rail_cap_l  5

# Bit of each active unit, row by row, point-symmetric about the centre unit.
set bank_map {
    {3 3 2 3 3}
    {2 1 0 1 2}
    {3 3 2 3 3}
}

set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/ilfd.gds"}]

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# FLOORPLAN
# The block is 240 x 141 um. South to north, symmetric about the array's
# centre line except for the drivers and the injection path:
# - bank, 7 x 5 units of 29.6 x 14.2 um (207 x 71 um) with a ring of dummies,
#   the bit buses on m3 to the west, the drivers and gate rail under its
#   south-west corner;
# - lon and lop buses on m4, 1.6 um wide, 154 um long, on a 4 um pitch, fed by
#   the bank's m5 straps;
# - the pair row, 33 um wide (40 um with its verticals), with M7 west and M8
#   east of it, C1A and C1B further out and C5 and C6 at both ends, all within
#   2 um of the lop bus; M50 and M51 above C5 and C6, R50 and R51 outside
#   them (18 x 45 um each);
# - the tail row (M2, M1, M3, M4), 15 um wide, north of the pair, with R1 and
#   the inj pin above M4 between vss lines.
# The pair reaches the buses on m3 verticals at its ends (12 um for lop, 18 um
# for lon), C5 and C6 on m5 drops of 20 and 24 um.

set pfet_pad_lo 0.205                              ;# pfet gate pads beyond the diffusion
set pfet_pad_hi 0.435

set pair_fw [expr {double($pair_w) / $pair_nf}]
set pair_half_nf [expr {$pair_nf / 2}]
set switch_fw [expr {double($switch_w) / $switch_nf}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set inj_fw [expr {double($inj_w) / $inj_nf}]
set moscap_fw [expr {double($moscap_w) / $moscap_nf}]
set copy_fw [expr {double($copy_w) / $copy_nf}]
set segment_l [expr {double($plate_res_l) / $res_segments}]
set copy_segment_l [expr {double($copy_res_l) / $copy_segments}]

# DEVICE CELLS
set pair_box [device ilfd_pair $pfet [list w $pair_fw l $pair_l nf $pair_half_nf guard 1 viagl 100 viagr 100]]
set pair_dummy_box [device ilfd_pair_dummy $pfet [list w $pair_fw l $pair_l nf 2 guard 1 viagl 100 viagr 100]]
set tail_box [device ilfd_tail $pfet [list w $tail_fw l $tail_l nf $tail_nf guard 1 viagl 100 viagr 100]]
set inj_box [device ilfd_inj $pfet [list w $inj_fw l $inj_l nf $inj_nf guard 1 viagl 100 viagr 100]]
set diode_box [device ilfd_diode $pfet [list w $diode_w l $diode_l nf 1 guard 1 viagl 100 viagr 100]]
set pullup_box [device ilfd_enable $pfet [list w $pullup_w l $pullup_l nf 1 guard 1 viagl 100 viagr 100]]
device ilfd_inj_res $poly_res [list w 0.35 l $inj_res_l guard 0]
set moscap_box [device ilfd_moscap sky130_fd_pr__pfet_g5v0d10v5 [list w $moscap_fw l $moscap_l nf $moscap_nf guard 1 viagl 100 viagr 100]]
device ilfd_fixed $mim [list w $fixed_mim l $fixed_mim ccov $mim_cover]
device ilfd_copy_mim $mim [list w $copy_mim l $copy_mim ccov $mim_cover]
set copy_box [device ilfd_copy $pfet [list w $copy_fw l $copy_l nf $copy_nf guard 1 viagl 100 viagr 100]]
set copy_res_box [device ilfd_copy_res $poly_res [list w 0.35 l $copy_segment_l guard 0]]
device ilfd_switch $nfet [list w $switch_fw l $switch_l nf $switch_nf guard 0]
device ilfd_unit $mim [list w $unit_w l $unit_l ccov $mim_cover]
set res_box [device ilfd_res $poly_res [list w 0.35 l $segment_l guard 0]]
device ilfd_rail_res $poly_res [list w 0.35 l $rail_res_l guard 0]
set drvp_box [device ilfd_drvp $pfet [list w $driver_pw l $driver_pl nf 1 guard 1 viagt 100]]
set drvn_box [device ilfd_drvn $nfet [list w $driver_nw l $driver_nl nf 1 guard 1 viagb 100]]
device ilfd_pullup $nfet [list w $driver_nw l $driver_nl nf 1 guard 0]
set rail_cap_box [device ilfd_rail_cap $nfet [list w $rail_cap_w l $rail_cap_l nf 1 guard 0 topc 1 botc 0 viagt 100]]

load ilfd_draw

# BANK GEOMETRY
# As in the VCO core: a unit is the lop MIM, its plate resistor, the switch,
# the other plate resistor and the lon MIM side by side, each unit with plates
# of its own. Five 8 um segments per plate resistor keep the rows low.
bank_geometry
set center_x [on_grid [expr {$array_w / 2.0}]]
set vss_spine_x [bus_x 0]
set vdd_spine_x [expr {$vss_spine_x - 1.0}]
set en_spine_x [expr {$vss_spine_x - 2.0}]

# BANK ARRAY
bank_array ilfd

# TANK STRAPS AND BUSES
bank_straps
set bus_xs $strap_xs

# BANK DRIVERS AND GATE RAIL
bank_drivers ilfd ilfd_rail_res $rail_res_l

# PMOS PAIR
# Dummy, M5, M6, M6, M5, dummy in one row north of the buses, with an n-well
# of its own on tail: the rings, the dummies and the sources are all tail.
# Drains and sources are strapped on m2 across the row, the gates go to m2
# lines outside the rings, and m3 verticals at both ends join each net.
set pair_cell_w [expr {2 * [lindex $pair_box 2]}]
set dummy_cell_w [expr {2 * [lindex $pair_dummy_box 2]}]
set pair_ring [expr {[lindex $pair_box 2] - 0.265}]
set dummy_ring [expr {[lindex $pair_dummy_box 2] - 0.265}]
set row_w [expr {4 * $pair_cell_w + 2 * $dummy_cell_w + 5 * 0.3}]
set row_left [on_grid [expr {$center_x - $row_w / 2.0}]]
set row_right [expr {$row_left + $row_w}]
set drain_off [expr {0.12 * $pair_fw}]
set source_off [expr {0.36 * $pair_fw}]
set gate_near [expr {$pair_fw / 2.0 + 1.4}]
set gate_far [expr {$pair_fw / 2.0 + 3.4}]     ;# 1.6 um from the near line, to keep lop-lon coupling down
set pair_y [on_grid [expr {$bus_p_y + 0.8 + 1.0 + $gate_far + 0.2}]]
set pair_pad_lo [expr {$pair_fw / 2.0 + $pfet_pad_lo}]
set pair_pad_hi [expr {$pair_fw / 2.0 + $pfet_pad_hi}]
set lon_x [list [expr {$row_left - 1.0}] [expr {$row_right + 1.0}]]
set lop_x [list [expr {$row_left - 2.2}] [expr {$row_right + 2.2}]]
set tail_x [list [expr {$row_left - 3.4}] [expr {$row_right + 3.4}]]
set line_x0 [expr {$row_left - 3.7}]
set line_x1 [expr {$row_right + 3.7}]

set x $row_left
set ring_sides {}
foreach kind {dummy m5 m6 m6 m5 dummy} {
    if {$kind eq "dummy"} {
        set cx [on_grid [expr {$x + $dummy_cell_w / 2.0}]]
        place ilfd_pair_dummy $cx $pair_y
        set last [expr {$cx + [stripe_x $pair_l 2 2]}]
        rect m1 [expr {$cx + [stripe_x $pair_l 2 0] - 0.115}] [expr {$pair_y - $pair_pad_hi}] [expr {$last + 0.115}] [expr {$pair_y + $pair_pad_hi}]
        rect m1 [expr {$cx - $dummy_ring}] [expr {$pair_y - 0.3}] [expr {$cx + $dummy_ring}] [expr {$pair_y + 0.3}]
        lappend ring_sides [expr {$cx - $dummy_ring}] [expr {$cx + $dummy_ring}]
        set x [expr {$x + $dummy_cell_w + 0.3}]
        continue
    }
    set cx [on_grid [expr {$x + $pair_cell_w / 2.0}]]
    place ilfd_pair $cx $pair_y
    lappend ring_sides [expr {$cx - $pair_ring}] [expr {$cx + $pair_ring}]
    set drain_y [expr {$kind eq "m5" ? $pair_y - $drain_off : $pair_y + $drain_off}]
    pair_stripes $pair_l $pair_half_nf $cx $pair_y $drain_y $source_off

    # Gate bars, then stubs to the gate lines: M5 gates are lon, M6 gates lop.
    # lon takes the far line on the north side and the near one on the south,
    # lop the other two, so that both see the same neighbours.
    foreach side {1 -1} {
        set reach [expr {($kind eq "m5") == ($side > 0) ? $gate_far : $gate_near}]
        gate_bar $pair_l $pair_half_nf $cx $pair_y $pair_pad_lo $pair_pad_hi $side
        rect m1 [expr {$cx - 0.16}] [expr {$pair_y + $side * $pair_pad_lo}] [expr {$cx + 0.16}] [expr {$pair_y + $side * ($reach + 0.16)}]
        cut via1 $cx [expr {$pair_y + $side * $reach}]
    }
    set x [expr {$x + $pair_cell_w + 0.3}]
}
rect nwell $row_left [expr {$pair_y - [lindex $pair_box 3]}] $row_right [expr {$pair_y + [lindex $pair_box 3]}]

# rings joined on m1 between the cells and on an m2 strap to the tail verticals
pair_lines $ring_sides $line_x0 $line_x1 $pair_y $pair_fw $source_off $drain_off $gate_near $gate_far
rect m2 [expr {[lindex $tail_x 0] - 0.2}] [expr {$pair_y - 0.15}] [expr {[lindex $tail_x 1] + 0.2}] [expr {$pair_y + 0.15}]
foreach x $ring_sides {cut via1 $x $pair_y}
foreach x $lop_x {
    foreach y [list [expr {$pair_y - $drain_off}] [expr {$pair_y - $gate_far}] [expr {$pair_y + $gate_near}]] {cut via2 $x $y}
    rect m3 [expr {$x - 0.2}] [expr {$bus_p_y - 0.4}] [expr {$x + 0.2}] [expr {$pair_y + $gate_near + 0.2}]
    cut via3 $x $bus_p_y
}
foreach x $lon_x {
    foreach y [list [expr {$pair_y + $drain_off}] [expr {$pair_y - $gate_near}] [expr {$pair_y + $gate_far}]] {cut via2 $x $y}
    rect m3 [expr {$x - 0.2}] [expr {$bus_n_y - 0.4}] [expr {$x + 0.2}] [expr {$pair_y + $gate_far + 0.2}]
    cut via3 $x $bus_n_y
}
set bus_xs [concat $bus_xs $lop_x $lon_x]

# TAIL ROW
# M2, M1, M3 and M4 west to east in one vdd n-well north of the pair. Sources
# and rings go to the vdd strap, which runs the whole width of the block; M3
# and M4 drains go to the tail strap between the pair's tail verticals. The
# gates of M3 and M4 have pads on both sides, joined by m3 over the device.
set tail_cell_w [expr {2 * [lindex $tail_box 2]}]
set inj_cell_w [expr {2 * [lindex $inj_box 2]}]
set diode_cell_w [expr {2 * [lindex $diode_box 2]}]
set pullup_cell_w [expr {2 * [lindex $pullup_box 2]}]
set tail_half [expr {max([lindex $tail_box 3], [lindex $inj_box 3])}]
set tail_y [on_grid [expr {$pair_y + $gate_far + 0.2 + 1.0 + $tail_half}]]
set vdd_y [expr {$tail_y - 0.24 * $tail_fw}]
set tail_net_y [expr {$tail_y + 0.24 * $tail_fw}]
set ib_y [expr {$tail_y + $tail_half + 1.8}]           ;# R1's lower end clear of the rings
set tail_row_w [expr {$pullup_cell_w + $diode_cell_w + $tail_cell_w + $inj_cell_w + 0.9}]
set pullup_x [on_grid [expr {$center_x - $tail_row_w / 2.0 + $pullup_cell_w / 2.0}]]
set diode_x [on_grid [expr {$pullup_x + $pullup_cell_w / 2.0 + 0.3 + $diode_cell_w / 2.0}]]
set tail_cx [on_grid [expr {$diode_x + $diode_cell_w / 2.0 + 0.3 + $tail_cell_w / 2.0}]]
set inj_x [on_grid [expr {$tail_cx + $tail_cell_w / 2.0 + 0.3 + $inj_cell_w / 2.0}]]
place ilfd_enable $pullup_x $tail_y
place ilfd_diode $diode_x $tail_y
place ilfd_tail $tail_cx $tail_y
place ilfd_inj $inj_x $tail_y
rect nwell [expr {$pullup_x - $pullup_cell_w / 2.0}] [expr {$tail_y - $tail_half}] [expr {$inj_x + $inj_cell_w / 2.0}] [expr {$tail_y + $tail_half}]

rect m2 [expr {[lindex $tail_x 0] - 0.3}] [expr {$tail_net_y - 0.3}] [expr {[lindex $tail_x 1] + 0.3}] [expr {$tail_net_y + 0.3}]
foreach x $tail_x {
    cut via2 $x [expr {$pair_y - $source_off}]
    cut via2 $x [expr {$pair_y + $source_off}]
    cut via2 $x $pair_y
    cut via2 $x $tail_net_y
    rect m3 [expr {$x - 0.2}] [expr {$pair_y - $source_off - 0.2}] [expr {$x + 0.2}] [expr {$tail_net_y + 0.2}]
}
foreach {cx l nf} [list $tail_cx $tail_l $tail_nf $inj_x $inj_l $inj_nf] {
    for {set k 0} {$k <= $nf} {incr k} {
        cut via1 [expr {$cx + [stripe_x $l $nf $k]}] [expr {$k % 2 == 1 ? $tail_net_y : $vdd_y}]
    }
}
foreach {cx box} [list $pullup_x $pullup_box $diode_x $diode_box $tail_cx $tail_box $inj_x $inj_box] {
    set side [expr {[lindex $box 2] - 0.265}]
    cut via1 [expr {$cx - $side}] $vdd_y
    cut via1 [expr {$cx + $side}] $vdd_y
}

# gate bars of M3 and M4, each pair joined by m3 at the device centre
foreach {cx l nf fw} [list $tail_cx $tail_l $tail_nf $tail_fw $inj_x $inj_l $inj_nf $inj_fw] {
    set lo [expr {$fw / 2.0 + $pfet_pad_lo}]
    set hi [expr {$fw / 2.0 + $pfet_pad_hi}]
    foreach side {1 -1} {
        gate_bar $l $nf $cx $tail_y $lo $hi $side
        stack $cx [expr {$tail_y + $side * ($lo + $hi) / 2.0}] 1 3
    }
    rect m3 [expr {$cx - 0.2}] [expr {$tail_y - ($lo + $hi) / 2.0 - 0.2}] [expr {$cx + 0.2}] [expr {$tail_y + ($lo + $hi) / 2.0 + 0.2}]
}
set tail_gate_top [expr {$tail_y + $tail_fw / 2.0 + $pfet_pad_hi}]
rect m1 [expr {$tail_cx + 0.35}] [expr {$tail_gate_top - 0.23}] [expr {$tail_cx + 0.65}] [expr {$ib_y + 0.16}]
cut via1 [expr {$tail_cx + 0.5}] $ib_y

# M1: source to vdd, drain and gate joined on its gate pad, then up to ib.
# The unused lower pads of M1 and M2 are stretched to the minimum m1 area.
set diode_pad_lo [expr {$diode_w / 2.0 + $pfet_pad_lo}]
set diode_pad_hi [expr {$diode_w / 2.0 + $pfet_pad_hi}]
set diode_drain [expr {$diode_x + [stripe_x $diode_l 1 1]}]
cut via1 [expr {$diode_x + [stripe_x $diode_l 1 0]}] $vdd_y
rect m1 [expr {$diode_x - 0.145}] [expr {$tail_y + $diode_pad_lo}] [expr {$diode_drain + 0.115}] [expr {$tail_y + $diode_pad_hi}]
rect m1 [expr {$diode_drain - 0.115}] [expr {$tail_y + $diode_w / 2.0 - 0.3}] [expr {$diode_drain + 0.115}] [expr {$tail_y + $diode_pad_hi}]
rect m1 [expr {$diode_x - 0.16}] [expr {$tail_y + $diode_pad_lo}] [expr {$diode_x + 0.16}] [expr {$ib_y + 0.16}]
rect m1 [expr {$diode_x - 0.145}] [expr {$tail_y - $diode_pad_lo - 0.3}] [expr {$diode_x + 0.145}] [expr {$tail_y - $diode_pad_lo}]
cut via1 $diode_x $ib_y

# M2: source to vdd, drain to M1's drain
set enable_source [expr {$pullup_x + [stripe_x $pullup_l 1 0]}]
set enable_drain [expr {$pullup_x + [stripe_x $pullup_l 1 1]}]
set enable_low [expr {$tail_y - 0.25}]
set enable_high [expr {$tail_y + 0.25}]
cut via1 $enable_source $enable_low
rect m2 [expr {$enable_source - 0.16}] $vdd_y [expr {$enable_source + 0.16}] $enable_low
cut via1 $enable_drain $enable_high
cut via1 $diode_drain $enable_high
rect m2 [expr {$enable_drain - 0.16}] [expr {$enable_high - 0.16}] [expr {$diode_drain + 0.16}] [expr {$enable_high + 0.16}]
set enable_pad_lo [expr {$pullup_w / 2.0 + $pfet_pad_lo}]
rect m1 [expr {$pullup_x - 0.145}] [expr {$tail_y - $enable_pad_lo - 0.3}] [expr {$pullup_x + 0.145}] [expr {$tail_y - $enable_pad_lo}]

# ib line, with R1 standing on its east end
set inj_res_x [expr {$inj_x - 2.6}]
set inj_res_half [expr {$inj_res_l / 2.0 + 1.0}]
set inj_res_cy [expr {$ib_y + $inj_res_half}]
set inj_res_top [expr {$ib_y + 2 * $inj_res_half}]
place ilfd_inj_res $inj_res_x $inj_res_cy
rect m2 [expr {$diode_x - 0.3}] [expr {$ib_y - 0.2}] [expr {$inj_res_x + 0.2}] [expr {$ib_y + 0.2}]
cut via1 $inj_res_x $ib_y
pin ib m2 [expr {$diode_x - 0.3}] [expr {$ib_y - 0.2}] [expr {$diode_x + 0.9}] [expr {$ib_y + 0.2}]

# INJECTION INPUT
# From M4's north gate bar straight up on m2 to the pin, 1 um from vss lines
# on both sides under a vss m3 cover. R1's upper head joins it under the
# west line on m1.
set inj_bar_y [expr {$tail_y + $inj_fw / 2.0 + ($pfet_pad_lo + $pfet_pad_hi) / 2.0}]
set inj_pin_y [expr {$inj_res_top + 1.5}]
rect m2 [expr {$inj_x - 0.2}] $inj_bar_y [expr {$inj_x + 0.2}] [expr {$inj_pin_y + 0.3}]
rect m1 [expr {$inj_res_x - 0.125}] [expr {$inj_res_top - 0.15}] [expr {$inj_x + 0.16}] [expr {$inj_res_top + 0.15}]
cut via1 $inj_x $inj_res_top
pin inj m2 [expr {$inj_x - 0.2}] [expr {$inj_pin_y - 0.3}] [expr {$inj_x + 0.2}] [expr {$inj_pin_y + 0.3}]
set shield_y0 [expr {$tail_y + $tail_half + 0.3}]
set shield_y1 [expr {$inj_pin_y + 1.0}]
set cover_y1 [expr {$inj_pin_y - 0.8}]
set vss_line_y [expr {$shield_y1 - 0.2}]
foreach x [list [expr {$inj_x - 1.0}] [expr {$inj_x + 1.0}]] {
    rect m2 [expr {$x - 0.2}] $shield_y0 [expr {$x + 0.2}] $shield_y1
    cut via2 $x [expr {$shield_y0 + 0.4}]
    cut via2 $x [expr {$cover_y1 - 0.4}]
}
rect m3 [expr {$inj_x - 1.2}] [expr {$inj_bar_y + 0.8}] [expr {$inj_x + 1.2}] $cover_y1
rect m3 [expr {$inj_x - 1.2}] $shield_y0 [expr {$inj_x - 0.8}] $cover_y1
rect m3 [expr {$inj_x + 0.8}] $shield_y0 [expr {$inj_x + 1.2}] $cover_y1

# SUPPLY AND CONTROL LINES
# vdd, en and vss come up the west spines on m3 and run east on m2 north of
# the pair; vdd reaches R51 at the east end. The vss line passes between C5
# and M50, so that neither copy net sees it.
stack $vdd_spine_x $top_rail_y 1 3
rect m3 [expr {$vdd_spine_x - 0.15}] [expr {$top_rail_y - 0.2}] [expr {$vdd_spine_x + 0.15}] [expr {$vdd_y + 0.2}]
cut via2 $vdd_spine_x $vdd_y
set vdd_east [expr {2 * $center_x - $vdd_spine_x}]
rect m2 [expr {$vdd_spine_x - 0.2}] [expr {$vdd_y - 0.3}] [expr {$vdd_east + 0.2}] [expr {$vdd_y + 0.3}]

stack $vss_spine_x $vss_rail_y 1 3
rect m3 [expr {$vss_spine_x - 0.15}] [expr {$vss_rail_y - 0.2}] [expr {$vss_spine_x + 0.15}] [expr {$vss_line_y + 0.2}]
cut via2 $vss_spine_x $vss_line_y
rect m2 [expr {$vss_spine_x - 0.2}] [expr {$vss_line_y - 0.2}] [expr {$inj_x - 0.8}] [expr {$vss_line_y + 0.2}]

# The en line passes between C5 and M50, clear of both, and drops to M2's gate on m1.
set en_route_y [expr {$vss_rail_y - 1.2}]
set en_line_y [expr {$bus_p_y + 0.8 + 1.5 + $copy_mim + 0.4 + 0.7}]  ;# 0.7 um north of C5
rect m1 [expr {$pullup_x - 0.16}] [expr {$tail_y + $enable_pad_lo}] [expr {$pullup_x + 0.16}] [expr {$en_line_y + 0.16}]
cut via1 $pullup_x $en_line_y
cut via2 $en_switch_x $en_y
rect m3 [expr {$en_switch_x - 0.15}] [expr {$en_route_y - 0.15}] [expr {$en_switch_x + 0.15}] [expr {$en_y + 0.15}]
rect m3 [expr {$en_spine_x - 0.15}] [expr {$en_route_y - 0.15}] [expr {$en_switch_x + 0.15}] [expr {$en_route_y + 0.15}]
rect m3 [expr {$en_spine_x - 0.15}] [expr {$en_route_y - 0.15}] [expr {$en_spine_x + 0.15}] [expr {$en_line_y + 0.2}]
cut via2 $en_spine_x $en_line_y
rect m2 [expr {$en_spine_x - 0.2}] [expr {$en_line_y - 0.15}] [expr {$pullup_x + 0.2}] [expr {$en_line_y + 0.15}]

# enb has no device in this block; its pin is a bare stub.
pin enb m2 [expr {$pullup_x - 3.0}] [expr {$ib_y - 0.2}] [expr {$pullup_x - 2.4}] [expr {$ib_y + 0.2}]

# FIXED TANK CAPACITANCE
# M7 (lop) west and M8 (lon) east of the pair row, their sources, drains and
# rings on an m2 strap that climbs to the vdd line at the device centre.
set moscap_half [lindex $moscap_box 2]
set moscap_ring [expr {$moscap_half - 0.475}]
set m7_x [on_grid [expr {$line_x0 - 1.5 - $moscap_half}]]
set m8_x [on_grid [expr {$line_x1 + 1.5 + $moscap_half}]]
foreach cx [list $m7_x $m8_x] bus_y [list $bus_p_y $bus_n_y] {
    place ilfd_moscap $cx $pair_y
    tie_stripes $moscap_l $moscap_nf $cx $pair_y $moscap_ring
    rect m2 [expr {$cx - $moscap_ring - 0.2}] [expr {$pair_y - 0.15}] [expr {$cx + $moscap_ring + 0.2}] [expr {$pair_y + 0.15}]
    cut via2 $cx $pair_y
    rect m3 [expr {$cx - 0.2}] [expr {$pair_y - 0.2}] [expr {$cx + 0.2}] [expr {$vdd_y + 0.2}]
    cut via2 $cx $vdd_y
    set lo [expr {$pair_y - $moscap_fw / 2.0 - $pfet_pad_hi}]
    gate_bar $moscap_l $moscap_nf $cx $pair_y [expr {$moscap_fw / 2.0 + $pfet_pad_lo}] [expr {$moscap_fw / 2.0 + $pfet_pad_hi}] -1
    rect m1 [expr {$cx - 0.16}] [expr {$bus_y - 0.2}] [expr {$cx + 0.16}] [expr {$lo + 0.1}]
    stack $cx $bus_y 1 4
    lappend bus_xs $cx
}
set fixed_limit [expr {$m7_x - $moscap_half - 1.5}]
set fixed_limit_east [expr {$m8_x + $moscap_half + 1.5}]

# C1A (top plate lop) west of M7 and C1B (top plate lon) east of M8.
fixed_halves ilfd_fixed
set fixed_west [expr {[lindex $halves 0 0] - $fixed_half}]

# FINE-TUNE COPY
# C5 west of C1A and C6 east of C1B, mirrored. The bottom plate (cg_p, cg_n)
# is reached on its outer side, where an m3 riser climbs through both gate bars
# of M50 (M51) above the MIM to the top head of R50 (R51), which stands outside
# the MIM. The copy's sources, drains and wells go to the vctl line on m4.
set copy_half [expr {$copy_mim / 2.0 + 0.93}]
set copy_half_l [expr {$copy_mim / 2.0 + 0.2}]
set copy_cy [on_grid [expr {$bus_p_y + 0.8 + 1.5 + $copy_half_l}]]
set copy_cx [on_grid [expr {$fixed_west - 1.5 - $copy_half}]]
set copy_dev_half [lindex $copy_box 2]
set copy_y [on_grid [expr {$copy_cy + $copy_half_l + 1.5 + [lindex $copy_box 3]}]]
set copy_ring [expr {$copy_dev_half - 0.265}]
set copy_lo [expr {$copy_fw / 2.0 + $pfet_pad_lo}]
set copy_hi [expr {$copy_fw / 2.0 + $pfet_pad_hi}]
set copy_res_half [expr {$copy_segment_l / 2.0 + 1.0}]
set copy_res_cy [on_grid [expr {$bus_p_y + 0.8 + 1.5 + [lindex $copy_res_box 3]}]]
set copy_res_low [expr {$copy_res_cy - $copy_res_half}]
set copy_res_high [expr {$copy_res_cy + $copy_res_half}]
if {$copy_segments % 2 != 1} {error "R50 must end on a top head"}

foreach sense {1 -1} orient {h ""} vdd_x [list $vdd_spine_x $vdd_east] {
    set cx [expr {$center_x + $sense * ($copy_cx - $center_x)}]
    place ilfd_copy_mim $cx $copy_cy $orient

    # top plate down to its bus on m5
    set top_x [expr {$cx + $sense * $capm_shift}]
    set top_bus [expr {$sense > 0 ? $bus_p_y : $bus_n_y}]
    cut via4 $top_x $copy_cy
    rect m5 [expr {$top_x - $strap_half}] [expr {$top_bus - 0.8}] [expr {$top_x + $strap_half}] [expr {$copy_cy + 1.0}]
    cut via4 $top_x $top_bus
    lappend bus_xs $top_x

    # R50, its vdd end outermost, segments joined at alternate heads
    set xs {}
    for {set k 0} {$k < $copy_segments} {incr k} {
        set x [expr {$vdd_x + $sense * $k * $res_pitch}]
        lappend xs $x
        place ilfd_copy_res $x $copy_res_cy
    }
    for {set k 0} {$k < $copy_segments - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $copy_res_high : $copy_res_low}]
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        rect m1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.125}] [expr {$y + 0.15}]
    }
    if {$sense > 0} {
        stack $vdd_x $copy_res_low 1 3
    } else {
        cut via1 $vdd_x $copy_res_low
        rect m2 [expr {$vdd_x - 0.2}] [expr {$copy_res_low - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_y + 0.3}]
    }

    # copy varactor above the MIM, its gate bars on the riser
    set riser_x [expr {$cx - $sense * ($copy_mim / 2.0 + 0.45)}]
    set dev_x [on_grid [expr {$riser_x + $sense * ($copy_dev_half - 1.5)}]]
    place ilfd_copy $dev_x $copy_y
    tie_stripes $copy_l $copy_nf $dev_x $copy_y $copy_ring
    rect m2 [expr {$dev_x - $copy_ring - 0.2}] [expr {$copy_y - 0.2}] [expr {$dev_x + $copy_ring + 0.2}] [expr {$copy_y + 0.2}]
    foreach side {1 -1} {
        gate_bar $copy_l $copy_nf $dev_x $copy_y $copy_lo $copy_hi $side
        stack $riser_x [expr {$copy_y + $side * ($copy_lo + $copy_hi) / 2.0}] 1 3
    }
    set res_top [lindex $xs end]
    stack $res_top $copy_res_high 1 3
    set riser_top [expr {max($copy_res_high, $copy_y + ($copy_lo + $copy_hi) / 2.0)}]
    rect m3 [expr {$riser_x - 0.25}] [expr {$copy_cy - 2.0}] [expr {$riser_x + 0.25}] [expr {$riser_top + 0.2}]
    rect m3 [expr {min($res_top, $riser_x) - 0.2}] [expr {$copy_res_high - 0.2}] [expr {max($res_top, $riser_x) + 0.2}] [expr {$copy_res_high + 0.2}]
    stack $dev_x $copy_y 2 4
    set copy_xs($sense) $dev_x
}
set vctl_x0 [expr {$copy_xs(1) - 0.4}]
set vctl_x1 [expr {$copy_xs(-1) + 0.4}]
rect m4 $vctl_x0 [expr {$copy_y - 0.4}] $vctl_x1 [expr {$copy_y + 0.4}]
pin vctl m4 [expr {$center_x - 1.0}] [expr {$copy_y - 0.4}] [expr {$center_x + 1.0}] [expr {$copy_y + 0.4}]

# TANK BUSES AND PINS
tank_buses lop lon

# OUTPUT
write_flat ilfd $out_gds
quit -noprompt
