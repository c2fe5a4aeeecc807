# SIZES
set length 0.15
set switch_finger 2.5                   ;# W 80 as 32 fingers a switch
set switch_nf 16                        ;# one half of a switch
set dummy_nf 2
set inv_p_w 107.5                       ;# last stage, one half of a phase
set inv_p_nf 20
set inv_n_w 42.5
set inv_n_nf 10
set finger_count 30                     ;# neutralising capacitor of one half
set finger_length 8.4

# HAND ESTIMATES
# Gate RC of one 2.5 um finger contacted at one end: poly at 48 ohm/sq over
# 17 squares is 800 ohm, R/3 = 270 ohm distributed, and with about 4.5 fF of
# gate and overlap capacitance the time constant is 1.2 ps. The li bar in
# front of the fingers is 0.31 um tall (39 ohm/um) with a landing every
# 1.92 um, so no contact is more than 0.72 um (28 ohm) from a landing, which
# adds about 0.1 ps.
# Gate straps: metal 2, 0.4 um wide, 0.31 ohm/um, 70 um long. The straps on
# the inverter side are driven at four points each. The far straps are fed
# through the joins at both ends and carry the top-contacted half of the
# gates, 32 fingers or about 140 fF: 22 ohm end to end gives RC/8 = 0.4 ps at
# their centre, and the 8 um (lo_p) or 24 um (lo_n) from the outer drive
# point to the join adds 0.4 or 1.0 ps. The delay is the far fingers' own and
# stays out of the extraction, which carries no resistance.
# Signal straps: metal 3 at 0.047 ohm/sq, 3 um wide and 65 um long, 1.0 ohm
# end to end and 0.5 ohm from the pin at the centre to either end, the same
# for both nets of a port. Each source or drain column adds metal 1 in series
# with its own two fingers (0.2 um wide for 3.6 um, then 0.6 um wide): 2.4
# ohm to the near strap and 3.1 ohm to the far one, 1.2 and 1.6% of the 190
# ohm of two fingers, or 0.14 and 0.18 ohm for a whole switch terminal.
# Last stage bars: metal 2, 1 um tall and 9.8 um long on the PMOS, tapped at
# the centre by the 2.1 um metal 3 riser, about 0.1 ohm, under 1% of the
# half's on-resistance.
# LO wiring in Magic's extraction (`make extract`): lo_p carries 245.1 fF and
# lo_n 246.6 fF. Of these, 108.6 and 108.5 fF are the finger capacitors to the
# other phase's input (two halves of about 54 fF, 30 fingers of 8.4 um on metal
# 1 and 2). Of the rest, 42 fF goes to vddlo, nearly all of it between the
# interleaved drain and source columns of the PMOS halves, and 39 fF to vss.
# That part is set by the devices' width and the generator's column pitch
# rather than by the wiring.

set pitch 0.48                          ;# finger pitch of the kit's generator at L 0.15
set island_gap 1.2                      ;# column to column, where neighbours share no net
set dummy_gap 1.2
set rail_clear 0.3

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain sr_quad*.mag] {file delete $old}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

proc mcon {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}

proc tap_strip {diff contact x1 y1 x2 y2 with_metal} {
    rect $diff $x1 $y1 $x2 $y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        if {$with_metal} {
            rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
            rect m1 [expr {$x1 + 0.14}] [expr {$cy - 0.2}] [expr {$x2 - 0.14}] [expr {$cy + 0.2}]
        }
    } else {
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        if {$with_metal} {
            rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
            rect m1 [expr {$cx - 0.15}] [expr {$y1 + 0.14}] [expr {$cx + 0.15}] [expr {$y2 - 0.14}]
        }
    }
}

