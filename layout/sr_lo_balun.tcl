# SIZES
set length 0.15
set cg_finger 0.54                      ;# M1, W 8.1 as 15 fingers
set cs_finger 0.66                      ;# M2, W 9.9 as 15 fingers
set device_nf 15
set mim_side 30.0                       ;# C1 and C2 units
set coupling_units 11                   ;# C1
set cs_mim_w 20.0                       ;# C3
set cs_mim_l 25.0
set shunt_w 8.0                         ;# R1, 62 ohm
set shunt_l 10.3
set load_w 4.0                          ;# R3 and R5, 300 ohm
set load_l 25.0
set bias_w 1.0                          ;# R2 and R4, 20 kohm
set bias_l 60.0

# HAND ESTIMATES
# lo_in: the pin sits on a metal 3 bar 4 um wide along the west edge of the
# array, joined to the bottom plates, which are merged into one metal 3 sheet.
# From the pin to the nearest units the bar is 4 squares (0.19 ohm), split up
# and down, and the sheet adds well under 0.1 ohm.
# lo_x: the top plates of a column are bridged on metal 4 and reach a metal 5
# sheet over the array through tabs at its north and south edges (about 0.1
# ohm across the sheet and plates). A metal 5 strap 17 um tall runs on to
# x = 101 and 2.6 um tall for the last 15 um into M1's source bar: 0.06 +
# 0.16 ohm. The series path from the pin to M1's source is therefore under
# 0.5 ohm against the 50 ohm source and the 11 ohm of C1 at 720 MHz. R1 sits
# in the array's empty slot at the pin with its own stack up to the sheet.
# vss: the shunt's return and M2's source share a trunk of metal 1 and 2 in
# parallel, 4 um tall for 111 um under the array (1.7 ohm) and 2.7 um tall for
# 42 um on the axis (1.0 ohm). The 2.7 ohm would be 4% of R1 or 1% of M2's
# 1/gm, so the pin is placed at the shunt, where the input match needs it,
# and M2 takes the small degeneration.
# lo_bp and lo_bn: each output is metal 1 from the drains into its load's
# contact, then metal 2 0.85 um wide and 7.2 um long to the east edge, 1 ohm in
# series with 300 ohm. Both are mirror images about the axis, and in Magic's
# extraction (`make extract`) lo_bp carries 6.8 fF and lo_bn 6.9 fF.
# Gates: a 0.54 um finger contacted at one end is 3.6 squares of poly, 58 ohm
# distributed with under 1 fF, about 0.05 ps. cg_gate is held by C2 and
# cs_gate is fed through C3, both on metal 2 and 4 for under 30 um.

set pitch 0.48                          ;# finger pitch of the kit's generator at L 0.15
set cap_gap 1.2                         ;# MIM unit to unit
set mim_clear 1.34                      ;# metal 3 of another net to a MIM (capm.11)

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain sr_lo_balun*.mag] {file delete $old}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc wipe {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc via1 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via3_draw
}

proc via4 {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via4_draw
}

proc mcon {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}

# metal 1 up to metal 3 through one footprint
proc stack13 {x1 y1 x2 y2} {
    via1 $x1 $y1 $x2 $y2
    via2 $x1 $y1 $x2 $y2
}

proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set cx [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect m1 [expr {$x1 + 0.14}] [expr {$cy - 0.2}] [expr {$x2 - 0.14}] [expr {$cy + 0.2}]
    } else {
        rect psc [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        rect m1 [expr {$cx - 0.15}] [expr {$y1 + 0.14}] [expr {$cx + 0.15}] [expr {$y2 - 0.14}]
    }
}

proc generate {cell kind params} {
    load $cell
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $params]
    save $cell
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# column k of a device of nf fingers centred at x
proc column {x k} {
    return [expr {$x - $::device_nf * $::pitch / 2.0 + $k * $::pitch}]
}

