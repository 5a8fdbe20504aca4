# DRAWING HELPERS
drc off
snap internal

# Coordinates go to Magic in internal units (5 nm), because a value in um can
# be truncated by one unit, which leaves a minimum via with no cut.
proc grid {value} {
    return [expr {round($value / 0.005)}]
}

# Cell centres are kept on a 10 nm grid, so that stripes at half a pitch stay on grid.
proc on_grid {value} {
    return [expr {round($value / 0.01) * 0.01}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# Contacts are painted at Magic's minimum size for each cut.
array set cut_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set cut_name {1 via1 2 via2 3 via3 4 via4}
array set metal_name {1 m1 2 m2 3 m3 4 m4 5 m5}

# Each via gets metal pads wide enough for the end-of-line enclosure rules.
array set cut_pads {mcon {} via1 {m1 0.16 m2 0.16} via2 {m2 0.19 m3 0.19} via3 {m3 0.19 m4 0.19} via4 {}}

proc cut {type x y} {
    global cut_size cut_pads
    foreach {layer half} $cut_pads($type) {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$cut_size($type) / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal low to metal high at one point, with pads on the metals between.
proc stack {x y low high} {
    global cut_name metal_name
    for {set level $low} {$level < $high} {incr level} {
        cut $cut_name($level) $x $y
        if {$level > $low} {
            set half [expr {$level == 2 ? 0.2 : 0.25}]
            rect $metal_name($level) [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

proc place {cell x y {orient ""}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# DEVICE CELLS
# Every device is drawn once by the kit's generator into its own cell, then placed.
proc device {cell generator params} {
    load $cell
    set values [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $values
    select top cell
    set bbox [box values]
    set result {}
    foreach value $bbox {lappend result [expr {$value * 0.005}]}
    return $result
}

# Source/drain pitch of the generator. Interleaved gate contacts need more room,
# and gates under 0.19 um are pitched as if they were 0.19 um long.
proc sd_pitch {l nf} {
    if {$nf > 1 && $l < 0.26} {return [expr {max($l, 0.19) + 0.29}]}
    return [expr {$l + 0.29}]
}

proc stripe_x {l nf k} {
    set pitch [sd_pitch $l $nf]
    return [expr {($k - $nf / 2.0) * $pitch}]
}

proc interleaved {l nf} {
    return [expr {$nf > 1 && $l < 0.26}]
}

# Gate contact pads of finger k on the top (side 1) or the bottom (side -1).
proc has_pad {l nf k side} {
    if {![interleaved $l $nf]} {return 1}
    if {$side > 0} {return [expr {$k % 2 == 1}]}
    return [expr {$k % 2 == 0}]
}

# Gate bar on one side of a device, over every contact pad of that side.
proc gate_bar {l nf cx cy pad_lo pad_hi side} {
    set pitch [sd_pitch $l $nf]
    set xa 1e9
    set xb -1e9
    for {set k 0} {$k < $nf} {incr k} {
        if {![has_pad $l $nf $k $side]} continue
        set gx [expr {$cx + [stripe_x $l $nf $k] + $pitch / 2.0}]
        set xa [expr {min($xa, $gx - 0.145)}]
        set xb [expr {max($xb, $gx + 0.145)}]
    }
    rect m1 $xa [expr {$cy + $side * $pad_lo}] $xb [expr {$cy + $side * $pad_hi}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set poly_res sky130_fd_pr__res_high_po_0p35

# Top-plate contacts cover the middle half of each MIM. Magic counts the m4 over
# the bottom plate as wiring even inside capm, so full cover would add about
# 0.08 fF/um2 of capacitance that the device does not have.
set mim_cover 50

proc nearest {xs x} {
    set best [lindex $xs 0]
    foreach value $xs {
        if {abs($value - $x) < abs($best - $x)} {set best $value}
    }
    return $best
}

# Vias on every source/drain stripe and on both sides of the guard ring, for a
# device whose stripes and ring are all one net.
proc tie_stripes {l nf cx cy ring} {
    for {set k 0} {$k <= $nf} {incr k} {
        cut via1 [expr {$cx + [stripe_x $l $nf $k]}] $cy
    }
    cut via1 [expr {$cx - $ring}] $cy
    cut via1 [expr {$cx + $ring}] $cy
}

# CROSS-COUPLED PAIR ROW
# One half-device of the pair: its drains on the m2 line at drain_y, its
# sources on the lines at source_off either side of the row.
proc pair_stripes {l nf cx cy drain_y source_off} {
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + [stripe_x $l $nf $k]}]
        if {$k % 2 == 1} {
            cut via1 $sx $drain_y
        } else {
            cut via1 $sx [expr {$cy - $source_off}]
            cut via1 $sx [expr {$cy + $source_off}]
        }
    }
}

# Guard rings joined on m1 between the cells, and the row's m2 lines: sources,
# drains, and the near and far gate lines on either side.
proc pair_lines {ring_sides x0 x1 cy fw source_off drain_off gate_near gate_far} {
    foreach {left right} [lrange $ring_sides 1 end-1] {
        rect m1 [expr {$left - 0.115}] [expr {$cy - $fw / 2.0 - 0.7}] [expr {$right + 0.115}] [expr {$cy + $fw / 2.0 + 0.7}]
    }
    foreach {y width} [list [expr {$cy - $source_off}] 0.36 [expr {$cy + $source_off}] 0.36 \
            [expr {$cy - $drain_off}] 0.36 [expr {$cy + $drain_off}] 0.36 \
            [expr {$cy - $gate_near}] 0.4 [expr {$cy + $gate_near}] 0.4 \
            [expr {$cy - $gate_far}] 0.4 [expr {$cy + $gate_far}] 0.4] {
        rect m2 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    }
}

# TANK BUSES AND OUTPUT
# The two m4 tank buses across every strap and drop in bus_xs, pinned at the
# centre: the negative side's bus nearer the array.
proc tank_buses {pos_name neg_name} {
    global bus_xs bus_n_y bus_p_y center_x
    set x0 [expr {[tcl::mathfunc::min {*}$bus_xs] - 1.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$bus_xs] + 1.2}]
    rect m4 $x0 [expr {$bus_n_y - 0.8}] $x1 [expr {$bus_n_y + 0.8}]
    rect m4 $x0 [expr {$bus_p_y - 0.8}] $x1 [expr {$bus_p_y + 0.8}]
    pin $neg_name m4 [expr {$center_x - 1.0}] [expr {$bus_n_y - 0.8}] [expr {$center_x + 1.0}] [expr {$bus_n_y + 0.8}]
    pin $pos_name m4 [expr {$center_x - 1.0}] [expr {$bus_p_y - 0.8}] [expr {$center_x + 1.0}] [expr {$bus_p_y + 0.8}]
}

# Magic drops some contact cuts where a via of the top cell lands on a
# generator cell, so each block is written flat.
proc write_flat {cell path} {
    select top cell
    flatten $cell
    load $cell
    file mkdir [file dirname $path]
    gds write $path
}

# BANK PLATE RESISTOR
# Segments of one resistor cell in series, joined at alternate ends: the first
# segment's upper head goes to the plate on m3, the last one's lower head to
# the bias line on m2. cy is the segments' centre, low and high their heads.
proc plate_resistor {cell xs cy low high count plate_y bias_y} {
    foreach x $xs {place $cell $x $cy}
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $xs $k]
        set xb [lindex $xs [expr {$k + 1}]]
        set y [expr {$k % 2 == 0 ? $low : $high}]
        rect m1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.125}] [expr {$y + 0.15}]
    }
    set x [lindex $xs 0]
    stack $x $high 1 3
    rect m3 [expr {$x - 0.2}] [expr {$plate_y - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    cut via1 [lindex $xs end] $bias_y
}

# BANK GEOMETRY
# Unit, channel and bus positions from the block's unit, switch and resistor
# sizes and its bank map, set at global scope for bank_array and the block.
proc bank_geometry {} {
    uplevel #0 {
        set rows [llength $bank_map]
        set columns [llength [lindex $bank_map 0]]
        set plate_half_w [expr {$unit_w / 2.0 + 0.93}]
        set plate_half_l [expr {$unit_l / 2.0 + 0.2}]
        set capm_shift 0.73                                ;# generator puts capm left of the cell origin
        set switch_pitch [sd_pitch $switch_l $switch_nf]
        set switch_half [expr {($switch_nf * $switch_pitch + 0.29) / 2.0}]
        set track_pitch 0.6
        set track_count 9                                  ;# nets: vss, g0..g3, r0..r3
        set res_pitch 1.2
        set res_half [lindex $res_box 3]                   ;# segment with its heads
        set res_cy [expr {1.2 + $res_half}]                ;# resistor implant clear of the tap strip
        set res_low [expr {$res_cy - $segment_l / 2.0 - 1.0}]
        set res_high [expr {$res_cy + $segment_l / 2.0 + 1.0}]
        set channel [expr {0.9 + 6 * $track_pitch + 0.5}]
        set band [expr {max(2 * $plate_half_l, $switch_fw + 0.92) + 1.2}]
        set unit_h [on_grid [expr {max($channel + $band, $res_cy + $res_half + 0.8)}]]
        set mid_y [on_grid [expr {($channel + $unit_h) / 2.0}]]
        set plate_right [expr {2 * $plate_half_w}]
        proc ra_x {index} {
            global plate_right res_pitch
            return [expr {$plate_right + 0.9 + $index * $res_pitch}]
        }
        set switch_x [expr {[ra_x [expr {$res_segments - 1}]] + 2.0}]
        proc rb_x {index} {
            global switch_x switch_half res_pitch
            return [expr {$switch_x + $switch_half + 1.3 + $index * $res_pitch}]
        }
        set gate_x0 [expr {$switch_x - $switch_half - 0.43}]
        set gate_x1 [expr {$gate_x0 + 0.26}]
        set na_y [expr {$mid_y + min(1.2, $switch_fw / 2.0 - 0.3)}]
        set nb_y [expr {$mid_y - min(1.2, $switch_fw / 2.0 - 0.3)}]
        set plate_n_left [expr {[rb_x [expr {$res_segments - 1}]] + 0.9}]
        set unit_n_x [expr {$plate_n_left + $plate_half_w}]
        set unit_wd [on_grid [expr {$plate_n_left + 2 * $plate_half_w + 1.3}]]
        set array_w [expr {($columns + 2) * $unit_wd}]
        set array_h [expr {($rows + 2) * $unit_h}]
        set pad_lo [expr {$switch_fw / 2.0 + 0.16}]
        set pad_hi [expr {$switch_fw / 2.0 + 0.39}]

        # Channel slots: vss, then the bias lines, then the gate lines of the row's bits.
        # The bias lines must land on the lower heads of the resistors.
        for {set row 0} {$row < $rows + 2} {incr row} {
            set slot($row,0) 0
            if {$row < 1 || $row > $rows} continue
            set bits [lsort -integer -unique [lindex $bank_map [expr {$row - 1}]]]
            if {[llength $bits] > 3} {error "row $row holds more than three bits"}
            set position 0
            foreach bit $bits {
                set slot($row,[expr {5 + $bit}]) [expr {1 + $position}]
                set slot($row,[expr {1 + $bit}]) [expr {4 + $position}]
                incr position
            }
        }
        proc track_y {row net} {
            global unit_h track_pitch slot
            return [expr {$row * $unit_h + 0.9 + $slot($row,$net) * $track_pitch}]
        }
        foreach index {1 2 3} {
            set y [expr {0.9 + $index * $track_pitch}]
            if {$y - 0.16 < $res_low - 1.05 || $y + 0.16 > $res_low + 1.05} {error "bias slot $index misses the resistor heads"}
        }

        # West bus: one m3 vertical a net, vss outermost
        set bus_pitch 1.0
        proc bus_x {index} {
            global bus_pitch track_count
            return [expr {-2.0 - ($track_count - 1 - $index) * $bus_pitch}]
        }
    }
}

# BANK ARRAY
# Units, channel tracks and substrate taps of a switched bank, drawn from the
# cells PREFIX_unit, _switch and _res. The geometry is the calling script's:
# its variables below and its procs ra_x, rb_x, track_y and bus_x. The west
# MIM of a unit is the bank's positive side. Channel ends are left in bus_taps.
proc bank_array {prefix} {
    foreach name {rows columns bank_map unit_wd unit_h mid_y unit_w plate_half_w plate_right
            plate_n_left unit_n_x capm_shift switch_x switch_l switch_nf switch_pitch na_y nb_y
            gate_x0 gate_x1 pad_lo pad_hi res_segments res_cy res_low res_high array_w
            track_count track_end bus_taps} {
        upvar #0 $name $name
    }

    # units
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set x0 [expr {$column * $unit_wd}]
            set y0 [expr {$row * $unit_h}]
            set yc [expr {$y0 + $mid_y}]
            set active [expr {$row >= 1 && $row <= $rows && $column >= 1 && $column <= $columns}]

            place ${prefix}_unit [expr {$x0 + $plate_half_w}] $yc
            place ${prefix}_unit [expr {$x0 + $unit_n_x}] $yc h
            place ${prefix}_switch [expr {$x0 + $switch_x}] $yc

            # bottom plates to the switch: odd stripes to the west plate, even to the east
            set odd_last 0
            set even_first 1e9
            for {set k 0} {$k <= $switch_nf} {incr k} {
                set sx [expr {$x0 + $switch_x + [stripe_x $switch_l $switch_nf $k]}]
                if {$k % 2 == 1} {
                    stack $sx [expr {$y0 + $na_y}] 1 3
                    set odd_last [expr {max($odd_last, $sx)}]
                } else {
                    stack $sx [expr {$y0 + $nb_y}] 1 3
                    set even_first [expr {min($even_first, $sx)}]
                }
            }
            rect m2 [expr {$even_first - 0.2}] [expr {$y0 + $nb_y - 0.2}] [expr {$x0 + $switch_x + [stripe_x $switch_l $switch_nf $switch_nf] + 0.2}] [expr {$y0 + $nb_y + 0.2}]
            rect m3 [expr {$x0 + $plate_right - 0.5}] [expr {$y0 + $na_y - 0.2}] [expr {$odd_last + 0.2}] [expr {$y0 + $na_y + 0.2}]
            rect m3 [expr {$even_first - 0.2}] [expr {$y0 + $nb_y - 0.2}] [expr {$x0 + $plate_n_left + 0.5}] [expr {$y0 + $nb_y + 0.2}]

            # gate contacts of the switch
            set top_right $gate_x1
            set bottom_right $gate_x1
            for {set k 0} {$k < $switch_nf} {incr k} {
                set gx [expr {$x0 + $switch_x + [stripe_x $switch_l $switch_nf $k] + $switch_pitch / 2.0}]
                if {[has_pad $switch_l $switch_nf $k 1]} {set top_right [expr {max($top_right, $gx + 0.145)}]}
                if {[has_pad $switch_l $switch_nf $k -1]} {set bottom_right [expr {max($bottom_right, $gx + 0.145)}]}
            }
            rect m1 [expr {$x0 + $gate_x0}] [expr {$yc + $pad_lo}] $top_right [expr {$yc + $pad_hi}]
            rect m1 [expr {$x0 + $gate_x0}] [expr {$yc - $pad_hi}] $bottom_right [expr {$yc - $pad_lo}]

            if {$active} {
                set bit [lindex $bank_map [expr {$row - 1}] [expr {$column - 1}]]
                set gate_net [expr {1 + $bit}]
                set bias_net [expr {5 + $bit}]
                set gate_track [track_y $row $gate_net]
                set bias_track [track_y $row $bias_net]
                set track_end($row,$gate_net) [expr {$x0 + $gate_x1 + 0.2}]
                set track_end($row,$bias_net) [expr {$x0 + [rb_x [expr {$res_segments - 1}]] + 0.2}]
                rect m1 [expr {$x0 + $gate_x0}] [expr {$gate_track - 0.2}] [expr {$x0 + $gate_x1}] [expr {$yc + $pad_hi}]
                cut via1 [expr {$x0 + ($gate_x0 + $gate_x1) / 2.0}] $gate_track

                # plate resistors, each from its MIM inwards
                set xs_a {}
                set xs_b {}
                for {set k 0} {$k < $res_segments} {incr k} {
                    lappend xs_a [expr {$x0 + [ra_x $k]}]
                    lappend xs_b [expr {$x0 + [rb_x [expr {$res_segments - 1 - $k}]]}]
                }
                set heads [list [expr {$y0 + $res_cy}] [expr {$y0 + $res_low}] [expr {$y0 + $res_high}] $res_segments]
                plate_resistor ${prefix}_res $xs_a {*}$heads [expr {$y0 + $na_y}] $bias_track
                plate_resistor ${prefix}_res $xs_b {*}$heads [expr {$y0 + $nb_y}] $bias_track

                # top plates up to the column straps
                cut via4 [expr {$x0 + $plate_half_w - $capm_shift}] $yc
                cut via4 [expr {$x0 + $unit_n_x + $capm_shift}] $yc
            } else {
                # Dummy unit: gate, stripes and both plates on vss, no resistors.
                set vss_track [track_y $row 0]
                set last_stripe [expr {$x0 + $switch_x + [stripe_x $switch_l $switch_nf $switch_nf]}]
                rect m1 [expr {$x0 + $gate_x0}] [expr {$yc - $pad_hi}] [expr {$last_stripe + 0.115}] [expr {$yc + $pad_hi}]
                rect m1 [expr {$x0 + $gate_x0}] [expr {$vss_track - 0.2}] [expr {$x0 + $gate_x1}] [expr {$yc}]
                cut via1 [expr {$x0 + ($gate_x0 + $gate_x1) / 2.0}] $vss_track
                set px [expr {$x0 + $plate_half_w}]
                rect m4 [expr {$px - $capm_shift}] [expr {$yc - 0.5}] [expr {$px + $unit_w / 2.0 + 0.91}] [expr {$yc + 0.5}]
                set nx [expr {$x0 + $unit_n_x}]
                rect m4 [expr {$nx - $unit_w / 2.0 - 0.91}] [expr {$yc - 0.5}] [expr {$nx + $capm_shift}] [expr {$yc + 0.5}]
            }
        }
    }

    # channel tracks
    # A row carries only the lines of its own bits, each ending at its last unit.
    for {set row 0} {$row < $rows + 2} {incr row} {
        set track_end($row,0) $array_w
        for {set index 0} {$index < $track_count} {incr index} {
            if {![info exists track_end($row,$index)]} continue
            set y [track_y $row $index]
            set half [expr {$index == 0 ? 0.1 : 0.07}]
            rect m2 [expr {[bus_x $index] - 0.2}] [expr {$y - $half}] $track_end($row,$index) [expr {$y + $half}]
            cut via2 [bus_x $index] $y
            lappend bus_taps($index) $y
        }
    }

    # substrate taps
    # A p-tap strip under every channel keeps each switch within the latch-up
    # distance; its li is tied to the vss track west of the array.
    for {set row 0} {$row < $rows + 2} {incr row} {
        set y [expr {$row * $unit_h + 0.25}]
        rect psd -1.3 [expr {$y - 0.205}] $array_w [expr {$y + 0.205}]
        rect psc -1.18 [expr {$y - 0.085}] [expr {$array_w - 0.12}] [expr {$y + 0.085}]
        rect li -1.26 [expr {$y - 0.085}] [expr {$array_w - 0.04}] [expr {$y + 0.085}]
        cut mcon -0.9 $y
        rect m1 -1.05 [expr {$y - 0.15}] -0.75 [track_y $row 0]
        cut via1 -0.9 [track_y $row 0]
    }
}

# BANK STRAPS
# m5 at its via4 width over every column's top plates, joined north of the
# array by two m4 buses, the negative side's nearer; the positive straps cross
# it on m5.
proc bank_straps {} {
    uplevel #0 {
        set strap_half 0.9
        set bus_n_y [expr {$array_h + 1.8}]
        set bus_p_y [expr {$array_h + 5.8}]
        set strap_y0 [expr {$unit_h + $mid_y - 1.0}]
        set strap_xs {}
        set pos_straps {}
        set neg_straps {}
        for {set column 1} {$column <= $columns} {incr column} {
            set px [expr {$column * $unit_wd + $plate_half_w - $capm_shift}]
            set nx [expr {$column * $unit_wd + $unit_n_x + $capm_shift}]
            rect m5 [expr {$px - $strap_half}] $strap_y0 [expr {$px + $strap_half}] [expr {$bus_p_y + 0.8}]
            cut via4 $px $bus_p_y
            rect m5 [expr {$nx - $strap_half}] $strap_y0 [expr {$nx + $strap_half}] [expr {$bus_n_y + 0.8}]
            cut via4 $nx $bus_n_y
            lappend strap_xs $px $nx
            lappend pos_straps $px
            lappend neg_straps $nx
        }
    }
}

# FIXED MIM HALVES
# The fixed MIM is split in two mirrored halves, so that each tank side carries
# one bottom plate: the positive top plate west of fixed_limit, the negative
# one east of fixed_limit_east. Both join the tank buses, and bus_xs grows.
proc fixed_halves {cell} {
    uplevel #0 [list set fixed_cell $cell]
    uplevel #0 {
        set fixed_half [expr {$fixed_mim / 2.0 + 0.93}]
        set fixed_cy [on_grid [expr {$bus_p_y + 0.8 + 1.5 + $fixed_mim / 2.0 + 0.2}]]
        set halves [list \
            [list [on_grid [expr {$fixed_limit - $fixed_half}]] "" -1 $pos_straps $bus_p_y $bus_n_y] \
            [list [on_grid [expr {$fixed_limit_east + $fixed_half}]] h 1 $neg_straps $bus_n_y $bus_p_y]]
        foreach half $halves {
            lassign $half cx orient sense straps top_bus bottom_bus
            place $fixed_cell $cx $fixed_cy $orient

            # Top plate to the nearest strap of its side on m5, then down to its bus.
            set top_x [expr {$cx + $sense * $capm_shift}]
            set drop [nearest $straps $top_x]
            cut via4 $top_x $fixed_cy
            rect m5 [expr {min($drop, $top_x) - $strap_half}] [expr {$fixed_cy - 1.0}] [expr {max($drop, $top_x) + $strap_half}] [expr {$fixed_cy + 1.0}]
            rect m5 [expr {$drop - $strap_half}] [expr {$top_bus - 0.8}] [expr {$drop + $strap_half}] [expr {$fixed_cy + 1.0}]
            cut via4 $drop $top_bus

            # Bottom plate down to the other bus on m3.
            set bottom_x [expr {$cx - $sense * ($fixed_mim / 2.0 + 0.45)}]
            rect m3 [expr {$bottom_x - 0.25}] [expr {$bottom_bus - 0.4}] [expr {$bottom_x + 0.25}] $fixed_cy
            cut via3 $bottom_x $bottom_bus
            lappend bus_xs $drop $bottom_x
        }
    }
}

# BANK DRIVERS AND GATE RAIL
# Drawn from the device cells PREFIX_pullup, _drvp, _drvn and _rail_cap and the
# divider's resistor cell. The west bus verticals (vss, g0..g3, r0..r3) run
# from the drivers' ends to the array's channel taps.
proc bank_drivers {prefix divider_cell divider_l} {
    global drvp_box drvn_box rail_cap_box driver_pw driver_pl driver_nw driver_nl
    global rail_top rail_bottom rail_cap_w rail_cap_l res_pitch track_count
    global bus_taps bus_ends vss_rail_y top_rail_y en_switch_x en_y

    set buses {}
    for {set index 0} {$index < $track_count} {incr index} {lappend buses [bus_x $index]}

    # inverters
    # Two rows under the array's south-west corner, clear of the tap strips.
    # Columns 0..3 drive r k (an nfet pull-up on b k over an nfet pull-down on
    # g k), columns 4..7 are inverters that drive g k from b k.
    set drvp_half [lindex $drvp_box 3]
    set drvn_half [lindex $drvn_box 3]
    set drv_pitch [expr {2 * [lindex $drvp_box 2]}]
    set drvp_y [on_grid [expr {-0.8 - $drvp_half}]]
    set drv_track0 [expr {$drvp_y - $drvp_half - 0.5}]
    set drvn_y [on_grid [expr {$drv_track0 - 11 * 0.5 - 0.5 - $drvn_half}]]
    set drv_xs {}
    for {set index 0} {$index < 8} {incr index} {
        lappend drv_xs [expr {[lindex $buses 0] - 10.4 + $index * $drv_pitch}]
    }
    set tracks {}
    for {set index 0} {$index < 12} {incr index} {
        lappend tracks [expr {$drv_track0 - $index * 0.5}]
    }
    set p_gate_lo [expr {$driver_pw / 2.0 + 0.205}]
    set n_gate_hi [expr {$driver_nw / 2.0 + 0.16}]
    for {set index 0} {$index < 8} {incr index} {
        set x [lindex $drv_xs $index]
        if {$index < 4} {
            place ${prefix}_pullup $x $drvp_y
            set top_l $driver_nl
        } else {
            place ${prefix}_drvp $x $drvp_y
            set top_l $driver_pl
        }
        place ${prefix}_drvn $x $drvn_y
        set ps [expr {$x + [stripe_x $top_l 1 0]}]
        set pd [expr {$x + [stripe_x $top_l 1 1]}]
        set ns [expr {$x + [stripe_x $driver_nl 1 0]}]
        set nd [expr {$x + [stripe_x $driver_nl 1 1]}]

        # sources to the ring taps
        rect m1 [expr {$ps - 0.47}] [expr {$drvp_y - 0.2}] [expr {$ps + 0.115}] [expr {$drvp_y + $driver_pw / 2.0}]
        rect m1 [expr {$ps - 0.47}] [expr {$drvp_y - 0.2}] [expr {$ps - 0.22}] [expr {$drvp_y + $driver_pw / 2.0 + 0.945}]
        rect m1 [expr {$ns - 0.355}] [expr {$drvn_y - 0.2}] [expr {$ns + 0.115}] [expr {$drvn_y + 0.2}]
        rect m1 [expr {$ns - 0.355}] [expr {$drvn_y - $driver_nw / 2.0 - 0.9}] [expr {$ns - 0.105}] [expr {$drvn_y + 0.2}]

        # gates and drain
        if {$index < 4} {
            rect m1 [expr {$x - 0.15}] [expr {[lindex $tracks $index] - 0.2}] [expr {$x + 0.15}] [expr {$drvp_y - $n_gate_hi}]
            rect m1 [expr {$x - 0.15}] [expr {$drvn_y + $n_gate_hi}] [expr {$x + 0.15}] [expr {[lindex $tracks [expr {4 + $index}]] + 0.2}]
        } else {
            rect m1 [expr {$x - 0.15}] [expr {$drvn_y + $n_gate_hi}] [expr {$x + 0.15}] [expr {$drvp_y - $p_gate_lo}]
        }
        set dx [expr {$pd + 0.11}]
        rect m1 [expr {$pd - 0.115}] [expr {$drvp_y - 0.3}] [expr {$dx + 0.115}] [expr {$drvp_y + 0.3}]
        rect m1 [expr {$dx - 0.115}] [expr {$drvn_y - 0.3}] [expr {$dx + 0.115}] [expr {$drvp_y + 0.3}]
        rect m1 [expr {$nd - 0.115}] [expr {$drvn_y - 0.3}] [expr {$dx + 0.115}] [expr {$drvn_y + $driver_nw / 2.0}]
        set drain_x($index) $dx
    }

    # Supply rails along the ring taps. The top rail is split between columns 3
    # and 4: the nfet pull-ups hang from vdd, the inverter pfets (sources and
    # their n-well rings) from gate_rail.
    set rail_x0 [expr {[lindex $drv_xs 0] - 1.2}]
    set rail_split [expr {([lindex $drv_xs 3] + [lindex $drv_xs 4]) / 2.0}]
    set vdd_rail [list [expr {$drvp_y + $driver_pw / 2.0 + 0.715}] [expr {$drvp_y + $driver_pw / 2.0 + 0.945}]]
    set vss_rail [list [expr {$drvn_y - $driver_nw / 2.0 - 0.9}] [expr {$drvn_y - $driver_nw / 2.0 - 0.67}]]
    set top_rail_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    pin vdd m1 $rail_x0 [lindex $vdd_rail 0] [expr {$rail_split - 0.1}] [lindex $vdd_rail 1]
    set vss_rail_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    stack [lindex $buses 0] $vss_rail_y 1 3

    # driver tracks: b0..b3, g0..g3, r0..r3
    for {set bit 0} {$bit < 4} {incr bit} {
        set inv_r [expr {$bit}]
        set inv_g [expr {4 + $bit}]

        set y [lindex $tracks $bit]
        cut via1 [lindex $drv_xs $inv_r] $y
        cut via1 [lindex $drv_xs $inv_g] $y
        pin b$bit m2 [expr {[lindex $drv_xs $inv_r] - 0.3}] [expr {$y - 0.12}] [expr {[lindex $drv_xs $inv_g] + 0.3}] [expr {$y + 0.12}]

        set y [lindex $tracks [expr {4 + $bit}]]
        set bus [lindex $buses [expr {1 + $bit}]]
        set xs [list $bus [lindex $drv_xs $inv_r] $drain_x($inv_g)]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.12}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.12}]
        cut via1 [lindex $drv_xs $inv_r] $y
        cut via1 $drain_x($inv_g) $y
        cut via2 $bus $y
        lappend bus_ends([expr {1 + $bit}]) $y

        set y [lindex $tracks [expr {8 + $bit}]]
        set rx [lindex $buses [expr {5 + $bit}]]
        set xs [list $rx $drain_x($inv_r)]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.12}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.12}]
        cut via1 $drain_x($inv_r) $y
        cut via2 $rx $y
        lappend bus_ends([expr {5 + $bit}]) $y
    }

    # gate rail divider
    # Plate resistor segments east of the inverters: R1 in parallel from vdd
    # (bottom heads) to gate_rail (top heads), then R2 in series down to the
    # switch M8, which opens when en is low. The vdd end comes over the gate_rail
    # rail on m2.
    if {$rail_bottom % 2 != 0} {error "R2 must end on a top head"}
    set segments [expr {$rail_top + $rail_bottom}]
    set div_x0 [expr {[lindex $drv_xs 7] + [lindex $drvp_box 2] + 2.0}]
    set div_head_top [expr {$top_rail_y - 1.5}]              ;# head metal reaches 1.05 um from its centre
    set div_cy [expr {$div_head_top - $divider_l / 2.0 - 1.0}]
    set div_head_bottom [expr {$div_cy - $divider_l / 2.0 - 1.0}]
    set div_xs {}
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$div_x0 + $k * $res_pitch}]
        lappend div_xs $x
        place $divider_cell $x $div_cy
    }
    set r1_last [lindex $div_xs [expr {$rail_top - 1}]]
    set tap_x [lindex $div_xs $rail_top]
    rect m1 [expr {$div_x0 - 0.125}] [expr {$div_head_top - 0.15}] [expr {$tap_x + 0.125}] [expr {$div_head_top + 0.15}]
    rect m1 [expr {$div_x0 - 0.125}] [expr {$div_head_bottom - 0.15}] [expr {$r1_last + 0.125}] [expr {$div_head_bottom + 0.15}]
    for {set k $rail_top} {$k < $segments - 1} {incr k} {
        set xa [lindex $div_xs $k]
        set xb [lindex $div_xs [expr {$k + 1}]]
        set y [expr {($k - $rail_top) % 2 == 0 ? $div_head_bottom : $div_head_top}]
        rect m1 [expr {$xa - 0.125}] [expr {$y - 0.15}] [expr {$xb + 0.125}] [expr {$y + 0.15}]
    }

    # vdd to the bottom heads of R1, gate_rail to the top join
    set vdd_x [expr {$div_x0 - 1.0}]
    cut via1 [expr {$rail_split - 0.45}] $top_rail_y
    rect m2 [expr {$rail_split - 0.6}] [expr {$top_rail_y - 0.15}] [expr {$vdd_x + 0.15}] [expr {$top_rail_y + 0.15}]
    rect m2 [expr {$vdd_x - 0.15}] [expr {$div_head_bottom - 0.15}] [expr {$vdd_x + 0.15}] [expr {$top_rail_y + 0.15}]
    rect m2 [expr {$vdd_x - 0.15}] [expr {$div_head_bottom - 0.15}] [expr {$div_x0 + 0.15}] [expr {$div_head_bottom + 0.15}]
    cut via1 $div_x0 $div_head_bottom
    rect m1 [expr {$rail_split + 0.1}] [lindex $vdd_rail 0] [expr {$tap_x + 0.125}] [lindex $vdd_rail 1]
    rect m1 [expr {$tap_x - 0.125}] $div_head_top [expr {$tap_x + 0.125}] [lindex $vdd_rail 1]
    set foot_x [lindex $div_xs end]

    # switch, its source on the vss rail
    set en_switch_x [expr {$foot_x + [lindex $drvn_box 2] + 2.0}]
    place ${prefix}_drvn $en_switch_x $drvn_y
    set ns [expr {$en_switch_x + [stripe_x $driver_nl 1 0]}]
    set nd [expr {$en_switch_x + [stripe_x $driver_nl 1 1]}]
    rect m1 [expr {$ns - 0.355}] [expr {$drvn_y - 0.2}] [expr {$ns + 0.115}] [expr {$drvn_y + 0.2}]
    rect m1 [expr {$ns - 0.355}] [expr {$drvn_y - $driver_nw / 2.0 - 0.9}] [expr {$ns - 0.105}] [expr {$drvn_y + 0.2}]
    set rail_x1 [expr {$en_switch_x + 1.2}]

    # Rail capacitor east of the switch, channel on vss, gate to the
    # tap on m2 along the top rail.
    set cap_x [on_grid [expr {$rail_x1 + 1.0 + [lindex $rail_cap_box 2]}]]
    set cap_y [on_grid [expr {[lindex $vss_rail 1] + 0.3 + [lindex $rail_cap_box 3]}]]
    place ${prefix}_rail_cap $cap_x $cap_y
    foreach k {0 1} {
        set sx [expr {$cap_x + [stripe_x $rail_cap_l 1 $k]}]
        rect m1 [expr {$sx - 0.115}] [lindex $vss_rail 0] [expr {$sx + 0.115}] $cap_y
    }
    set cap_gate_lo [expr {$cap_y + $rail_cap_w / 2.0 + 0.16}]
    rect m1 [expr {$cap_x - 0.16}] $cap_gate_lo [expr {$cap_x + 0.16}] [expr {$top_rail_y + 0.16}]
    cut via1 $cap_x $top_rail_y
    cut via1 $tap_x $top_rail_y
    rect m2 [expr {$tap_x - 0.15}] [expr {$top_rail_y - 0.15}] [expr {$cap_x + 0.15}] [expr {$top_rail_y + 0.15}]
    set rail_x1 [expr {$cap_x + [lindex $rail_cap_box 2]}]
    pin vss m1 $rail_x0 [lindex $vss_rail 0] $rail_x1 [lindex $vss_rail 1]
    cut via1 $nd $drvn_y
    rect m2 [expr {$foot_x - 0.15}] [expr {$drvn_y - 0.15}] [expr {$nd + 0.15}] [expr {$drvn_y + 0.15}]
    rect m2 [expr {$foot_x - 0.15}] [expr {$drvn_y - 0.15}] [expr {$foot_x + 0.15}] [expr {$div_head_top + 0.15}]
    cut via1 $foot_x $div_head_top
    set en_y [expr {$drvn_y + $n_gate_hi + 1.0}]
    rect m1 [expr {$en_switch_x - 0.15}] [expr {$drvn_y + $n_gate_hi}] [expr {$en_switch_x + 0.15}] [expr {$en_y + 0.16}]
    cut via1 $en_switch_x $en_y
    pin en m2 [expr {$en_switch_x - 0.3}] [expr {$en_y - 0.2}] [expr {$en_switch_x + 0.3}] [expr {$en_y + 0.2}]

    # bit buses: g k from its driver track, na k and nb k from their resistor stubs
    for {set index 1} {$index < $track_count} {incr index} {
        set ends [concat $bus_taps($index) $bus_ends($index)]
        set x [lindex $buses $index]
        rect m3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
    }
}
