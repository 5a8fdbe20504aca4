# SIZES
# Keep these equal to xschem/vco_core.sch.
set pair_w      60      ;# M1, M2 each
set pair_nf     12
set pair_l      0.15
set diode_w     5       ;# M3
set diode_l     0.5
set tail_w      100     ;# M4
set tail_nf     20
set tail_l      0.5
set pulldown_w  1       ;# M5
set pulldown_l  0.15
set fixed_mim   9.75    ;# C1A, C1B side each, 0 when the tank has no fixed MIM
set moscap_w    240     ;# M6, M7 each (nfet_g5v0d10v5), 0 when there are none
set moscap_nf   24
set moscap_l    0.5
set unit_w      4.6     ;# bank unit MIM
set unit_l      4.6 
set switch_w    10      ;# one unit's switch
set switch_nf   2
set switch_l    0.15
set plate_res_l 36      ;# each plate resistor, res_high_po at 0.35 um
set res_segments 3      ;# drawn as this many equal segments in series
set driver_pw   1       ;# M11, M13
set driver_pl   1
set driver_nw   1       ;# M12, M14
set driver_nl   0.5
set rail_top    3       ;# R1, plate resistor segments in parallel
set rail_bottom 2       ;# R2, segments in series
set rail_cap_w  5       ;# M9, nfet gate capacitor on gate_rail
set rail_cap_l  5

# Bit of each active unit, row by row. The pattern is point-symmetric about
# the centre unit, so every bit has its centroid at the array centre.
set bank_map {
    {3 3 2 3 3}
    {2 1 0 1 2}
    {3 3 2 3 3}
}

set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/vco_core.gds"}]

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set pair_fw [expr {double($pair_w) / $pair_nf}]
set pair_half_nf [expr {$pair_nf / 2}]
set switch_fw [expr {double($switch_w) / $switch_nf}]
set tail_fw [expr {double($tail_w) / $tail_nf}]

set pair_box [device vco_core_pair $nfet [list w $pair_fw l $pair_l nf $pair_half_nf guard 1 viagl 100 viagr 100]]
set pair_dummy_box [device vco_core_pair_dummy $nfet [list w $pair_fw l $pair_l nf 2 guard 1 viagl 100 viagr 100]]
set tail_box [device vco_core_tail $nfet [list w $tail_fw l $tail_l nf $tail_nf guard 1 viagl 100 viagr 100]]
set diode_box [device vco_core_diode $nfet [list w $diode_w l $diode_l nf 1 guard 1 viagl 100 viagr 100]]
set pulldown_box [device vco_core_pulldown $nfet [list w $pulldown_w l $pulldown_l nf 1 guard 1 viagl 100 viagr 100]]
device vco_core_switch $nfet [list w $switch_fw l $switch_l nf $switch_nf guard 0]
device vco_core_unit $mim [list w $unit_w l $unit_l ccov $mim_cover]
set segment_l [expr {double($plate_res_l) / $res_segments}]
set res_box [device vco_core_res $poly_res [list w 0.35 l $segment_l guard 0]]
set drvp_box [device vco_core_drvp $pfet [list w $driver_pw l $driver_pl nf 1 guard 1 viagt 100]]
set drvn_box [device vco_core_drvn $nfet [list w $driver_nw l $driver_nl nf 1 guard 1 viagb 100]]
device vco_core_pullup $nfet [list w $driver_nw l $driver_nl nf 1 guard 0]
set rail_cap_box [device vco_core_rail_cap $nfet [list w $rail_cap_w l $rail_cap_l nf 1 guard 0 topc 1 botc 0 viagt 100]]
if {$fixed_mim > 0} {
    device vco_core_fixed $mim [list w $fixed_mim l $fixed_mim ccov $mim_cover]
}
if {$moscap_w > 0} {
    set moscap_box [device vco_core_moscap sky130_fd_pr__nfet_g5v0d10v5 [list w [expr {double($moscap_w) / $moscap_nf}] l $moscap_l nf $moscap_nf guard 1 viagl 100 viagr 100]]
    set moscap_ring_gap 0.525                      ;# wider tap spacing of the 5 V device
}

