# SIZES
# name kind W L nf, as in the schematic; the chains' A devices stand for both phases
set sizes {
    MB1 nfet 5 1 1
    MB2 pfet 5 1 1
    MB3 pfet 5 1 1
    MB4 nfet 5 0.5 1
    MT nfet 150 0.5 30
    M1 nfet 30 0.15 12
    MRP pfet 11.25 0.15 1
    MRN nfet 4.6 0.15 1
    MI1AP pfet 22.5 0.15 2
    MI1AN nfet 9 0.15 2
    MX1AP pfet 5.625 0.15 1
    MX1AN nfet 2.25 0.15 1
    MI2AP pfet 26.4 0.15 2
    MI2AN nfet 12 0.15 2
    MX2AP pfet 6.6 0.15 1
    MX2AN nfet 3.0 0.15 1
    MI3AP pfet 84 0.15 10
    MI3AN nfet 36 0.15 8
    MX3AP pfet 21 0.15 2
    MX3AN nfet 9 0.15 2
    MLE nfet 1 0.15 1
    MLPE pfet 0.42 0.5 1
    MBP pfet 1 0.15 1
    MRS10 nfet 10 0.15 2
    MSB1 nfet 20 0.15 4
    MCP nfet 0.42 0.15 1
    MCPP pfet 0.42 0.15 1
}
set limiter_units 6                     ;# M1 and M2 each as six two-finger units, alternating
set cap_unit 30                         ;# CD 44 and CDD 17 units, um
set cc_side 10                          ;# CC1, CC2, CR
set cb_side 20
set rl_l 2                              ;# RL1, RL2 res_high_po W 1
set rb_l 40                             ;# RB1, RB2 res_high_po W 0.35
set rd_w 20                             ;# RD res_generic_po L 2

# HAND ESTIMATES
# Stage 3 gate: each inverter's gate is driven from its strap through li bars
# 0.31 um tall at 12.8 ohm/sq. Outside the device the bars are covered with
# metal 1, so about 1.5 um of bare li (60 ohm) remains at the crossing of the
# other vertical and inside the finger span. Each of the four bars carries a
# quarter of the stage's 120 um of gate, about 40 fF, so the bar adds
# 60 ohm x 40 fF = 2.4 ps, and half of that at the mean finger. The fingers
# themselves are 8.4 um (P) and 4.5 um (N) contacted at one end, poly at
# 48 ohm/sq: R/3 is 900 ohm over 12 fF, about 1 ps at the far P finger.
# Chain verticals: metal 1 at 0.125 ohm/sq, 0.26 um wide and about 30 um from
# a stage's output to the next stage's bars, 15 ohm into 40 to 190 fF, under
# 3 ps. Both phases run the same length, so the delay cancels in the skew.
# lo_dp and lo_dn: metal 1 from the stage 3 channel to the top edge, about
# 16 um on both sides, 8 ohm into the quad's 250 fF gate load, 2 ps common
# to both phases.
# Limiter gates: the units' straps hang from one track a phase on metal 2,
# 0.3 um wide and 30 um long (0.125 ohm/sq, 12 ohm end to end), into 6 units
# of about 6 fF, well under 1 ps.
# Slicer inputs: CC1 and CC2 reach their slice nodes through an island,
# 6.5 um of metal 2 and about 48 um of metal 1 up to stage 1, some 25 ohm
# against the 36 kohm bias resistors, so the coupling corner does not move.