proc device {cell kind w nf viagate} {
    load $cell
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    set params [dict merge $defaults [list w $w l $::length nf $nf guard 0 viagate $viagate]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    save $cell
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# column k of a device of nf fingers centred at x
proc column {x nf k} {
    return [expr {$x - $nf * $::pitch / 2.0 + $k * $::pitch}]
}

# DEVICES
device sr_quad_switch nfet $switch_finger $switch_nf 0
device sr_quad_dummy nfet $switch_finger $dummy_nf 100
set inv_p_finger [expr {$inv_p_w / $inv_p_nf}]
set inv_n_finger [expr {$inv_n_w / $inv_n_nf}]
device sr_quad_inv_p pfet $inv_p_finger $inv_p_nf 100
device sr_quad_inv_n nfet $inv_n_finger $inv_n_nf 100

load sr_quad_build
set h [expr {$switch_finger / 2.0}]

# SWITCH ROW
# A and B take lo_p, C and D lo_n; each switch has its centroid at x = 0.
# Neighbours on one RF net share their end drain column, so the row is three
# islands of diffusion: A1 C1, B1 D1 D2 B2 and C2 A2.
set half_span [expr {$switch_nf * $pitch}]
set x_d1 [expr {$half_span / 2.0}]
set x_b1 [expr {$x_d1 + $half_span}]
set x_c1 [expr {$x_b1 + $half_span + $island_gap}]
set x_a1 [expr {$x_c1 + $half_span}]
set halves [list \
    A1 [expr {-$x_a1}] lo_p rf_p if_qp \
    C1 [expr {-$x_c1}] lo_n rf_p if_qn \
    B1 [expr {-$x_b1}] lo_p rf_n if_qn \
    D1 [expr {-$x_d1}] lo_n rf_n if_qp \
    D2 $x_d1 lo_n rf_n if_qp \
    B2 $x_b1 lo_p rf_n if_qn \
    C2 $x_c1 lo_n rf_p if_qn \
    A2 $x_a1 lo_p rf_p if_qp]
foreach {name x gate drain source} $halves {
    place sr_quad_switch $name $x 0
}

set row_left [column [expr {-$x_a1}] $switch_nf 0]
set row_right [column $x_a1 $switch_nf $switch_nf]
set x_dummy [expr {$row_right + $dummy_gap + $dummy_nf * $pitch / 2.0}]
place sr_quad_dummy DL [expr {-$x_dummy}] 0
place sr_quad_dummy DR $x_dummy 0

# dummies: every terminal on vss through one metal 1 block
set dummy_half [expr {$dummy_nf * $pitch / 2.0 + 0.2}]
foreach x [list [expr {-$x_dummy}] $x_dummy] {
    rect m1 [expr {$x - $dummy_half}] [expr {-$h - 0.5}] [expr {$x + $dummy_half}] [expr {$h + 0.5}]
}

# VERTICAL PLAN
# offsets from the edge of the switch diffusion, the same above and below
set bar_near 0.19                       ;# li bar in front of the poly contacts
set bar_far 0.5
set mcon_near 0.33
set land_near 0.27
set inner_lo 0.6                        ;# gate straps, metal 2
set inner_hi 1.0
set outer_lo 2.0                        ;# 1 um from the inner strap, since lo_p to lo_n counts twice
set outer_hi 2.4
set wide_from 3.6                       ;# columns widen past the landings and jumpers
set ring_lo 3.05
set ring_hi 3.46
set near_lo 3.6                         ;# signal straps, metal 3
set near_hi 6.6
set far_lo 6.9
set far_hi 9.9

# gate net of each side: the phases swap inner and outer between the sides
set inner_net(1) lo_p
set outer_net(1) lo_n
set inner_net(-1) lo_n
set outer_net(-1) lo_p
set near_net(1) rf_p
set far_net(1) rf_n
set near_net(-1) if_qp
set far_net(-1) if_qn

proc span {side a b} {
    global h
    set y1 [expr {$side * ($h + $a)}]
    set y2 [expr {$side * ($h + $b)}]
    if {$y1 < $y2} {return [list $y1 $y2]}
    return [list $y2 $y1]
}

# INVERTER PLACES
# lo_n halves inside, lo_p halves outside, mirrored about x = 0. Each sits on
# a boundary between halves of opposite IF nets (B|D, A|C), so that its two
# drive wires pass one if_qp and one if_qn column pair and the IF nets stay
# balanced.
set inv_half [expr {max($inv_p_nf, $inv_n_nf) * $pitch / 2.0}]
set inv_left [expr {$inv_half + 0.8}]
set inv_right [expr {max($inv_half + 0.3, $inv_n_nf * $pitch / 2.0 + 1.14)}]
set x_inv_n $half_span
set x_inv_p [expr {$x_c1 + $half_span / 2.0}]
set inverters [list \
    IPA [expr {-$x_inv_p}] lo_p lo_dp \
    INA [expr {-$x_inv_n}] lo_n lo_dn \
    INB $x_inv_n lo_n lo_dn \
    IPB $x_inv_p lo_p lo_dp]

# the drive wires land on even switch columns between the landings
set drive_points {}
foreach {name x phase input} $inverters {
    foreach offset {-1.2 1.2} {
        set target [expr {$x + $offset}]
        set best ""
        foreach {half xh gate drain source} $halves {
            for {set k 4} {$k <= $switch_nf - 2} {incr k 4} {
                set xc [column $xh $switch_nf $k]
                if {$best eq "" || abs($xc - $target) < abs($best - $target)} {set best $xc}
            }
        }
        lappend drive_points $best $phase
    }
}

# GATE CONNECTIONS
foreach {name xh gate drain source} $halves {
    foreach side {1 -1} {
        if {$side == 1} {
            set first_pad [expr {[column $xh $switch_nf 1] + $pitch / 2.0 - 0.165}]
            set last_pad [expr {[column $xh $switch_nf $switch_nf] - $pitch / 2.0 + 0.165}]
            set bar_left [expr {min($first_pad, [column $xh $switch_nf 1] - 0.2)}]
            set bar_right [expr {max($last_pad, [column $xh $switch_nf [expr {$switch_nf - 1}]] + 0.2)}]
            set landings {}
            for {set k 3} {$k < $switch_nf} {incr k 4} {lappend landings $k}
        } else {
            set first_pad [expr {[column $xh $switch_nf 0] + $pitch / 2.0 - 0.165}]
            set last_pad [expr {[column $xh $switch_nf [expr {$switch_nf - 1}]] - $pitch / 2.0 + 0.165}]
            set bar_left [expr {min($first_pad, [column $xh $switch_nf 2] - 0.2)}]
            set bar_right [expr {max($last_pad, [column $xh $switch_nf [expr {$switch_nf - 2}]] + 0.2)}]
            set landings {}
            for {set k 2} {$k <= $switch_nf - 2} {incr k 4} {lappend landings $k}
        }
        lassign [span $side $bar_near $bar_far] y1 y2
        rect li $bar_left $y1 $bar_right $y2
        if {$gate eq $inner_net($side)} {
            set strap_mid [expr {($inner_lo + $inner_hi) / 2.0}]
        } else {
            set strap_mid [expr {($outer_lo + $outer_hi) / 2.0}]
        }
        set land_far [expr {$strap_mid + 0.215}]
        foreach k $landings {
            set x [column $xh $switch_nf $k]
            lassign [span $side $mcon_near [expr {$mcon_near + 0.17}]] y1 y2
            mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            lassign [span $side $land_near $land_far] y1 y2
            rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            lassign [span $side [expr {$strap_mid - 0.13}] [expr {$strap_mid + 0.13}]] y1 y2
            via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

# gate straps, joined at both ends on metal 3
set strap_left [expr {-$x_dummy - 1.2}]
set strap_right [expr {$x_dummy + 1.2}]
foreach side {1 -1} {
    foreach {lo hi} [list $inner_lo $inner_hi $outer_lo $outer_hi] {
        lassign [span $side $lo $hi] y1 y2
        rect m2 $strap_left $y1 $strap_right $y2
    }
}
foreach {x phase} [list [expr {-$x_dummy - 0.9}] lo_p [expr {-$x_dummy + 0.4}] lo_n \
                        [expr {$x_dummy - 0.4}] lo_n [expr {$x_dummy + 0.9}] lo_p] {
    rect m3 [expr {$x - 0.2}] [expr {-$h - $outer_hi}] [expr {$x + 0.2}] [expr {$h + $outer_hi}]
    foreach side {1 -1} {
        if {$phase eq $inner_net($side)} {
            set mid [expr {($inner_lo + $inner_hi) / 2.0}]
        } else {
            set mid [expr {($outer_lo + $outer_hi) / 2.0}]
        }
        lassign [span $side [expr {$mid - 0.14}] [expr {$mid + 0.14}]] y1 y2
        via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}

# SIGNAL COLUMNS AND STRAPS
# drains (even columns) rise to the RF straps, sources (odd) fall to the IF straps
foreach {name xh gate drain source} $halves {
    for {set k 0} {$k <= $switch_nf} {incr k} {
        set x [column $xh $switch_nf $k]
        if {$k % 2 == 0} {
            set side 1
            set net $drain
        } else {
            set side -1
            set net $source
        }
        lassign [span $side 0 $wide_from] y1 y2
        rect m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        lassign [span $side $wide_from [expr {$far_hi - 0.3}]] y1 y2
        rect m1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        if {$net eq $near_net($side)} {
            lassign [span $side [expr {$near_lo + 0.5}] [expr {$near_hi - 0.5}]] y1 y2
        } else {
            lassign [span $side [expr {$far_lo + 0.5}] [expr {$far_hi - 0.5}]] y1 y2
        }
        via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}
set signal_left [expr {$row_left - 0.5}]
set signal_right [expr {$row_right + 0.5}]
foreach side {1 -1} {
    foreach {lo hi} [list $near_lo $near_hi $far_lo $far_hi] {
        lassign [span $side $lo $hi] y1 y2
        rect m3 $signal_left $y1 $signal_right $y2
    }
}

# P-TAP RING
set ring_in [expr {$x_dummy + 1.6}]
set ring_out [expr {$ring_in + 0.41}]
foreach side {1 -1} {
    lassign [span $side $ring_lo $ring_hi] y1 y2
    tap_strip psd psc [expr {-$ring_out}] $y1 $ring_out $y2 0
}
foreach x [list [expr {-$ring_out}] $ring_in] {
    tap_strip psd psc $x [expr {-$h - $ring_hi}] [expr {$x + 0.41}] [expr {$h + $ring_hi}] 1
}
foreach x [list [expr {-$x_dummy - $dummy_half}] [expr {$x_dummy + $dummy_half}]] {
    set edge [expr {$x < 0 ? -$ring_in - 0.1 : $ring_in + 0.1}]
    rect m1 [expr {min($x, $edge)}] -0.5 [expr {max($x, $edge)}] 0.5
}

# LAST LO STAGE
set hn [expr {$inv_n_finger / 2.0}]
set hp [expr {$inv_p_finger / 2.0}]
set tap_hi [expr {-$h - $far_hi - $rail_clear - 0.15}]
set tap_lo [expr {$tap_hi - 0.6}]
set y_n [expr {$tap_lo - $rail_clear - 0.6 - $hn}]
set y_p [expr {$y_n - $hn - 2.0 - $hp}]
set ntap_hi [expr {$y_p - $hp - 0.9}]
set ntap_lo [expr {$ntap_hi - 0.6}]
set bus_p_hi [expr {$y_n - $hn - 0.35}]
set bus_n_hi [expr {$y_n - $hn - 1.15}]
set inv_bar 1.0                         ;# drain and source bars, metal 2
set bar_drop 0.25                       ;# drain bar held off the gate bar

# tap row, tied to the ring's sides
tap_strip psd psc [expr {-$ring_out}] $tap_lo $ring_out $tap_hi 1
foreach x [list [expr {-$ring_out}] $ring_in] {
    rect m1 [expr {$x + 0.055}] [expr {$tap_lo + 0.2}] [expr {$x + 0.355}] [expr {-$h - $ring_lo}]
}

set cell_left [expr {-$x_inv_p - $inv_left - 0.8}]
set cell_right [expr {$x_inv_p + $inv_right + 0.8}]
rect nwell $cell_left [expr {$ntap_lo - 0.4}] $cell_right [expr {$y_p + $hp + 0.5}]
tap_strip nsd nsc [expr {$cell_left + 0.4}] $ntap_lo [expr {$cell_right - 0.4}] $ntap_hi 1

foreach {name x phase input} $inverters {
    place sr_quad_inv_n ${name}N $x $y_n
    place sr_quad_inv_p ${name}P $x $y_p
    set n_left [expr {[column $x $inv_n_nf 0] - 0.1}]
    set n_right [expr {[column $x $inv_n_nf $inv_n_nf] + 0.1}]
    set p_left [expr {[column $x $inv_p_nf 0] - 0.1}]
    set p_right [expr {[column $x $inv_p_nf $inv_p_nf] + 0.1}]
    set strap_x [expr {$x - $inv_half - 0.6}]
    set riser [expr {$n_right + 0.54}]

    # gates: four metal 1 bars and a side strap to the input bus
    foreach {yc hw} [list $y_n $hn $y_p $hp] {
        rect m1 [expr {$strap_x - 0.2}] [expr {$yc + $hw + 0.16}] [expr {$x + $inv_half + 0.3}] [expr {$yc + $hw + 0.6}]
        rect m1 [expr {$strap_x - 0.2}] [expr {$yc - $hw - 0.6}] [expr {$x + $inv_half + 0.3}] [expr {$yc - $hw - 0.16}]
    }
    rect m1 [expr {$strap_x - 0.2}] [expr {$y_p - $hp - 0.6}] [expr {$strap_x + 0.2}] [expr {$y_n + $hn + 0.6}]
    set bus_hi [expr {$input eq "lo_dp" ? $bus_p_hi : $bus_n_hi}]
    via1 [expr {$strap_x - 0.13}] [expr {$bus_hi - 0.38}] [expr {$strap_x + 0.13}] [expr {$bus_hi - 0.12}]

    # outputs on odd columns along the top edge, supplies on even ones along the bottom
    rect m2 $n_left [expr {$y_n + $hn - $inv_bar - $bar_drop}] $n_right [expr {$y_n + $hn - $bar_drop}]
    rect m2 $n_left [expr {$y_n - $hn}] $n_right [expr {$y_n - $hn + $inv_bar}]
    rect m2 $p_left [expr {$y_p + $hp - $inv_bar - $bar_drop}] $p_right [expr {$y_p + $hp - $bar_drop}]
    rect m2 $p_left $ntap_lo $p_right [expr {$y_p - $hp + $inv_bar}]
    foreach {nf yc hw} [list $inv_n_nf $y_n $hn $inv_p_nf $y_p $hp] {
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [column $x $nf $k]
            if {$k % 2} {
                via1 [expr {$xc - 0.13}] [expr {$yc + $hw - $inv_bar - $bar_drop + 0.1}] [expr {$xc + 0.13}] [expr {$yc + $hw - $bar_drop - 0.1}]
            } else {
                via1 [expr {$xc - 0.13}] [expr {$yc - $hw + 0.15}] [expr {$xc + 0.13}] [expr {$yc - $hw + $inv_bar - 0.1}]
            }
        }
    }
    via1 [expr {$p_left + 0.1}] [expr {$ntap_lo + 0.17}] [expr {$p_right - 0.1}] [expr {$ntap_hi - 0.17}]

    # vss from the NMOS bar up the side to the tap row
    rect m2 $n_right [expr {$y_n - $hn}] [expr {$riser + 0.5}] [expr {$y_n - 0.1}]
    rect m2 $riser [expr {$y_n - $hn}] [expr {$riser + 0.5}] $tap_hi
    via1 [expr {$riser + 0.12}] [expr {$tap_lo + 0.17}] [expr {$riser + 0.38}] [expr {$tap_hi - 0.17}]

    # PMOS output up to the NMOS output on metal 3
    rect m3 [expr {$x - 1.05}] [expr {$y_p + $hp - $inv_bar - $bar_drop + 0.05}] [expr {$x + 1.05}] [expr {$y_n + $hn - $bar_drop - 0.05}]
    via2 [expr {$x - 1.0}] [expr {$y_p + $hp - $inv_bar - $bar_drop + 0.1}] [expr {$x + 1.0}] [expr {$y_p + $hp - $bar_drop - 0.1}]
    via2 [expr {$x - 1.0}] [expr {$y_n + $hn - $inv_bar - $bar_drop + 0.1}] [expr {$x + 1.0}] [expr {$y_n + $hn - $bar_drop - 0.1}]
}

# input buses between the NMOS and PMOS rows
set bus_left [expr {-$x_inv_p - $inv_half - 1.0}]
set bus_right [expr {$x_inv_p - $inv_half - 0.2}]
rect m2 $bus_left [expr {$bus_p_hi - 0.5}] $bus_right $bus_p_hi
rect m2 $bus_left [expr {$bus_n_hi - 0.5}] $bus_right $bus_n_hi

# drive wires: metal 2 up to the strap side, metal 1 from there to the strap
foreach {x phase} $drive_points {
    set y_via [expr {-$h - $outer_hi - 0.32}]
    if {$phase eq $inner_net(-1)} {
        set mid [expr {-$h - ($inner_lo + $inner_hi) / 2.0}]
    } else {
        set mid [expr {-$h - ($outer_lo + $outer_hi) / 2.0}]
    }
    rect m2 [expr {$x - 0.1}] [expr {$y_n + $hn - $inv_bar + 0.1}] [expr {$x + 0.1}] [expr {$y_via + 0.18}]
    via1 [expr {$x - 0.13}] [expr {$y_via - 0.13}] [expr {$x + 0.13}] [expr {$y_via + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y_via - 0.16}] [expr {$x + 0.13}] [expr {$mid + 0.16}]
    via1 [expr {$x - 0.13}] [expr {$mid - 0.13}] [expr {$x + 0.13}] [expr {$mid + 0.13}]
}

# NEUTRALISING CAPACITORS
# Each half of the last stage has its own finger capacitor below it, from the
# other phase's input to its output: lo_dn to the lo_p halves and lo_dp to the
# lo_n halves. Fingers of metal 1 and 2 are stacked on one net, 0.14 um wide at
# a 0.28 um pitch, so the coupling is lateral. The output comb is on top and
# reaches the half's riser on metal 3, the input comb below feeds a metal 2 line
# that rises to its input bus at the centre on metal 3.
set finger_pitch 0.28
set comb 0.5
set mom_width [expr {($finger_count - 1) * $finger_pitch + 0.14}]
set mom_top [expr {$ntap_lo - 1.0}]
set mom_bottom [expr {$mom_top - 2 * $comb - $finger_length - 0.3}]
set line_dp [expr {$mom_bottom - 0.6}]           ;# top edges of the input lines
set line_dn [expr {$line_dp - 1.0}]
set inner_reach [expr {$x_inv_n + $mom_width / 2.0}]
set outer_reach [expr {$x_inv_p + $mom_width / 2.0}]

foreach {name x phase input} $inverters {
    set left [expr {$x - $mom_width / 2.0}]
    set right [expr {$x + $mom_width / 2.0}]
    set top_comb [expr {$mom_top - $comb}]
    set bottom_comb [expr {$mom_bottom + $comb}]
    foreach layer {m1 m2} {
        rect $layer $left $top_comb $right $mom_top
        rect $layer $left $mom_bottom $right $bottom_comb
        for {set k 0} {$k < $finger_count} {incr k} {
            set xf [expr {$left + $k * $finger_pitch}]
            if {$k % 2 == 0} {
                rect $layer $xf [expr {$bottom_comb + 0.3}] [expr {$xf + 0.14}] $top_comb
            } else {
                rect $layer $xf $bottom_comb [expr {$xf + 0.14}] [expr {$top_comb - 0.3}]
            }
        }
    }

    # combs stitched on both layers, the output comb up to the riser
    foreach {x1 x2} [list [expr {$left + 0.1}] [expr {$x - 0.7}] [expr {$x + 0.7}] [expr {$right - 0.1}]] {
        via1 $x1 [expr {$top_comb + 0.12}] $x2 [expr {$mom_top - 0.12}]
        via1 $x1 [expr {$mom_bottom + 0.12}] $x2 [expr {$bottom_comb - 0.12}]
    }
    via2 [expr {$x - 0.4}] [expr {$top_comb + 0.11}] [expr {$x + 0.4}] [expr {$mom_top - 0.11}]
    rect m3 [expr {$x - 0.5}] $top_comb [expr {$x + 0.5}] [expr {$y_p + $hp - $inv_bar - $bar_drop + 0.5}]

    # input comb down to its line
    set line [expr {$input eq "lo_dp" ? $line_dn : $line_dp}]
    rect m2 [expr {$x - 0.3}] [expr {$line - 0.5}] [expr {$x + 0.3}] $mom_bottom
}
rect m2 [expr {-$inner_reach}] [expr {$line_dp - 0.5}] $inner_reach $line_dp
rect m2 [expr {-$outer_reach}] [expr {$line_dn - 0.5}] $outer_reach $line_dn

# input lines up to the buses at the centre
foreach {x bus line} [list -0.6 $bus_p_hi $line_dp 0.6 $bus_n_hi $line_dn] {
    rect m3 [expr {$x - 0.25}] [expr {$line - 0.5}] [expr {$x + 0.25}] $bus
    via2 [expr {$x - 0.14}] [expr {$bus - 0.39}] [expr {$x + 0.14}] [expr {$bus - 0.11}]
    via2 [expr {$x - 0.14}] [expr {$line - 0.39}] [expr {$x + 0.14}] [expr {$line - 0.11}]
}

# FLAT CELL
flatten sr_quad
load sr_quad

# PORTS AND PROBED NETS
set index 1
proc pin {name layer x y} {
    global index
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$name ni {lo_p lo_n}} {
        port make $index
        incr index
    }
}
set near_mid [expr {$h + ($near_lo + $near_hi) / 2.0}]
set far_mid [expr {$h + ($far_lo + $far_hi) / 2.0}]
set inner_mid [expr {$h + ($inner_lo + $inner_hi) / 2.0}]
pin vddlo m1 0 [expr {($ntap_lo + $ntap_hi) / 2.0 + 0.16}]
pin vss m1 0 [expr {($tap_lo + $tap_hi) / 2.0 + 0.16}]
pin lo_dp m2 0 [expr {$bus_p_hi - 0.25}]
pin lo_dn m2 0 [expr {$bus_n_hi - 0.25}]
pin rf_p m3 [expr {$pitch / 2.0}] $near_mid
pin rf_n m3 [expr {$pitch / 2.0}] $far_mid
pin if_qp m3 0 [expr {-$near_mid}]
pin if_qn m3 0 [expr {-$far_mid}]
pin lo_p m2 0 $inner_mid
pin lo_n m2 0 [expr {-$inner_mid}]

save sr_quad
quit -noprompt