# A MIM unit from the generator is centred on its bottom plate with the plate's
# contact strip: w + 1.86 wide and l + 0.4 tall, the cap itself 0.2 in from
# the far side of the strip. Units here are all flipped, strip to the west.
proc mim_edges {xc yc w l} {
    set half [expr {($w + 1.86) / 2.0}]
    return [dict create \
        plate_w [expr {$xc - $half}] plate_e [expr {$xc + $half}] \
        plate_s [expr {$yc - $l / 2.0 - 0.2}] plate_n [expr {$yc + $l / 2.0 + 0.2}] \
        cap_w [expr {$xc + $half - 0.2 - $w}] cap_e [expr {$xc + $half - 0.2}] \
        top_w [expr {$xc + $half - $w + 0.005}] top_e [expr {$xc + $half - 0.395}] \
        top_s [expr {$yc - $l / 2.0 + 0.195}] top_n [expr {$yc + $l / 2.0 - 0.195}] \
        strip_w [expr {$xc - $half + 0.02}] strip_e [expr {$xc - $half + 0.5}]]
}

# DEVICES
set mos_params [list l $length nf $device_nf guard 0 viagate 0]
generate sr_lo_balun_cg nfet_01v8_lvt [concat $mos_params w $cg_finger]
generate sr_lo_balun_cs nfet_01v8_lvt [concat $mos_params w $cs_finger]
generate sr_lo_balun_unit cap_mim_m3_1 [list w $mim_side l $mim_side]
generate sr_lo_balun_c3 cap_mim_m3_1 [list w $cs_mim_w l $cs_mim_l]
generate sr_lo_balun_shunt res_generic_po [list w $shunt_w l $shunt_l guard 0]
generate sr_lo_balun_load res_generic_po [list w $load_w l $load_l guard 0]

# The kit's Magic draws res_high_po only at its five fixed widths (0.35 to
# 5.73 um), while the schematic's bias resistors are 1 um wide. The 1.41 um
# procedure is used with w set to 1 um; Magic extracts the body as
# sky130_fd_pr__res_high_po with its drawn w and l + 0.16.
load sr_lo_balun_bias
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list w $bias_w l $bias_l wmax $bias_w guard 0]]
save sr_lo_balun_bias

load sr_lo_balun_build

# FLOOR PLAN
# C1 fills a 4 by 3 grid west of the core, with R1 in the slot at the lo_in
# pin. The core is mirrored about y = 0: M1 and its load above, M2 and its
# load below, the outputs leaving east toward the driver.
set unit_half [expr {($mim_side + 1.86) / 2.0}]
set pitch_x [expr {$mim_side + 1.86 + $cap_gap}]
set pitch_y [expr {$mim_side + 0.4 + $cap_gap}]
set array_e [expr {1.5 * $pitch_x + $unit_half}]
set array_n [expr {$pitch_y + $mim_side / 2.0 + 0.2}]
set slot_x [expr {-1.5 * $pitch_x}]

set x_gate_caps 84.0                    ;# C2 above, C3 below
set y_c2 $pitch_y
set y_c3 [expr {-4.0 - $cs_mim_l / 2.0 - 0.2}]
set x_r2 103.0
set x_r4 105.5
set xm 112.0                            ;# M1, M2 and their loads
set y_m1 3.5
set y_m2 [expr {-$y_m1 - $cg_finger / 2.0 + $cs_finger / 2.0}]
set h1 [expr {$cg_finger / 2.0}]
set h2 [expr {$cs_finger / 2.0}]
set drain_edge [expr {$y_m1 + $h1}]     ;# outer diffusion edge of either device
set load_y [expr {$drain_edge + 1.3 + 0.83 + $load_l / 2.0 + 2.15}]
set x_vdda 117.5                        ;# vdda riser, metal 3
set ring_w -70.41
set ring_e 120.41
set ring_n [expr {$array_n + 3.0}]

# C1 ARRAY
set units {}
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 3} {incr r} {
        if {$c == 0 && $r == 1} continue
        lappend units [expr {($c - 1.5) * $pitch_x}] [expr {($r - 1) * $pitch_y}]
    }
}
if {[llength $units] != 2 * $coupling_units} {
    error "the grid holds [expr {[llength $units] / 2}] units, not $coupling_units"
}
set index 0
foreach {x y} $units {
    place sr_lo_balun_unit C1_$index $x $y h
    incr index
}