set pitch_short 0.48                    ;# finger pitch of the kit's generator at L 0.15, nf 2 or more
set track_pitch 0.7
set out_dir build/layout
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain sr_lo_driver*.mag] {file delete $old}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via3 {x y} {
    box values [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

proc mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

proc vline {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# horizontal tap strip on li with its supply strap on metal 2
proc tap {kind y x1 x2} {
    if {$kind eq "p"} {
        rect psd $x1 $y $x2 [expr {$y + 0.42}]
        rect psc [expr {$x1 + 0.12}] [expr {$y + 0.125}] [expr {$x2 - 0.12}] [expr {$y + 0.295}]
    } else {
        rect nsd $x1 $y $x2 [expr {$y + 0.42}]
        rect nsc [expr {$x1 + 0.12}] [expr {$y + 0.125}] [expr {$x2 - 0.12}] [expr {$y + 0.295}]
    }
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.125}] [expr {$x2 - 0.04}] [expr {$y + 0.295}]
    rect m2 $::rail_left [expr {$y - 0.04}] $::rail_right [expr {$y + 0.46}]
    if {$kind eq "p"} {
        lappend ::vss_straps [expr {$y + 0.21}]
    } else {
        lappend ::vdd_straps [expr {$y + 0.21}]
    }
    return [expr {$y + 0.21}]
}

# a tap tied to its strap where no source lands
proc tie {x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    via1 $x $y
}

proc device_cell {cell kind finger l nf} {
    load $cell
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    set params [dict merge $defaults [list w $finger l $l nf $nf guard 0 viagate 0]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    save $cell
}

proc cell_name {kind w l nf} {
    return [string map {. p} "sr_lo_driver_${kind}_${w}_${l}_${nf}"]
}

# column pitch and outer column offset of the generator's device
proc geometry {l nf} {
    if {$nf >= 2 && $l < 0.2} {
        set pitch $::pitch_short
    } else {
        set pitch [expr {$l + 0.29}]
    }
    if {$nf == 1} {
        return [list $pitch [expr {$pitch / 2.0}]]
    }
    return [list $pitch [expr {$nf * $pitch / 2.0}]]
}

# place a device centred at x, y; mirrored ones are flipped about their own centre
proc put {name kind w l nf x y {mirrored 0}} {
    global dev
    set cell [cell_name $kind $w $l $nf]
    if {$mirrored} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
    lassign [geometry $l $nf] pitch outer
    set h [expr {double($w) / $nf}]
    set dev($name) [dict create x $x y $y nf $nf h $h pitch $pitch outer $outer \
        sign [expr {$mirrored ? -1 : 1}] kind $kind]
}

proc col {name k} {
    global dev
    set d $dev($name)
    set offset [expr {-[dict get $d outer] + $k * [dict get $d pitch]}]
    return [expr {[dict get $d x] + [dict get $d sign] * $offset}]
}

proc top {name} {
    global dev
    return [expr {[dict get $dev($name) y] + [dict get $dev($name) h] / 2.0}]
}

proc bottom {name} {
    global dev
    return [expr {[dict get $dev($name) y] - [dict get $dev($name) h] / 2.0}]
}

proc sources {name} {
    set list {}
    for {set k 0} {$k <= [dict get $::dev($name) nf]} {incr k 2} {lappend list $k}
    return $list
}

proc drains {name} {
    set list {}
    for {set k 1} {$k <= [dict get $::dev($name) nf]} {incr k 2} {lappend list $k}
    return $list
}

# Gate: li bars along both ends of the fingers, joined by a metal 1 strap at
# strap_x that runs on to y_to, where a via lands on a track or a tap strap.
proc gate {name strap_x {y_to ""}} {
    set xs [list [col $name 0] [col $name [dict get $::dev($name) nf]]]
    set x1 [expr {min([lindex $xs 0], [lindex $xs 1], $strap_x - 0.12)}]
    set x2 [expr {max([lindex $xs 0], [lindex $xs 1], $strap_x + 0.12)}]
    set top_bar [expr {[top $name] + 0.355}]
    set bottom_bar [expr {[bottom $name] - 0.355}]
    foreach yc [list $top_bar $bottom_bar] {
        rect li $x1 [expr {$yc - 0.155}] $x2 [expr {$yc + 0.155}]
        mcon $strap_x $yc
    }
    set y1 [expr {$bottom_bar - 0.2}]
    set y2 [expr {$top_bar + 0.2}]
    if {$y_to ne ""} {
        set y1 [expr {min($y1, $y_to - 0.13)}]
        set y2 [expr {max($y2, $y_to + 0.13)}]
    }
    vline $strap_x $y1 $y2
    if {$y_to ne ""} {via1 $strap_x $y_to}
    return [list $top_bar $bottom_bar]
}

# metal 1 over the bars between two x, so the gate current leaves the li early
proc cover {y x1 x2} {
    if {abs($x2 - $x1) < 0.5} return
    rect m1 [expr {min($x1, $x2)}] [expr {$y - 0.155}] [expr {max($x1, $x2)}] [expr {$y + 0.155}]
    mcon [expr {($x1 + $x2) / 2.0}] $y
}

# columns run on in metal 1 from the diffusion to y_to, with a via there;
# tap 1 also contacts the tap's li
proc reach {name columns y_to {tap 0}} {
    foreach k $columns {
        set x [col $name $k]
        if {$y_to > [dict get $::dev($name) y]} {
            set y1 [expr {[top $name] - 0.05}]
        } else {
            set y1 [expr {[bottom $name] + 0.05}]
        }
        rect m1 [expr {$x - 0.115}] [expr {min($y1, $y_to)}] [expr {$x + 0.115}] [expr {max($y1, $y_to)}]
        if {$tap} {mcon $x $y_to}
        via1 $x $y_to
    }
}

# kit capacitor and resistor cells
proc mim_cell {cell side nx ny} {
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side nx $nx ny $ny]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $cell
}

proc res_cell {cell type w l} {
    load $cell
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l guard 0]]
    sky130::sky130_fd_pr__${type}_draw $params
    save $cell
}

# DEVICE CELLS
foreach {name kind w l nf} $sizes {
    device_cell [cell_name $kind $w $l $nf] $kind [expr {double($w) / $nf}] $l $nf
}
set unit_w [expr {30.0 / $limiter_units}]
device_cell [cell_name nfet $unit_w 0.15 2] nfet [expr {$unit_w / 2}] 0.15 2
res_cell sr_lo_driver_rl res_high_po_0p35 1 $rl_l
res_cell sr_lo_driver_rb res_high_po_0p35 0.35 $rb_l
res_cell sr_lo_driver_rd res_generic_po $rd_w 2
mim_cell sr_lo_driver_cc $cc_side 1 1
mim_cell sr_lo_driver_cb $cb_side 1 1
mim_cell sr_lo_driver_unit $cap_unit 1 1