load vco_core_draw

# BANK GEOMETRY
# A unit is the outp MIM, its plate resistor, the switch, the other plate
# resistor and the outn MIM side by side. Every unit has plates of its own, so
# no plate net leaves its unit; the channel under each row carries only vss and
# the gate and bias lines of the bits in that row.
bank_geometry

# BANK ARRAY
bank_array vco_core

# TANK STRAPS AND BUSES
bank_straps

# BANK DRIVERS AND GATE RAIL
# The divider's segments are plate resistor segments.
bank_drivers vco_core vco_core_res $segment_l

# CROSS-COUPLED PAIR
# Dummy, M1, M2, M2, M1, dummy in one row north of the tank buses. Drains and
# sources are strapped on m2 across the row; the gates go to m2 lines outside
# the guard rings, and m3 verticals at both ends join each net.
set pair_cell_w [expr {2 * [lindex $pair_box 2]}]
set dummy_cell_w [expr {2 * [lindex $pair_dummy_box 2]}]
set center_x [on_grid [expr {$array_w / 2.0}]]
set row_w [expr {4 * $pair_cell_w + 2 * $dummy_cell_w + 5 * 0.3}]
set row_left [on_grid [expr {$center_x - $row_w / 2.0}]]
set row_right [expr {$center_x + $row_w / 2.0}]
set drain_off [expr {0.12 * $pair_fw}]
set source_off [expr {0.36 * $pair_fw}]
set gate_near [expr {$pair_fw / 2.0 + 1.4}]
set gate_far [expr {$pair_fw / 2.0 + 3.4}]     ;# 1.6 um from the near line, to keep outp-outn coupling down
set pair_y [on_grid [expr {$bus_p_y + 0.8 + 1.0 + $gate_far + 0.2}]]
set pair_pad_lo [expr {$pair_fw / 2.0 + 0.16}]
set pair_pad_hi [expr {$pair_fw / 2.0 + 0.39}]
set outn_x [list [expr {$row_left - 1.0}] [expr {$row_right + 1.0}]]
set outp_x [list [expr {$row_left - 2.2}] [expr {$row_right + 2.2}]]
set tail_x [list [expr {$row_left - 3.4}] [expr {$row_right + 3.4}]]
set line_x0 [expr {$row_left - 3.7}]
set line_x1 [expr {$row_right + 3.7}]

set x $row_left
set ring_sides {}
foreach kind {dummy m1 m2 m2 m1 dummy} {
    if {$kind eq "dummy"} {
        set cx [on_grid [expr {$x + $dummy_cell_w / 2.0}]]
        place vco_core_pair_dummy $cx $pair_y
        set last [expr {$cx + [stripe_x $pair_l 2 2]}]
        rect m1 [expr {$cx + [stripe_x $pair_l 2 0] - 0.115}] [expr {$pair_y - $pair_pad_hi}] [expr {$last + 0.115}] [expr {$pair_y + $pair_pad_hi}]
        set side [expr {[lindex $pair_dummy_box 2] - 0.21}]
        rect m1 [expr {$cx - $side}] [expr {$pair_y - 0.3}] [expr {$cx + $side}] [expr {$pair_y + 0.3}]
        lappend ring_sides [expr {$cx - $side}] [expr {$cx + $side}]
        set x [expr {$x + $dummy_cell_w + 0.3}]
        continue
    }
    set cx [on_grid [expr {$x + $pair_cell_w / 2.0}]]
    place vco_core_pair $cx $pair_y
    lappend ring_sides [expr {$cx - [lindex $pair_box 2] + 0.21}] [expr {$cx + [lindex $pair_box 2] - 0.21}]
    set drain_y [expr {$kind eq "m1" ? $pair_y - $drain_off : $pair_y + $drain_off}]
    pair_stripes $pair_l $pair_half_nf $cx $pair_y $drain_y $source_off

    # gate bars, then stubs to the gate lines: M1 gates are outn, M2 gates outp
    set reach [expr {$kind eq "m1" ? $gate_far : $gate_near}]
    foreach side {1 -1} {
        gate_bar $pair_l $pair_half_nf $cx $pair_y $pair_pad_lo $pair_pad_hi $side
        rect m1 [expr {$cx - 0.16}] [expr {$pair_y + $side * $pair_pad_lo}] [expr {$cx + 0.16}] [expr {$pair_y + $side * ($reach + 0.16)}]
        cut via1 $cx [expr {$pair_y + $side * $reach}]
    }
    set x [expr {$x + $pair_cell_w + 0.3}]
}