# bottom plates: one metal 3 sheet, open at the slot, and a bar to the pin
rect m3 [expr {-$array_e}] [expr {-$array_n}] $array_e $array_n
wipe m3 [expr {$slot_x - $pitch_x / 2.0}] [expr {-$pitch_y / 2.0}] [expr {$slot_x + $pitch_x / 2.0}] [expr {$pitch_y / 2.0}]
rect m3 -69.5 [expr {-$array_n}] [expr {-$array_e}] $array_n
rect m3 $ring_w -1.0 -69.5 1.0

# top plates: Magic stacks nothing on a MIM contact, so the plates of a column
# are bridged on metal 4 and reach the metal 5 sheet through tabs past the
# array's north and south edges
set tab_reach [expr {$array_n + 1.8}]
foreach {x y} $units {
    set e [mim_edges $x $y $mim_side $mim_side]
    set x1 [expr {[dict get $e top_w] + 1.0}]
    set x2 [expr {[dict get $e top_e] - 1.0}]
    if {$y > 0} {
        rect m4 $x1 [expr {[dict get $e top_n] - 0.1}] $x2 $tab_reach
        via4 [expr {$x1 + 0.3}] [expr {$array_n + 0.4}] [expr {$x2 - 0.3}] [expr {$array_n + 1.6}]
    } elseif {$y < 0} {
        rect m4 $x1 [expr {-$tab_reach}] $x2 [expr {[dict get $e top_s] + 0.1}]
        via4 [expr {$x1 + 0.3}] [expr {-$array_n - 1.6}] [expr {$x2 - 0.3}] [expr {-$array_n - 0.4}]
    }
    if {$x > $slot_x && $y < $pitch_y / 2.0} {
        set above [mim_edges $x [expr {$y + $pitch_y}] $mim_side $mim_side]
        rect m4 [dict get $e top_w] [expr {[dict get $e top_n] - 0.1}] [dict get $e top_e] [expr {[dict get $above top_s] + 0.1}]
    }
}
rect m5 [expr {-$array_e + 1.0}] [expr {-$tab_reach - 0.15}] $array_e [expr {$tab_reach + 0.15}]

# R1 IN THE SLOT
# lo_x end up to the sheet, vss end west to the ring at the pin
set shunt_end [expr {$shunt_l / 2.0}]
place sr_lo_balun_shunt R1 $slot_x 0
set sx1 [expr {$slot_x - 3.7}]
set sx2 [expr {$slot_x + 3.7}]
stack13 $sx1 [expr {$shunt_end + 0.3}] $sx2 [expr {$shunt_end + 1.85}]
via3 $sx1 [expr {$shunt_end + 0.3}] $sx2 [expr {$shunt_end + 1.85}]
rect m4 [expr {$sx1 - 0.2}] [expr {$shunt_end + 0.1}] [expr {$sx2 + 0.2}] [expr {$shunt_end + 2.05}]
via4 [expr {$sx1 + 0.2}] [expr {$shunt_end + 0.4}] [expr {$sx2 - 0.2}] [expr {$shunt_end + 1.75}]
rect m1 [expr {$ring_w + 0.2}] [expr {-$shunt_end - 2.05}] [expr {$slot_x - 3.98}] [expr {-$shunt_end - 0.2}]