load sr_lo_driver_build
set rail_left -34.2
set rail_right 34.2
set x_vss 32.0
set x_vdd 33.5
set vss_straps {}
set vdd_straps {}

proc size_of {name} {
    foreach {n kind w l nf} $::sizes {
        if {$n eq $name} {return [list $kind $w $l $nf]}
    }
    error "no size for $name"
}

proc place {name x y {mirrored 0} {as ""}} {
    if {$as eq ""} {set as $name}
    lassign [size_of $as] kind w l nf
    put $name $kind $w $l $nf $x $y $mirrored
}

proc channel {first count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {lappend list [expr {$first + $k * $::track_pitch}]}
    return $list
}

# N row tops at n_top, P row bottoms at p_bottom
proc n_at {n_top name x {mirrored 0} {as ""}} {
    if {$as eq ""} {set as $name}
    lassign [size_of $as] kind w l nf
    place $name $x [expr {$n_top - double($w) / $nf / 2.0}] $mirrored $as
}

proc p_at {p_bottom name x {mirrored 0} {as ""}} {
    if {$as eq ""} {set as $name}
    lassign [size_of $as] kind w l nf
    place $name $x [expr {$p_bottom + double($w) / $nf / 2.0}] $mirrored $as
}

proc strap_of {name side} {
    return [expr {[dict get $::dev($name) x] + $side * ([dict get $::dev($name) outer] + 0.7)}]
}

# BIAS AND POWER-DOWN
set y 0.0
set bias_ptap [tap p $y -27.0 27.0]
set n_top [expr {$y + 1.25 + 5.0}]
lassign [channel [expr {$n_top + 1.1}] 8] t_tail t_nbias t_enable t_disable t_tail_gate t_dis t_en t_bias
set p_bottom [expr {$t_bias + 1.05}]

n_at $n_top MT 0
n_at $n_top MB4 -17.5
n_at $n_top MB1a -20 0 MB1
n_at $n_top MB1b -23 0 MB1
n_at $n_top MBT 16 0 MLE
n_at $n_top MLE 20
n_at $n_top MLD 23 0 MLE
p_at $p_bottom MB2a -20 0 MB2
p_at $p_bottom MB2b -23 0 MB2
p_at $p_bottom MB3a -10 0 MB3
p_at $p_bottom MB3b -7 0 MB3
p_at $p_bottom MBP -4
p_at $p_bottom MLPE 21.5
p_at $p_bottom MLPD 24.5 0 MLPE
set p_top [expr {$p_bottom + 5.0}]
set bias_ntap_y [expr {$p_top + 0.75}]
rect nwell -27.4 [expr {$p_bottom - 1.0}] 27.4 [expr {$bias_ntap_y + 0.72}]
set bias_ntap [tap n $bias_ntap_y -27.0 27.0]

foreach name {MT MB4 MB1a MB1b MBT MLE MLD} {reach $name [sources $name] $bias_ptap 1}
foreach name {MB2a MB2b MB3a MB3b MBP MLPE MLPD} {reach $name [sources $name] $bias_ntap 1}
reach MT [drains MT] $t_tail
gate MT [strap_of MT -1] $t_tail_gate
reach MB4 1 $t_tail_gate
gate MB4 [strap_of MB4 -1] $t_tail_gate
foreach name {MB1a MB1b} {
    reach $name 1 $t_bias
    gate $name [strap_of $name -1] $t_nbias
}
reach MBT 1 $t_tail_gate
gate MBT [strap_of MBT 1] $t_dis
reach MLE 1 $t_dis
gate MLE [strap_of MLE 1] $t_enable
reach MLD 1 $t_en
gate MLD [strap_of MLD 1] $t_disable
foreach name {MB2a MB2b} {
    reach $name 1 $t_bias
    gate $name [strap_of $name -1] $t_bias
}
foreach name {MB3a MB3b} {
    reach $name 1 $t_tail_gate
    gate $name [strap_of $name -1] $t_bias
}
reach MBP 1 $t_bias
gate MBP [strap_of MBP -1] $t_en
reach MLPE 1 $t_en
gate MLPE [strap_of MLPE 1] $t_dis
reach MLPD 1 $t_dis
gate MLPD [strap_of MLPD 1] $t_en