# vss between the guard rings, m2 straps and gate lines, m3 verticals at both ends
pair_lines $ring_sides $line_x0 $line_x1 $pair_y $pair_fw $source_off $drain_off $gate_near $gate_far
foreach x $outp_x {
    foreach y [list [expr {$pair_y - $drain_off}] [expr {$pair_y - $gate_near}] [expr {$pair_y + $gate_near}]] {cut via2 $x $y}
    rect m3 [expr {$x - 0.2}] [expr {$bus_p_y - 0.4}] [expr {$x + 0.2}] [expr {$pair_y + $gate_near + 0.2}]
    cut via3 $x $bus_p_y
}
foreach x $outn_x {
    foreach y [list [expr {$pair_y + $drain_off}] [expr {$pair_y - $gate_far}] [expr {$pair_y + $gate_far}]] {cut via2 $x $y}
    rect m3 [expr {$x - 0.2}] [expr {$bus_n_y - 0.4}] [expr {$x + 0.2}] [expr {$pair_y + $gate_far + 0.2}]
    cut via3 $x $bus_n_y
}

# TAIL MIRROR
# Pull-down, diode and tail in one row north of the pair, sharing the pair's
# tail verticals. The diode's gate and drain meet on its gate bar.
set tail_pitch [sd_pitch $tail_l $tail_nf]
set tail_half [lindex $tail_box 3]
set tail_y [on_grid [expr {$pair_y + $gate_far + 0.2 + 1.0 + $tail_half}]]
set tail_vss_y [expr {$tail_y - 0.24 * $tail_fw}]
set tail_net_y [expr {$tail_y + 0.24 * $tail_fw}]
set ib_y [expr {$tail_y + $tail_fw / 2.0 + 1.4}]
set pd_w [expr {2 * [lindex $pulldown_box 2]}]
set diode_cell_w [expr {2 * [lindex $diode_box 2]}]
set tail_cell_w [expr {2 * [lindex $tail_box 2]}]
set tail_row_w [expr {$pd_w + $diode_cell_w + $tail_cell_w + 0.6}]
set pd_x [on_grid [expr {$center_x - $tail_row_w / 2.0 + $pd_w / 2.0}]]
set diode_x [on_grid [expr {$pd_x + $pd_w / 2.0 + 0.3 + $diode_cell_w / 2.0}]]
set tail_cx [on_grid [expr {$diode_x + $diode_cell_w / 2.0 + 0.3 + $tail_cell_w / 2.0}]]
place vco_core_pulldown $pd_x $tail_y
place vco_core_diode $diode_x $tail_y
place vco_core_tail $tail_cx $tail_y

rect m2 [expr {[lindex $tail_x 0] - 0.3}] [expr {$tail_net_y - 0.3}] [expr {[lindex $tail_x 1] + 0.3}] [expr {$tail_net_y + 0.3}]
rect m2 [expr {[bus_x 0] - 0.3}] [expr {$tail_vss_y - 0.3}] [expr {$tail_cx + [lindex $tail_box 2]}] [expr {$tail_vss_y + 0.3}]
cut via2 [bus_x 0] $tail_vss_y
for {set k 0} {$k <= $tail_nf} {incr k} {
    set sx [expr {$tail_cx + [stripe_x $tail_l $tail_nf $k]}]
    cut via1 $sx [expr {$k % 2 == 1 ? $tail_net_y : $tail_vss_y}]
}
foreach {cx box} [list $diode_x $diode_box $tail_cx $tail_box] {
    set side [expr {[lindex $box 2] - 0.21}]
    cut via1 [expr {$cx - $side}] $tail_vss_y
    cut via1 [expr {$cx + $side}] $tail_vss_y
}
foreach x $tail_x {
    cut via2 $x [expr {$pair_y - $source_off}]
    cut via2 $x [expr {$pair_y + $source_off}]
    cut via2 $x $tail_net_y
    rect m3 [expr {$x - 0.2}] [expr {$pair_y - $source_off - 0.2}] [expr {$x + 0.2}] [expr {$tail_net_y + 0.2}]
}