# vss trunk on metal 1 and 2 from the shunt to M2, under the sheet and on the axis
set trunk_top -0.2
rect m1 [expr {$slot_x + 3.98}] -4.2 $array_e $trunk_top
rect m2 [expr {$slot_x + 3.98}] -4.2 $array_e $trunk_top
rect m1 [expr {$slot_x - 3.98}] [expr {-$shunt_end - 2.05}] [expr {$slot_x + 4.5}] [expr {-$shunt_end - 0.2}]
rect m1 [expr {$slot_x + 3.98}] [expr {-$shunt_end - 2.05}] [expr {$slot_x + 5.5}] $trunk_top
rect m1 $array_e -2.9 [expr {$xm - 3.7}] $trunk_top
rect m2 $array_e -2.9 [expr {$xm - 4.6}] $trunk_top
for {set x [expr {$slot_x + 6.0}]} {$x < $xm - 6.0} {set x [expr {$x + 8.0}]} {
    via1 $x -2.6 [expr {$x + 4.0}] -0.5
}

# GATE CAPACITORS
place sr_lo_balun_unit C2 $x_gate_caps $y_c2 h
place sr_lo_balun_c3 C3 $x_gate_caps $y_c3 h
set c2 [mim_edges $x_gate_caps $y_c2 $mim_side $mim_side]
set c3 [mim_edges $x_gate_caps $y_c3 $cs_mim_w $cs_mim_l]
set stack_x1 [expr {[dict get $c2 cap_e] + $mim_clear + 0.1}]
set stack_x2 [expr {$stack_x1 + 0.8}]

# C2 bottom plate up to the ring's north side
rect m3 [expr {[dict get $c2 plate_w] + 2.0}] [dict get $c2 plate_n] [expr {[dict get $c2 plate_e] - 2.0}] [expr {$ring_n - 0.1}]
stack13 [expr {[dict get $c2 plate_w] + 2.1}] [expr {$ring_n - 0.85}] [expr {[dict get $c2 plate_e] - 2.1}] [expr {$ring_n - 0.15}]

# C2 top plate east to cg_gate, C3 top plate east to cs_gate
set y_cg 28.5
foreach {cap y_bar} [list $c2 $y_cg $c3 [expr {-$y_cg}]] {
    rect m4 [expr {[dict get $cap top_e] - 0.5}] [expr {$y_bar - 0.4}] [expr {$stack_x2 + 0.05}] [expr {$y_bar + 0.4}]
    via3 $stack_x1 [expr {$y_bar - 0.35}] $stack_x2 [expr {$y_bar + 0.35}]
    via2 $stack_x1 [expr {$y_bar - 0.35}] $stack_x2 [expr {$y_bar + 0.35}]
    rect m2 $stack_x1 [expr {$y_bar - 0.4}] [expr {$xm - 4.1}] [expr {$y_bar + 0.4}]
}

# C3 bottom plate: its strip rises into the lo_x strap
set sw [dict get $c3 strip_w]
rect m4 $sw [expr {[dict get $c3 plate_n] - 0.3}] [expr {$sw + 0.48}] -1.0
rect m4 $sw [expr {[dict get $c3 plate_n] + 0.1}] [expr {$sw + 1.8}] -1.0
via4 [expr {$sw + 0.3}] -2.6 [expr {$sw + 1.5}] -1.3

# lo_x strap on metal 5, wide to x = 101 and narrow into M1
rect m5 $array_e -3.0 101.0 14.0
rect m5 101.0 0.3 [expr {$xm + 3.8}] 2.9

# BIAS RESISTORS
# R2 (vcg south, cg_gate north) and R4 (vcs north, cs_gate south) side by side
place sr_lo_balun_bias R2 $x_r2 0
place sr_lo_balun_bias R4 $x_r4 0
set pad_lo [expr {$bias_l / 2.0 + 0.05}]
set pad_hi [expr {$bias_l / 2.0 + 2.0}]
foreach {x side} [list $x_r2 1 $x_r4 -1] {
    set y_bar [expr {$side * $y_cg}]
    set y_pad [expr {$side * $pad_lo}]
    rect m1 [expr {$x - 0.3}] [expr {min($y_bar, $y_pad) - 0.4}] [expr {$x + 0.3}] [expr {max($y_bar, $y_pad) + 0.4}]
    via1 [expr {$x - 0.15}] [expr {$y_bar - 0.3}] [expr {$x + 0.15}] [expr {$y_bar + 0.3}]
}
foreach {x side} [list $x_r2 -1 $x_r4 1] {
    set y1 [expr {$side * ($pad_lo + 0.5)}]
    set y2 [expr {$side * ($pad_hi - 0.3)}]
    via1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    rect m2 [expr {$x - 0.2}] [expr {min($y1, $side * $ring_n)}] [expr {$x + 0.2}] [expr {max($y1, $side * $ring_n)}]
}