set x_tail 15.3
set x_dis 27.0
set x_en 28.5
track $t_tail [expr {-$x_tail - 0.2}] [expr {$x_tail + 0.2}]
track $t_nbias $rail_left [expr {[strap_of MB1a -1] + 0.2}]
track $t_enable [expr {[strap_of MLE 1] - 0.2}] $rail_right
track $t_disable [expr {[strap_of MLD 1] - 0.2}] $rail_right
track $t_tail_gate [expr {[strap_of MB4 -1] - 0.2}] [expr {[col MBT 1] + 0.2}]
track $t_dis [expr {[strap_of MBT 1] - 0.2}] [expr {$x_dis + 0.2}]
track $t_en [expr {[strap_of MBP -1] - 0.2}] [expr {$x_en + 0.2}]
track $t_bias [expr {[strap_of MB2b -1] - 0.2}] [expr {[col MBP 1] + 0.2}]
foreach x [list [expr {-$x_tail}] $x_tail] {via1 $x $t_tail}
via1 $x_dis $t_dis
via1 $x_en $t_en
foreach x {-26.0 26.0} {tie $x $bias_ptap; tie $x $bias_ntap}

# LIMITER
# M1 (A, lo_bp) and M2 (B, lo_bn) alternate unit by unit, so the row's mirror
# image about x = 0 swaps them and limit_p sees what limit_n sees.
set y [expr {$bias_ntap_y + 0.42 + 0.8}]
set lim_ptap [tap p $y -17.0 17.0]
set n_top [expr {$y + 1.25 + $unit_w / 2}]
lassign [channel [expr {$n_top + 1.1}] 6] t_ltail t_bp t_bn t_spare t_limn t_limp
set unit_pitch 2.4
for {set i 0} {$i < 2 * $limiter_units} {incr i} {
    set x [expr {($i - $limiter_units + 0.5) * $unit_pitch}]
    set name U$i
    put $name nfet $unit_w 0.15 2 $x [expr {$n_top - $unit_w / 4}] [expr {$x > 0}]
    set side [expr {$x < 0 ? -1 : 1}]
    if {$i % 2 == 0} {
        gate $name [expr {$x + $side * 1.18}] $t_bp
        reach $name 1 $t_limn
    } else {
        gate $name [expr {$x + $side * 1.18}] $t_bn
        reach $name 1 $t_limp
    }
    reach $name {0 2} $t_ltail
}
set lim_edge [expr {$limiter_units * $unit_pitch}]
# t_spare stays empty: without it limit_n ran beside the gate tracks and
# carried 3% more than limit_p
track $t_ltail [expr {-$x_tail - 0.2}] [expr {$x_tail + 0.2}]
track $t_bp $rail_left [expr {$lim_edge - 1.2 + 0.2}]
track $t_bn [expr {-$lim_edge + 1.2 - 0.2}] $rail_right
track $t_limn [expr {-$lim_edge}] $lim_edge
track $t_limp [expr {-$lim_edge}] $lim_edge
foreach x [list [expr {-$x_tail}] $x_tail] {
    via1 $x $t_ltail
    vline $x $t_tail $t_ltail
}
foreach x {-16.6 0 16.6} {tie $x $lim_ptap}

# loads, RL1 on limit_n at the left and RL2 on limit_p at the right
set rl_y [expr {$t_limp + 3.6}]
set rl_vdd [expr {$rl_y + 2.0}]
foreach {x track_y} [list -4.0 $t_limn 4.0 $t_limp] {
    getcell sr_lo_driver_rl child 0 0 parent ${x}um ${rl_y}um
    rect m1 [expr {$x - 0.45}] [expr {$track_y - 0.2}] [expr {$x + 0.45}] [expr {$rl_y - 1.0}]
    via1 $x $track_y
    via1 $x $rl_vdd
}
rect m2 $rail_left [expr {$rl_vdd - 0.25}] $rail_right [expr {$rl_vdd + 0.25}]
lappend vdd_straps $rl_vdd

# SLICERS AND TRIP REPLICA
set y [expr {$rl_vdd + 4.2}]
set sl_ptap [tap p $y -16.0 16.0]
set n_top [expr {$y + 1.25 + 5.0}]
lassign [channel [expr {$n_top + 1.1}] 6] t_rb t_trips t_sdis t_sen t_trip t_slice
set p_bottom [expr {$t_slice + 1.05}]
n_at $n_top MRN 0
n_at $n_top MRSL -2.6 0 MRS10
n_at $n_top MRSR 2.6 1 MRS10
n_at $n_top MSB1 -7.5
n_at $n_top MSB2 7.5 1 MSB1
n_at $n_top MCP -11.5
n_at $n_top MCPD 11.5 1 MCP
p_at $p_bottom MRP 0
p_at $p_bottom MCND -11.5 0 MCPP
p_at $p_bottom MCN 11.5 1 MCPP
set p_top [expr {$p_bottom + 11.25}]
set sl_ntap_y [expr {$p_top + 0.75}]
rect nwell -16.4 [expr {$p_bottom - 1.0}] 16.4 [expr {$sl_ntap_y + 0.72}]
set sl_ntap [tap n $sl_ntap_y -16.0 16.0]