# tail and diode gates to ib
set tail_pad_lo [expr {$tail_fw / 2.0 + 0.16}]
set tail_pad_hi [expr {$tail_fw / 2.0 + 0.39}]
set first [expr {$tail_cx + [stripe_x $tail_l $tail_nf 0] + $tail_pitch / 2.0}]
set last [expr {$tail_cx + [stripe_x $tail_l $tail_nf [expr {$tail_nf - 1}]] + $tail_pitch / 2.0}]
set gate_half [expr {$tail_l / 2.0 - 0.02}]
rect m1 [expr {$first - $gate_half}] [expr {$tail_y + $tail_pad_lo}] [expr {$last + $gate_half}] [expr {$tail_y + $tail_pad_hi}]
set diode_pad_lo [expr {$diode_w / 2.0 + 0.16}]
set diode_pad_hi [expr {$diode_w / 2.0 + 0.39}]
set diode_drain [expr {$diode_x + [stripe_x $diode_l 1 1]}]
set diode_gate_half [expr {$diode_l / 2.0 - 0.02}]
rect m1 [expr {$diode_x - $diode_gate_half}] [expr {$tail_y + $diode_pad_lo}] [expr {$diode_drain + 0.115}] [expr {$tail_y + $diode_pad_hi}]
rect m1 [expr {$diode_drain - 0.115}] [expr {$tail_y + $diode_w / 2.0 - 0.3}] [expr {$diode_drain + 0.115}] [expr {$tail_y + $diode_pad_hi}]
cut via1 [expr {$diode_x + [stripe_x $diode_l 1 0]}] $tail_vss_y
foreach x [list $diode_x $tail_cx] pad [list $diode_pad_lo $tail_pad_lo] {
    rect m1 [expr {$x - 0.16}] [expr {$tail_y + $pad}] [expr {$x + 0.16}] [expr {$ib_y + 0.16}]
    cut via1 $x $ib_y
}
pin ib m2 [expr {$diode_x - 0.2}] [expr {$ib_y - 0.2}] [expr {$tail_cx + 0.2}] [expr {$ib_y + 0.2}]

# pull-down: source to the vss strap, drain to the diode, gate to enb
set pd_source [expr {$pd_x + [stripe_x $pulldown_l 1 0]}]
set pd_drain [expr {$pd_x + [stripe_x $pulldown_l 1 1]}]
set pd_low [expr {$tail_y - 0.25}]
set pd_high [expr {$tail_y + 0.25}]
cut via1 $pd_source $pd_low
rect m2 [expr {$pd_source - 0.16}] [expr {$tail_vss_y}] [expr {$pd_source + 0.16}] $pd_low
cut via1 $pd_drain $pd_high
cut via1 $diode_drain $pd_high
rect m2 [expr {$pd_drain - 0.16}] [expr {$pd_high - 0.16}] [expr {$diode_drain + 0.16}] [expr {$pd_high + 0.16}]
set pd_pad_lo [expr {$pulldown_w / 2.0 + 0.16}]
rect m1 [expr {$pd_x - 0.145}] [expr {$tail_y - $pd_pad_lo - 0.3}] [expr {$pd_x + 0.145}] [expr {$tail_y - $pd_pad_lo}]
rect m1 [expr {$pd_x - 0.16}] [expr {$tail_y + $pd_pad_lo}] [expr {$pd_x + 0.16}] [expr {$ib_y + 0.16}]
cut via1 $pd_x $ib_y
pin enb m2 [expr {$pd_x - 0.3}] [expr {$ib_y - 0.2}] [expr {$pd_x + 0.3}] [expr {$ib_y + 0.2}]