# M1 AND M2
place sr_lo_balun_cg M1 $xm $y_m1
place sr_lo_balun_cs M2 $xm $y_m2
set gate_x1 [expr {$xm - 4.4}]
set gate_x2 [expr {$xm - 4.1}]
foreach {yc hw side} [list $y_m1 $h1 1 $y_m2 $h2 -1] {
    # gate contacts on li bars at both ends of the fingers, joined at the west end
    foreach end {1 -1} {
        set y1 [expr {$yc + $end * ($hw + 0.19)}]
        set y2 [expr {$yc + $end * ($hw + 0.5)}]
        rect li $gate_x1 [expr {min($y1, $y2)}] [expr {$xm + 3.53}] [expr {max($y1, $y2)}]
    }
    rect li $gate_x1 [expr {$yc - $hw - 0.5}] $gate_x2 [expr {$yc + $hw + 0.5}]
    mcon [expr {$gate_x1 + 0.065}] [expr {$yc - 0.2}] [expr {$gate_x2 - 0.065}] [expr {$yc + 0.2}]
    via1 [expr {$gate_x1 + 0.02}] [expr {$yc - 0.2}] [expr {$gate_x2 - 0.02}] [expr {$yc + 0.2}]
    rect m2 [expr {$gate_x1 - 0.05}] [expr {min($yc, $side * $y_cg)}] [expr {$gate_x2 + 0.05}] [expr {max($yc, $side * $y_cg)}]

    # drains (even columns) out to the load, sources (odd) in toward the axis
    set outer [expr {$side * ($drain_edge + 0.8)}]
    set inner [expr {$yc - $side * ($hw + 0.8)}]
    for {set k 0} {$k <= $device_nf} {incr k} {
        set x [column $xm $k]
        set y_to [expr {$k % 2 ? $inner : $outer}]
        rect m1 [expr {$x - 0.1}] [expr {min($yc, $y_to)}] [expr {$x + 0.1}] [expr {max($yc, $y_to)}]
    }
    # The drain bar reaches the load's contact through a 2 um neck. Metal 1
    # over 3 um in both directions would ask 0.28 um between the generator's
    # columns, which sit 0.25 um apart.
    set y1 $outer
    set y2 [expr {$side * ($drain_edge + 1.8)}]
    rect m1 [expr {$xm - 3.7}] [expr {min($y1, $y2)}] [expr {$xm + 3.7}] [expr {max($y1, $y2)}]
    set y3 [expr {$side * ($drain_edge + 2.8)}]
    rect m1 [expr {$xm - 1.0}] [expr {min($y1, $y3)}] [expr {$xm + 1.0}] [expr {max($y1, $y3)}]
}

# M1 sources: a bar stacked up to the lo_x strap
set bar_lo 0.6
set bar_hi [expr {$y_m1 - $h1 - 0.8}]
rect m1 [expr {$xm - 3.7}] $bar_lo [expr {$xm + 3.7}] $bar_hi
stack13 [expr {$xm - 3.5}] [expr {$bar_lo + 0.1}] [expr {$xm + 3.5}] [expr {$bar_hi - 0.1}]
via3 [expr {$xm - 3.5}] [expr {$bar_lo + 0.1}] [expr {$xm + 3.5}] [expr {$bar_hi - 0.1}]
rect m4 [expr {$xm - 3.7}] 0.45 [expr {$xm + 3.7}] 2.6
via4 [expr {$xm - 3.4}] 0.9 [expr {$xm + 3.4}] 2.15