foreach name {MRSL MRSR MCP MCPD} {reach $name [sources $name] $sl_ptap 1}
foreach name {MRP MCND MCN} {reach $name [sources $name] $sl_ntap 1}
reach MRN 0 $t_trips
reach MRN 1 $t_trip
gate MRN [strap_of MRN 1] $t_trip
reach MRP 1 $t_trip
gate MRP [strap_of MRP 1] $t_trip
foreach {name side} {MRSL 1 MRSR -1} {
    reach $name 1 $t_trips
    gate $name [strap_of $name $side] $t_sen
}
foreach {name side} {MSB1 -1 MSB2 1} {
    reach $name [sources $name] $t_rb
    reach $name [drains $name] $t_trip
    gate $name [strap_of $name $side] $t_sen
}
reach MCP 1 $t_slice
gate MCP [strap_of MCP -1] $t_sdis
reach MCPD 1 $t_slice
gate MCPD [strap_of MCPD 1] $sl_ptap
reach MCND 1 $t_slice
gate MCND [strap_of MCND -1] $sl_ntap
reach MCN 1 $t_slice
gate MCN [strap_of MCN 1] $t_sen

set x_slice 3.8                         ;# chain inputs, metal 1 up into stage 1
set x_rb 18.0                           ;# RB1 and RB2 bodies
set x_rb_return 19.5
track $t_trips [col MRSL 1] [col MRSR 1]
track $t_sdis [expr {[strap_of MCP -1] - 0.2}] [expr {$x_dis + 0.2}]
track $t_sen [expr {[strap_of MSB1 -1] - 0.2}] [expr {$x_en + 0.2}]
track $t_trip [expr {[col MSB1 1] - 0.2}] [expr {[col MSB2 1] + 0.2}]
foreach side {-1 1} {
    track $t_rb [expr {$side * ($x_rb_return + 0.2)}] [expr {$side * 6.4}]
    track $t_slice [expr {$side * ($x_rb + 0.3)}] [expr {$side * ($x_slice - 0.2)}]
    via1 [expr {$side * $x_slice}] $t_slice
}
via1 $x_dis $t_sdis
via1 $x_en $t_sen
vline $x_dis $t_dis $t_sdis
vline $x_en $t_en $t_sen
foreach x {-15.4 15.4} {tie $x $sl_ptap; tie $x $sl_ntap}

# bias resistors, upright beside the chains: the slice end at the bottom,
# rb_p and rb_n return from the top on metal 1
set rb_half [expr {$rb_l / 2.0 + 3.1}]
set rb_y [expr {$sl_ptap + 1.0 + $rb_half}]
foreach side {-1 1} {
    set x [expr {$side * $x_rb}]
    getcell sr_lo_driver_rb child 0 0 parent ${x}um ${rb_y}um
    set low_end [expr {$rb_y - $rb_l / 2.0 - 1.8}]
    set high_end [expr {$rb_y + $rb_l / 2.0 + 1.8}]
    rect m1 [expr {$x - 0.3}] [expr {$t_slice + 0.13}] [expr {$x + 0.3}] $low_end
    via1 $x $t_slice
    set xr [expr {$side * $x_rb_return}]
    rect m1 [expr {min($x, $xr) - 0.3}] [expr {$high_end - 0.3}] [expr {max($x, $xr) + 0.3}] [expr {$high_end + 0.3}]
    vline $xr [expr {$t_rb - 0.2}] [expr {$high_end + 0.3}]
    via1 $xr $t_rb
}