# VSS SPINE
# The westmost bus vertical carries vss from the driver rails to the tail row.
set pair_ring_left [lindex $ring_sides 0]
rect m2 [expr {[bus_x 0] - 0.2}] [expr {$pair_y - 0.15}] [expr {$pair_ring_left + 0.2}] [expr {$pair_y + 0.15}]
cut via1 $pair_ring_left $pair_y
cut via2 [bus_x 0] $pair_y
rect m3 [expr {[bus_x 0] - 0.2}] [expr {$vss_rail_y - 0.2}] [expr {[bus_x 0] + 0.2}] [expr {$tail_vss_y + 0.3}]

# FIXED TANK CAPACITANCE
# The thick-oxide MOS capacitors flank the pair row, M6 (outp) west and M7 (outn)
# east; C1 sits west of M6 above the buses.
set bus_xs [concat $strap_xs $outp_x $outn_x]
set vss_left [lindex $ring_sides 0]
set vss_right [lindex $ring_sides end]
if {$moscap_w > 0} {
    set moscap_fw [expr {double($moscap_w) / $moscap_nf}]
    set moscap_half [lindex $moscap_box 2]
    set moscap_pitch [sd_pitch $moscap_l $moscap_nf]
    set moscap_ring [expr {($moscap_nf * $moscap_pitch + 0.29) / 2.0 + $moscap_ring_gap}]
    set moscap_gate_half [expr {$moscap_l / 2.0 - 0.02}]
    set m6_x [on_grid [expr {$line_x0 - 1.0 - $moscap_half}]]
    set m7_x [on_grid [expr {$line_x1 + 1.0 + $moscap_half}]]
    foreach cx [list $m6_x $m7_x] bus_y [list $bus_p_y $bus_n_y] {
        place vco_core_moscap $cx $pair_y
        tie_stripes $moscap_l $moscap_nf $cx $pair_y $moscap_ring
        set first [expr {$cx + [stripe_x $moscap_l $moscap_nf 0] + $moscap_pitch / 2.0}]
        set last [expr {$cx + [stripe_x $moscap_l $moscap_nf [expr {$moscap_nf - 1}]] + $moscap_pitch / 2.0}]
        set lo [expr {$pair_y - $moscap_fw / 2.0 - 0.39}]
        rect m1 [expr {$first - $moscap_gate_half}] $lo [expr {$last + $moscap_gate_half}] [expr {$pair_y - $moscap_fw / 2.0 - 0.16}]
        rect m1 [expr {$cx - 0.16}] [expr {$bus_y - 0.2}] [expr {$cx + 0.16}] [expr {$lo + 0.1}]
        stack $cx $bus_y 1 4
        lappend bus_xs $cx
    }
    set vss_left [expr {$m6_x - $moscap_ring}]
    set vss_right [expr {$m7_x + $moscap_ring}]
    set fixed_limit [expr {$m6_x - $moscap_half - 1.5}]
    set fixed_limit_east [expr {$m7_x + $moscap_half + 1.5}]
} else {
    set fixed_limit [expr {$line_x0 - 1.5}]
    set fixed_limit_east [expr {$line_x1 + 1.5}]
}

# C1A (top plate outp) west of M6 and C1B (top plate outn) east of M7.
if {$fixed_mim > 0} {
    fixed_halves vco_core_fixed
}

# vss strap through the pair row, tying every guard ring
rect m2 [expr {$vss_left - 0.2}] [expr {$pair_y - 0.15}] [expr {$vss_right + 0.2}] [expr {$pair_y + 0.15}]
foreach x $ring_sides {cut via1 $x $pair_y}

# TANK BUSES AND PINS
tank_buses outp outn

# OUTPUT
write_flat vco_core $out_gds
quit -noprompt