# M2 sources: a bar into the tap row and the trunk
set tap_lo -1.2
set tap_hi -0.79
rect m1 [expr {$xm - 3.7}] [expr {$y_m2 + $h2 + 0.8}] [expr {$xm + 3.7}] $tap_hi
tap_strip [expr {$xm - 3.9}] $tap_lo $ring_e $tap_hi

# LOADS
place sr_lo_balun_load R3 $xm $load_y
place sr_lo_balun_load R5 $xm [expr {-$load_y}]
set load_pad [expr {$load_y + $load_l / 2.0 + 0.2}]
foreach side {1 -1} {
    # output east to the edge on metal 2
    set y1 [expr {$side * ($drain_edge + 0.85)}]
    set y2 [expr {$side * ($drain_edge + 1.7)}]
    via1 [expr {$xm + 1.2}] [expr {min($y1, $y2) + 0.05}] [expr {$xm + 3.5}] [expr {max($y1, $y2) - 0.05}]
    rect m2 [expr {$xm + 1.2}] [expr {min($y1, $y2)}] $ring_e [expr {max($y1, $y2)}]

    # vdda bar over the far contact, east to the riser
    set y1 [expr {$side * ($load_pad + 0.2)}]
    set y2 [expr {$side * ($load_pad + 1.6)}]
    via1 [expr {$xm - 1.7}] [expr {min($y1, $y2)}] [expr {$xm + 1.7}] [expr {max($y1, $y2)}]
    set y3 [expr {$side * ($load_pad + 2.6)}]
    rect m2 [expr {$xm - 1.9}] [expr {min($y1, $y3)}] [expr {$x_vdda + 1.2}] [expr {max($y1, $y3)}]
    via2 $x_vdda [expr {min($y2, $y3) + 0.1}] [expr {$x_vdda + 1.2}] [expr {max($y2, $y3) - 0.1}]
}
rect m3 $x_vdda [expr {-$load_pad - 2.6}] [expr {$x_vdda + 1.2}] [expr {$load_pad + 2.6}]

# P-TAP RING
tap_strip $ring_w [expr {-$ring_n}] $ring_e [expr {-$ring_n + 0.41}]
tap_strip $ring_w [expr {$ring_n - 0.41}] $ring_e $ring_n
tap_strip $ring_w [expr {-$ring_n}] [expr {$ring_w + 0.41}] $ring_n
tap_strip [expr {$ring_e - 0.41}] [expr {-$ring_n}] $ring_e $ring_n
rect m1 [expr {[dict get $c2 plate_w] + 2.0}] [expr {$ring_n - 0.9}] [expr {[dict get $c2 plate_e] - 2.0}] [expr {$ring_n - 0.06}]

# nbias passes the cell unused: a stub at the north edge
set x_nbias 109.0
rect m2 [expr {$x_nbias - 0.3}] [expr {$ring_n - 1.5}] [expr {$x_nbias + 0.3}] $ring_n

# FLAT CELL
flatten sr_lo_balun
load sr_lo_balun

# PORTS AND PROBED NETS
set index 1
proc pin {name layer x y} {
    global index
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$name ni {lo_x cg_gate cs_gate}} {
        port make $index
        incr index
    }
}
pin vdda m3 [expr {$x_vdda + 0.6}] 0
pin vss m1 [expr {$ring_w + 2.0}] [expr {-$shunt_end - 1.1}]
pin nbias m2 $x_nbias [expr {$ring_n - 0.5}]
pin vcg m2 $x_r2 [expr {-$ring_n + 0.5}]
pin vcs m2 $x_r4 [expr {$ring_n - 0.5}]
pin lo_in m3 [expr {$ring_w + 0.3}] 0
pin lo_bp m2 [expr {$ring_e - 0.3}] [expr {$drain_edge + 1.35}]
pin lo_bn m2 [expr {$ring_e - 0.3}] [expr {-$drain_edge - 1.35}]
pin lo_x m5 0 0
pin cg_gate m2 [expr {$xm - 4.25}] 15.0
pin cs_gate m2 [expr {$xm - 4.25}] -15.0

save sr_lo_balun
quit -noprompt