# CHAINS
# A (lo_dp phase) at the left, B mirrored at the right. Each stage's cross-
# coupled pair sits at the centre on the side of the net it drives, with its
# gate strap inward. Stage outputs rise on metal 1 at x_a or x_b, which the
# next stage takes as its gate strap, so the two alternate stage by stage.
set x_a 3.8
set x_b 5.0
set x_pair 2.2
set stages {
    1 MI1AP MI1AN MX1AP MX1AN a b
    2 MI2AP MI2AN MX2AP MX2AN b a
    3 MI3AP MI3AN MX3AP MX3AN a b
}
set y [expr {$sl_ntap_y + 0.42 + 0.8}]
foreach {k inv_p inv_n pair_p pair_n in out} $stages {
    lassign [size_of $inv_p] kind wp lp nfp
    lassign [size_of $inv_n] kind wn ln nfn
    lassign [size_of $pair_p] kind wxp lxp nfxp
    lassign [size_of $pair_n] kind wxn lxn nfxn
    set hn [expr {max(double($wn) / $nfn, double($wxn) / $nfxn)}]
    set hp [expr {max(double($wp) / $nfp, double($wxp) / $nfxp)}]
    set ptap [tap p $y -16.0 16.0]
    set chain_ptap($k) $ptap
    set n_top [expr {$y + 1.25 + $hn}]
    lassign [channel [expr {$n_top + 1.1}] 2] t_p t_n
    set p_bottom [expr {$t_n + 1.05}]
    set p_top [expr {$p_bottom + $hp}]
    set ntap_y [expr {$p_top + 0.75}]
    rect nwell -16.4 [expr {$p_bottom - 1.0}] 16.4 [expr {$ntap_y + 0.72}]
    set ntap [tap n $ntap_y -16.0 16.0]
    set outer_p [lindex [geometry $lp $nfp] 1]
    set outer_n [lindex [geometry $ln $nfn] 1]
    set x_inv [expr {6.0 + max($outer_p, $outer_n) + 0.12}]
    set n_shift [expr {$outer_p - $outer_n}]
    set x_in [set x_$in]
    set x_out [set x_$out]

    foreach side {-1 1} {
        set mirrored [expr {$side > 0}]
        set suffix [expr {$side < 0 ? "A" : "B"}]
        set other [expr {$side < 0 ? "B" : "A"}]
        set own_track [expr {$side < 0 ? $t_p : $t_n}]
        set far_track [expr {$side < 0 ? $t_n : $t_p}]
        set ip S${k}${suffix}P
        set in_ S${k}${suffix}N
        set xp X${k}${other}P
        set xn X${k}${other}N
        n_at $n_top $in_ [expr {$side * ($x_inv - $n_shift)}] $mirrored $inv_n
        p_at $p_bottom $ip [expr {$side * $x_inv}] $mirrored $inv_p
        n_at $n_top $xn [expr {$side * $x_pair}] $mirrored $pair_n
        p_at $p_bottom $xp [expr {$side * $x_pair}] $mirrored $pair_p
        reach $in_ [sources $in_] $ptap 1
        reach $xn [sources $xn] $ptap 1
        reach $ip [sources $ip] $ntap 1
        reach $xp [sources $xp] $ntap 1
        foreach name [list $in_ $ip $xn $xp] {reach $name [drains $name] $own_track}

        # inverter gate from the strap at x_in, metal 1 over the bars outside the fingers
        set strap [expr {$side * $x_in}]
        set edge [expr {$side * ($x_inv - max($outer_p, $outer_n) - 0.4)}]
        set cross [expr {$side * $x_out}]
        foreach name [list $in_ $ip] {
            foreach yc [gate $name $strap] {
                if {$x_out > $x_in} {
                    cover $yc $strap [expr {$cross - $side * 0.45}]
                    cover $yc [expr {$cross + $side * 0.45}] $edge
                } else {
                    cover $yc $strap $edge
                }
            }
        }
        vline $strap [expr {[bottom $in_] - 0.545}] [expr {[top $ip] + 0.545}]

        # pair gate strap inward, onto the other phase's track
        set pair_strap [expr {$side * ($x_pair - [lindex [geometry $lxp $nfxp] 1] - 0.7)}]
        gate $xn $pair_strap
        gate $xp $pair_strap $far_track
        vline $pair_strap [expr {[bottom $xn] - 0.545}] [expr {[top $xp] + 0.545}]

        # output on its track, rising at x_out
        via1 $cross $own_track
    }
    set pair_reach [expr {$x_pair - [lindex [geometry $lxp $nfxp] 1] - 0.7}]
    track $t_p [expr {-$x_inv - [lindex [geometry $lp $nfp] 1] - 0.2}] [expr {$pair_reach + 0.2}]
    track $t_n [expr {-$pair_reach - 0.2}] [expr {$x_inv + [lindex [geometry $lp $nfp] 1] + 0.2}]
    foreach x {-15.4 15.4} {tie $x $ptap; tie $x $ntap}
    set stage_top($k) [expr {$p_top + 0.545}]
    set stage_track($k) [list $t_p $t_n]
    set y [expr {$ntap_y + 0.42 + 0.8}]
}
set core_top $y

# stage outputs up to the next stage's straps, stage 3 to the top edge
foreach k {1 2 3} {
    set out [lindex [lrange $stages [expr {($k - 1) * 7}] [expr {$k * 7 - 1}]] 6]
    foreach side {-1 1} {
        set x [expr {$side * [set x_$out]}]
        set from [lindex $stage_track($k) [expr {$side < 0 ? 0 : 1}]]
        set to [expr {$k < 3 ? $stage_top([expr {$k + 1}]) : $core_top}]
        vline $x $from $to
    }
    set chain_tracks($k) $stage_track($k)
}

# slice nodes up to stage 1
set y_coupling [expr {$rl_vdd + 1.5}]
foreach side {-1 1} {vline [expr {$side * $x_slice}] $y_coupling $stage_top(1)}

# CAPACITORS
# offsets in a kit MIM cell of side w about its centre, capm off centre to the left
proc plate_m3 {w} {return [expr {$w / 2.0 + 0.93}]}
proc top_plate_right {w} {return [expr {$w / 2.0 - 0.925}]}

# island: metal 4 down to metal 2 through a small piece of metal 3 clear of the plates
proc island {x y} {
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    via3 [expr {$x - 0.2}] $y
    via2 [expr {$x + 0.25}] $y
}

# CC1 (slice_p over limit_p) at the left, CC2 mirrored at the right
set cc_y [expr {$y_coupling - 2.1 - $cc_side / 2.0 - 0.2}]
set cc_x 9.5
foreach {side track_y} [list -1 $t_limp 1 $t_limn] {
    set x [expr {$side * $cc_x}]
    if {$side < 0} {
        getcell sr_lo_driver_cc child 0 0 parent ${x}um ${cc_y}um
    } else {
        getcell sr_lo_driver_cc h child 0 0 parent ${x}um ${cc_y}um
    }
    via2 [expr {$x - $side * 4.9}] $track_y
    set xi [expr {$x + $side * 0.73}]
    rect m4 [expr {$xi - 0.5}] [expr {$cc_y + $cc_side / 2.0 - 1.0}] [expr {$xi + 0.5}] $y_coupling
    island $xi $y_coupling
    track $y_coupling $xi [expr {$side * ($x_slice - 0.2)}]
    via1 [expr {$side * $x_slice}] $y_coupling
}

# CR on trip, left of CC1 over the limiter's tap strap
set cr_x -23.0
set cr_y 20.5
set x_trip_riser -21.0
getcell sr_lo_driver_cc child 0 0 parent ${cr_x}um ${cr_y}um
via2 [expr {$cr_x + 4.9}] $lim_ptap
set cr_island [expr {$cr_y + $cc_side / 2.0 + 2.0}]
set xi [expr {$cr_x - 0.73}]
rect m4 [expr {$xi - 0.5}] [expr {$cr_y + $cc_side / 2.0 - 1.0}] [expr {$xi + 0.5}] $cr_island
island $xi $cr_island
track $cr_island $xi [expr {$x_trip_riser + 0.2}]
via1 $x_trip_riser $cr_island
vline $x_trip_riser $cr_island $t_trip
via1 $x_trip_riser $t_trip
track $t_trip [expr {$x_trip_riser - 0.2}] [col MSB1 1]

# DECOUPLING
# An 8 by 8 grid of 30 um units, its top row over the last stage. Row 3 holds
# CB at column 2, and at columns 3 and 4 CC1, CC2 and CR over the limiter.
# CD takes rows 0 to 2, the rest of row 3, row 4 and row 5 from column 1; CDD
# takes row 5 column 0 and rows 6 and 7.
set unit_x 33.06
set unit_y 31.6
set grid_top [expr {$core_top + 0.6}]
proc slot_x {c} {return [expr {($c - 3.5) * $::unit_x}]}
proc slot_y {r} {return [expr {$::grid_top - ($r + 0.5) * $::unit_y}]}
proc row_edge {r} {return [expr {$::grid_top - ($r + 1) * $::unit_y}]}
# Every unit is its own kit cell. The kit's bottom plate strap on metal 4
# runs the height of each unit's right side, so top plates are joined by
# lines on metal 4 in the gaps between rows, with a tab up or down from each
# unit. Bottom plates are joined across every gap on metal 3.
set cd_slots {0 {0 1 2 3 4 5 6 7} 1 {0 1 2 3 4 5 6 7} 2 {0 1 2 3 4 5 6 7} 3 {0 1 5 6 7}
              4 {0 1 2 3 4 5 6 7} 5 {1 2 3 4 5 6 7}}
set cdd_slots {5 {0} 6 {0 1 2 3 4 5 6 7} 7 {0 1 2 3 4 5 6 7}}
set units {}
foreach {kind slots} [list cd $cd_slots cdd $cdd_slots] {
    foreach {r columns} $slots {
        foreach c $columns {
            dict set units $c,$r $kind
            getcell sr_lo_driver_unit child 0 0 parent [slot_x $c]um [slot_y $r]um
        }
    }
}
foreach key [dict keys $units] {
    lassign [split $key ,] c r
    if {[dict exists $units [expr {$c + 1}],$r]} {
        set x [expr {[slot_x $c] + $unit_x / 2.0}]
        rect m3 [expr {$x - 1.5}] [expr {[slot_y $r] - 3.0}] [expr {$x + 1.5}] [expr {[slot_y $r] + 3.0}]
    }
    if {[dict exists $units $c,[expr {$r + 1}]]} {
        set y [row_edge $r]
        rect m3 [expr {[slot_x $c] - 3.0}] [expr {$y - 1.2}] [expr {[slot_x $c] + 3.0}] [expr {$y + 1.2}]
    }
}

# top plate lines: the gap below row r joins the units of one kind above and below it
set plate_reach [expr {$cap_unit / 2.0 - 0.195}]
foreach {r kind} {0 cd 1 cd 2 cd 3 cd 4 cd 5 cdd 6 cdd} {
    set y [row_edge $r]
    rect m4 [expr {[slot_x 0] - 16.0}] [expr {$y - 0.3}] [expr {[slot_x 7] + 14.0}] [expr {$y + 0.3}]
    foreach {row edge} [list $r -1 [expr {$r + 1}] 1] {
        for {set c 0} {$c < 8} {incr c} {
            if {![dict exists $units $c,$row] || [dict get $units $c,$row] ne $kind} continue
            set x [expr {[slot_x $c] - 5.0}]
            set plate_edge [expr {[slot_y $row] + $edge * ($plate_reach - 0.5)}]
            rect m4 [expr {$x - 0.5}] $plate_edge [expr {$x + 0.5}] $y
        }
    }
}

# CD to vddlo through an island on the loads' supply strap, between CC1 and CC2
set xi -1.5
rect m4 -3.2 [expr {$rl_vdd - 0.5}] -2.5 [expr {[row_edge 2] + 1.5}]
rect m4 -3.2 [expr {$rl_vdd - 0.5}] $xi [expr {$rl_vdd + 0.5}]
island $xi $rl_vdd

# bottom plates to vss from the gaps below the device rows, clear of capm
foreach r {4 5 6} {
    set y [row_edge $r]
    for {set c 0} {$c < 8} {incr c} {via2 [slot_x $c] $y}
    rect m2 [slot_x 0] [expr {$y - 0.25}] [slot_x 7] [expr {$y + 0.25}]
    lappend vss_straps $y
}

# CB on tail_gate, mirrored so that its top plate faces the island
set cb_x [slot_x 2]
set cb_y [expr {$t_tail_gate + $cb_side / 2.0 - 3.0}]
getcell sr_lo_driver_cb h child 0 0 parent ${cb_x}um ${cb_y}um
set xi [expr {$cb_x + [plate_m3 $cb_side] + 2.0}]
rect m4 [expr {$cb_x + [top_plate_right $cb_side] - 0.5}] [expr {$t_tail_gate - 0.5}] $xi [expr {$t_tail_gate + 0.5}]
island $xi $t_tail_gate
track $t_tail_gate $xi [expr {[strap_of MB4 -1] - 0.2}]
rect m3 [expr {[slot_x 1] + [plate_m3 $cap_unit] - 0.5}] [expr {$cb_y - 3.0}] [expr {$cb_x - [plate_m3 $cb_side] + 0.5}] [expr {$cb_y + 3.0}]

# RD below the grid: vddlo at its lower end, decap_damp up to the CDD tops
set rd_y [expr {[row_edge 7] - 4.5}]
getcell sr_lo_driver_rd child 0 0 parent 0um ${rd_y}um
set rd_top [expr {$rd_y + 2.0}]
set rd_bottom [expr {$rd_y - 2.0}]
via1 -8.0 $rd_top
track $rd_top -8.0 -6.5
via2 -6.5 $rd_top
rect m3 -6.8 [expr {$rd_top - 0.4}] -4.6 [expr {$rd_top + 0.4}]
via3 -5.0 $rd_top
rect m4 -5.5 [expr {$rd_top - 0.5}] -4.5 [expr {[row_edge 7] + 1.5}]
foreach x {-5.0 5.0} {via1 $x $rd_bottom}
rect m2 $rail_left [expr {$rd_bottom - 0.25}] $rail_right [expr {$rd_bottom + 0.25}]
lappend vdd_straps $rd_bottom
set cell_bottom [expr {$rd_y - 4.0}]

# SUPPLY RAILS
foreach side {-1 1} {
    foreach {x straps} [list $x_vss $vss_straps $x_vdd $vdd_straps] {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.5}] $cell_bottom [expr {$x + 0.5}] $core_top
        foreach y $straps {
            via1 [expr {$x - 0.2}] $y
            via1 [expr {$x + 0.2}] $y
        }
    }
}

# FLAT CELL
flatten sr_lo_driver
load sr_lo_driver

# PORTS AND PROBED NETS
set index 1
proc pin {name layer x y {port 1}} {
    global index
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        port make $index
        incr index
    }
}
set mid [expr {$core_top / 2.0}]
pin vddlo m1 [expr {-$x_vdd}] $mid
pin vss m1 [expr {-$x_vss}] $mid
pin enable m2 [expr {$rail_right - 0.1}] $t_enable
pin disable m2 [expr {$rail_right - 0.1}] $t_disable
pin nbias m2 [expr {$rail_left + 0.1}] $t_nbias
pin lo_bp m2 [expr {$rail_left + 0.1}] $t_bp
pin lo_bn m2 [expr {$rail_right - 0.1}] $t_bn
pin lo_dp m1 [expr {-$x_b}] [expr {$core_top - 0.1}]
pin lo_dn m1 $x_b [expr {$core_top - 0.1}]
pin trip m2 -5.0 $t_trip 0
pin slice_p m2 -10.0 $t_slice 0
pin slice_n m2 10.0 $t_slice 0
pin limit_p m2 0.6 $t_limp 0
pin limit_n m2 -0.6 $t_limn 0
foreach k {1 2} {
    pin chain_p$k m2 -6.0 [lindex $chain_tracks($k) 0] 0
    pin chain_n$k m2 6.0 [lindex $chain_tracks($k) 1] 0
}
save sr_lo_driver
quit -noprompt
