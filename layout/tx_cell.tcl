# SIZES (from xschem/tx_cell.sch)
set stack_l 0.45
set stack_w 10.0         ;# 10 um fingers, as in the schematic
set top_nf 36            ;# 360 um top device
set bottom_nf 30         ;# three of these, 900 um bottom device: Ron 4.8 ohm with the top
set switch_w 12.0
set switch_nf 6          ;# 72 um hv switch per unit cap
set unit_cap 4.0         ;# 24.5 fF unit, binary 1:2:4
set acg_cap 25.81        ;# three of these, 3 pF: 2 ohm at 27 GHz
set gate_res {1.0 1.3}   ;# 2 kohm: over 500 times 1/wCg
set mid_res {0.5 6.8}    ;# 2 kohm mid-node bias
set bias_res {2.0 2.7}   ;# 2 kohm: acg settles in 6 ns
set pull_res {{0.5 2.6} {1.0 2.7} {2.0 2.7}}
set cap_pitch 5.85

source [file join [file dirname [info script]] draw.tcl]
array set wire_r {rf 0 mid 0 acg 0 vss 0 vss_cap 0}

# Via2 on the strips of one parity inside one band, and an m3 bar over them.
# The generator's via1 and metal2 cover only the middle 45% of each strip
# (viasrc, viadrn), which keeps the strips clear of the hv gate bars and
# halves the metal2 run between the two nets. Metal4 doubles each bar.
proc strap {net bbox l w nf parity band {parallel 1}} {
    set yc [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set outer [expr {0.2 * $w}]
    if {$band eq "upper"} {
        set y1 [expr {$yc + 0.35}]
        set y2 [expr {$yc + $outer}]
    } else {
        set y1 [expr {$yc - $outer}]
        set y2 [expr {$yc - 0.35}]
    }
    set x1 [expr {[strip_x $bbox $l 0] - 0.1}]
    set x2 [expr {[strip_x $bbox $l $nf] + 0.1}]
    wire $net metal3 $x1 $y1 $x2 $y2 x [expr {0.167 / $parallel}]
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set count 0
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip_x $bbox $l $i]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
        incr count
    }
    via_r $net via2 $x1 $y1 [expr {$x1 + 0.2}] $y2 [expr {$count * $parallel}]
    return [list $x1 $y1 $x2 $y2 $count]
}

# Gate ring bar (metal2) along the bottom of a generated MOS, filled solid
proc gate_bar {bbox l nf} {
    set y1 [expr {[lindex $bbox 1] + 0.685}]
    set bar [list [strip_x $bbox $l 0] $y1 [strip_x $bbox $l $nf] [expr {$y1 + 0.29}]]
    rect metal2 {*}$bar
    return $bar
}

# Terminal pads (metal2) of a generated rhigh, bottom then top
proc pads {bbox w l} {
    lassign $bbox x1 y1
    set px1 [expr {$x1 + 1.09}]
    set px2 [expr {$x1 + 0.95 + $w}]
    set bottom [list $px1 [expr {$y1 + 1.025}] $px2 [expr {$y1 + 1.395}]]
    set top [list $px1 [expr {$y1 + 1.505 + $l}] $px2 [expr {$y1 + 2.175 + $l}]]
    return [list $bottom $top]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

file mkdir build/layout
cd build/layout
load tx_cell -silent
box values 0 0 0 0

# ACG CAPACITOR
# Three squares in parallel, because the generator stops at 30 um a side.
for {set k 0} {$k < 3} {incr k} {
    set c1 [device cap_cmim C1_$k [expr {$k * ($acg_cap + 2.0)}] 0 w $acg_cap l $acg_cap]
}
set c1_top [expr {[lindex $c1 3] - 0.8}]
set c1_right [lindex $c1 2]
rect metal5 0 0 $c1_right [lindex $c1 3]
rect metal6 0.8 0.8 [expr {$c1_right - 0.8}] $c1_top

# SHUNT STACK
# Bottom device in three equal parts, acg below and mid above; the top
# device has mid below and rf above. Odd strips are the shared drains.
set strip_a [expr {[lindex $c1 3] + 0.6}]
set row2_y [expr {$strip_a + 2.4}]
for {set k 0} {$k < 3} {incr k} {
    set m2($k) [device sg13_hv_rfnmos M2_$k [expr {0.46 + $k * 27.9}] [expr {$row2_y + 0.46}] \
        w $stack_w l $stack_l nf $bottom_nf viasrc 45 viadrn 45]
}
set row1_y [expr {[lindex $m2(0) 3] + 3.0}]
set m1 [device sg13_hv_rfnmos M1 2.0 [expr {$row1_y + 0.46}] w $stack_w l $stack_l nf $top_nf viasrc 45 viadrn 45]
set r1 [device rhigh R1 35.5 [expr {$row1_y + 0.46}] w [lindex $gate_res 0] l [lindex $gate_res 1] bar 0]
set r3 [device rhigh R3 39.5 [expr {$row1_y + 0.46}] w [lindex $mid_res 0] l [lindex $mid_res 1] bar 0]
set r4 [device rhigh R4 43.0 [expr {$row1_y + 0.46}] w [lindex $bias_res 0] l [lindex $bias_res 1] bar 0]
set r2 [device rhigh R2 48.0 [expr {$row1_y + 0.46}] w [lindex $gate_res 0] l [lindex $gate_res 1] bar 0]

set riser_x1 84.0
set riser_x2 86.0
set spine_x1 86.5
set spine_x2 89.5

# acg: each bottom part down to a via stack onto the capacitor's top plate
# The three parts are in parallel: the first one counts, at a third.
for {set k 0} {$k < 3} {incr k} {
    set net [expr {$k == 0 ? "acg" : ""}]
    lassign [strap $net $m2($k) $stack_l $stack_w $bottom_nf 0 lower 3] ax1 ay1 ax2 ay2
    wire $net metal3 $ax1 $strip_a $ax2 $ay1 y [expr {1.0 / 3}]
}
set strip_a2 [expr {$strip_a + 1.8}]
rect metal3 3.0 $strip_a $riser_x2 $strip_a2
via acg via3 3.6 [expr {$strip_a + 0.1}] 80.0 [expr {$strip_a2 - 0.1}]
via acg via4 3.6 [expr {$strip_a + 0.1}] 80.0 [expr {$strip_a2 - 0.1}]
rect metal5 3.5 $strip_a 80.1 $strip_a2
via acg via5 3.6 [expr {$strip_a + 0.1}] 80.0 [expr {$strip_a2 - 0.1}]
wire acg metal6 3.0 [expr {$c1_top - 1.0}] 80.6 [expr {$strip_a2 + 0.5}] y
pin acg metal3 82.0 [expr {$strip_a + 0.4}] 83.0 [expr {$strip_a + 1.4}]

# mid: bottom parts up, top device down, joined by a sheet of metal3 to
# metal5 over the gap. mid is in series with the on stack. Metal5 stops
# short of the acg bars and of the left dummy's strap to vss.
set gap_y1 [expr {[lindex $m2(0) 3] + 0.3}]
set gap_y2 [expr {$row1_y - 0.3}]
for {set k 0} {$k < 3} {incr k} {
    lassign [strap "" $m2($k) $stack_l $stack_w $bottom_nf 1 upper] mx1 my1 mx2 my2 count
    rect metal3 $mx1 $my2 $mx2 $gap_y2
    set part [list [expr {$mx1 + 0.1}] [expr {$my1 + 0.1}] [expr {$mx2 - 0.1}] [expr {$gap_y2 - 0.1}]]
    rect metal4 $mx1 $my1 $mx2 $gap_y2
    rect via3 {*}$part
}
via_r mid via2 $mx1 $my1 [expr {$mx1 + 0.2}] $my2 [expr {3 * $count}]
via_r mid via3 {*}$part 3
set mid_x1 2.9
set mid_x2 80.0
set sheet_y1 [expr {$my1 + 0.6}]
rect metal3 2.0 $gap_y1 83.0 $gap_y2
rect metal4 2.0 $gap_y1 83.0 $gap_y2
rect via3 2.1 [expr {$gap_y1 + 0.1}] 82.9 [expr {$gap_y2 - 0.1}]
rect metal5 $mid_x1 $sheet_y1 $mid_x2 $gap_y2
rect via4 [expr {$mid_x1 + 0.1}] [expr {$sheet_y1 + 0.1}] [expr {$mid_x2 - 0.1}] [expr {$gap_y2 - 0.1}]
via_r mid via4 [expr {$mid_x1 + 0.1}] [expr {$sheet_y1 + 0.1}] [expr {$mid_x2 - 0.1}] [expr {$gap_y2 - 0.1}] 1
run mid metal5 [expr {($mid_x2 - $mid_x1) / 3.0}] [expr {3 * ($gap_y2 - $sheet_y1)}]

lassign [strap "" $m1 $stack_l $stack_w $top_nf 0 lower] mx1 my1 mx2 my2 count
via_r mid via2 $mx1 $my1 [expr {$mx1 + 0.2}] $my2 $count
# Metal3 and metal4 alone down to the sheet: via4 cuts here split the
# cut grid of the ground block to the right.
set drop [list [expr {$mx1 + 0.1}] [expr {$gap_y2 - 0.1}] [expr {$mx2 - 0.1}] [expr {$my2 - 0.1}]]
rect metal3 $mx1 $gap_y1 $mx2 $my1
rect metal4 $mx1 $gap_y1 $mx2 $my1
rect via3 {*}$drop
via_r mid via3 {*}$drop 1
run mid metal3 [expr {$my1 - $gap_y2}] [expr {2 * ($mx2 - $mx1)}]

# rf: top device up to a via stack under the bank's top plate bar
set strip_b [expr {[lindex $m1 3] + 0.6}]
set cap_y [expr {$strip_b + 2.8}]
# The via stack covers the whole bar. Metal5 stays clear of the left dummy.
lassign [strap "" $m1 $stack_l $stack_w $top_nf 1 upper] rx1 ry1 rx2 ry2 count
via_r rf via2 $rx1 $ry1 [expr {$rx1 + 0.2}] $ry2 $count
set rf_y2 [expr {$strip_b + 2.2}]
set rf_x1 5.5
rect metal3 $rx1 $ry1 $rx2 $rf_y2
rect metal4 $rx1 $ry1 $rx2 $rf_y2
rect metal5 $rf_x1 [expr {$ry1 + 0.6}] $rx2 $rf_y2
via rf via3 [expr {$rx1 + 0.1}] [expr {$ry1 + 0.1}] [expr {$rx2 - 0.1}] [expr {$rf_y2 - 0.1}]
via rf via4 [expr {$rf_x1 + 0.1}] [expr {$ry1 + 0.7}] [expr {$rx2 - 0.1}] [expr {$rf_y2 - 0.1}]
via rf via5 7.4 [expr {$ry1 + 0.8}] [expr {$rx2 - 0.4}] [expr {$rf_y2 - 0.1}]
wire rf metal6 7.0 [expr {$ry1 + 0.4}] $rx2 [expr {$cap_y + 1.8}] y

# Gates: g1 from the top device's gate bar to R1, g2 along the bottom
# parts' gate bars and up the right edge to R2; both resistors to on.
lassign [pads $r1 {*}$gate_res] r1_bottom r1_top
lassign [pads $r2 {*}$gate_res] r2_bottom r2_top
lassign [gate_bar $m1 $stack_l $top_nf] gx1 gy1 gx2 gy2
rect metal2 $gx2 $gy1 [lindex $r1_bottom 2] $gy2
rect metal2 [lindex $r1_bottom 0] $gy1 [lindex $r1_bottom 2] [lindex $r1_bottom 3]
for {set k 0} {$k < 3} {incr k} {
    lassign [gate_bar $m2($k) $stack_l $bottom_nf] hx1 hy1 hx2 hy2
}
set hx1 [strip_x $m2(0) $stack_l 0]
rect metal2 $hx1 $hy1 [expr {$riser_x1 + 0.6}] $hy2
rect metal2 $riser_x1 $hy1 [expr {$riser_x1 + 0.6}] [lindex $r2_bottom 3]
rect metal2 [lindex $r2_bottom 0] [lindex $r2_bottom 1] [expr {$riser_x1 + 0.6}] [lindex $r2_bottom 3]
set on_y1 [lindex $r1_top 1]
rect metal2 {*}$r1_top
rect metal2 {*}$r2_top
rect metal3 [lindex $r1_top 0] $on_y1 [lindex $r2_top 2] [lindex $r1_top 3]
rect via2 [lindex $r1_top 0] $on_y1 [lindex $r1_top 2] [lindex $r1_top 3]
rect via2 [lindex $r2_top 0] $on_y1 [lindex $r2_top 2] [lindex $r2_top 3]
pin on metal2 {*}$r1_top

# Mid bias: R3 from mid (bottom pad) to acg (top pad), acg up the riser
lassign [pads $r3 {*}$mid_res] r3_bottom r3_top
lassign $r3_bottom px1 py1 px2 py2
rect metal2 $px1 [expr {$gap_y2 - 0.6}] $px2 $py2
rect via2 $px1 [expr {$gap_y2 - 0.5}] $px2 $gap_y2
rect metal2 {*}$r3_top
rect metal3 [lindex $r3_top 0] [lindex $r3_top 1] $riser_x2 [lindex $r3_top 3]
rect via2 [lindex $r3_top 0] [expr {[lindex $r3_top 1] + 0.1}] [lindex $r3_top 2] [expr {[lindex $r3_top 3] - 0.1}]
rect metal4 $riser_x1 $strip_a $riser_x2 [lindex $r3_top 3]
rect via3 $riser_x1 [expr {$strip_a + 0.1}] $riser_x2 [expr {$strip_a2 - 0.1}]
rect via3 $riser_x1 [lindex $r3_top 1] $riser_x2 [lindex $r3_top 3]

# Bias: R4 from acg (top pad) to bias
lassign [pads $r4 {*}$bias_res] r4_bottom r4_top
rect metal2 [lindex $r4_top 0] [lindex $r4_top 1] [lindex $r4_top 2] [lindex $r3_top 3]
rect via2 [lindex $r4_top 0] [expr {[lindex $r3_top 1] + 0.1}] [lindex $r4_top 2] [expr {[lindex $r3_top 3] - 0.1}]
rect metal2 {*}$r4_bottom
pin bias metal2 {*}$r4_bottom

# BANK CAPACITORS
# One row: dummy, b0, b1 x2, b2 x4, dummy. Dummies have their plates shorted.
for {set k 0} {$k < 9} {incr k} {
    device cap_cmim C_$k [expr {$k * $cap_pitch}] $cap_y w $unit_cap l $unit_cap
}
set plate_y1 [expr {$cap_y + 0.8}]
set plate_y2 [expr {$cap_y + 0.4 + $unit_cap}]
set cap_y2 [expr {$cap_y + 1.2 + $unit_cap}]
wire rf metal6 [expr {$cap_pitch + 0.8}] $plate_y1 [expr {7 * $cap_pitch + 0.4 + $unit_cap}] $plate_y2 x 0.333
pin rf metal6 15.0 $plate_y1 17.0 [expr {$plate_y1 + 2.0}]

foreach k {0 8} {
    set x [expr {$k * $cap_pitch}]
    rect metal6 [expr {$x + 0.8}] [expr {$strip_b - 0.2}] [expr {$x + 0.4 + $unit_cap}] $plate_y2
    rect metal5 [expr {$x + 0.3}] $strip_b [expr {$x + 0.9 + $unit_cap}] $cap_y
    via "" via5 [expr {$x + 1.3}] [expr {$strip_b + 0.2}] [expr {$x - 0.1 + $unit_cap}] [expr {$cap_y - 0.6}]
}

# Both dummies go to vss: the left one down to the acg capacitor's bottom plate
rect metal5 0.3 [expr {[lindex $c1 3] - 0.5}] 2.3 [expr {$strip_b + 0.2}]
rect metal5 [expr {8 * $cap_pitch + 0.9 + $unit_cap}] $strip_b $spine_x2 [expr {$strip_b + 1.2}]
rect via4 $spine_x1 [expr {$strip_b + 0.1}] $spine_x2 [expr {$strip_b + 1.1}]

# Bottom plate tabs: x0 col 1, x1 cols 2-3, x2 cols 4-7
set tab_y2 [expr {$cap_y2 + 2.2}]
foreach {net first last} {x0 1 1 x1 2 3 x2 4 7} {
    set tx1 [expr {$first * $cap_pitch + 0.3}]
    set tx2 [expr {$last * $cap_pitch + 0.9 + $unit_cap}]
    rect metal5 $tx1 [expr {$cap_y2 - 0.2}] $tx2 $tab_y2
    set tab($net) [list $tx1 $tx2]
}

# BANK SWITCHES
# Each switch over its own tab, drains (odd strips) in the lower band
# straight down, vss in the upper band up to the top bar.
set row3_y [expr {$tab_y2 + 0.6}]
set top_y1 [expr {$row3_y + 14.6}]
set top_y2 [expr {$top_y1 + 2.0}]
foreach {net slot units x res_x} {x0 0 1 4.5 12.5 x1 1 2 16.5 29.5 x2 2 4 33.5 56.5} {
    set nf [expr {$units * $switch_nf}]
    set m [device sg13_hv_rfnmos M_$slot $x [expr {$row3_y + 0.46}] w $switch_w l $stack_l nf $nf viasrc 45 viadrn 45]
    set r [device rhigh R_$slot $res_x [expr {$row3_y + 0.46}] w [lindex $pull_res $slot 0] l [lindex $pull_res $slot 1] bar 0]
    lassign $tab($net) tx1 tx2

    lassign [strap "" $m $stack_l $switch_w $nf 1 lower] bx1 by1 bx2 by2
    set drain($slot) [list $bx1 $bx2 $by2]
    set dx1 [expr {max($bx1, $tx1 + 0.1)}]
    set dx2 [expr {min($bx2, $tx2 - 0.1)}]
    rect metal3 $dx1 [expr {$cap_y2 + 0.1}] $dx2 $by2
    rect via3 [expr {$tx1 + 0.1}] [expr {$cap_y2 + 0.2}] [expr {$tx2 - 0.1}] [expr {$tab_y2 - 0.1}]
    rect metal3 [expr {$tx1 + 0.1}] [expr {$cap_y2 + 0.1}] [expr {$tx2 - 0.1}] $tab_y2
    rect via4 [expr {$tx1 + 0.1}] [expr {$cap_y2 + 0.2}] [expr {$tx2 - 0.1}] [expr {$tab_y2 - 0.1}]

    lassign [pads $r {*}[lindex $pull_res $slot]] rb rt
    lassign $rt px1 py1 px2 py2
    rect metal3 $bx2 $by1 [expr {$px2 + 0.2}] $by2
    rect metal2 $px1 $py1 $px2 [expr {$by1 + 0.6}]
    rect via2 $px1 [expr {$by1 + 0.1}] $px2 [expr {$by1 + 0.5}]
    lassign $rb px1 py1 px2 py2
    rect metal2 $px1 [expr {$py1 - 0.3}] $px2 $py2
    pin bb$slot metal2 $px1 [expr {$py1 - 0.3}] $px2 $py2

    lassign [gate_bar $m $stack_l $nf] gx1 gy1 gx2 gy2
    rect metal2 $gx1 [expr {$cap_y2 + 0.3}] [expr {$gx1 + 0.6}] $gy2
    pin b$slot metal2 $gx1 [expr {$cap_y2 + 0.3}] [expr {$gx1 + 0.6}] [expr {$cap_y2 + 0.9}]

    # vss straight up through metal4 into the plane
    lassign [strap "" $m $stack_l $switch_w $nf 0 upper] vx1 vy1 vx2 vy2 count
    rect metal3 $vx1 $vy2 $vx2 $top_y1
    rect metal4 $vx1 $vy2 $vx2 $top_y2
    set stack [list [expr {$vx1 + 0.1}] [expr {$vy1 + 0.1}] [expr {$vx2 - 0.1}] [expr {$top_y2 - 0.1}]]
    rect via3 {*}$stack
    rect via4 {*}$stack
    if {$slot == 2} {
        via_r vss via2 $vx1 $vy1 [expr {$vx1 + 0.2}] $vy2 $count
        via_r vss via3 {*}$stack 1
        via_r vss via4 {*}$stack 1
    }
}

# GROUND
# Metal5 plane over the switches, a wide metal5 block right of the bank
# and a column down the right edge onto the acg capacitor's bottom plate.
# The column narrows beside mid's sheet to keep mid's capacitance to
# ground down.
set plane_y1 [expr {$tab_y2 + 0.6}]
set block_x1 60.0
set block_y1 45.5
set column_x1 80.7
set column_y2 42.0
set neck_x1 83.5
rect metal3 4.0 $top_y1 $spine_x2 $top_y2
rect metal4 4.0 $top_y1 $spine_x2 $top_y2
rect via3 4.1 [expr {$top_y1 + 0.1}] [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect via4 4.1 [expr {$top_y1 + 0.1}] [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect metal5 4.0 $plane_y1 $spine_x2 $top_y2

# Slots over the drain bars keep the bank's capacitance to ground down.
foreach slot {0 1 2} {
    lassign $drain($slot) bx1 bx2 by2
    box values [expr {$bx1 - 0.3}] $plane_y1 [expr {$bx2 + 0.3}] [expr {$by2 + 0.6}]
    erase metal5
}
rect metal5 $block_x1 $block_y1 $spine_x2 $top_y2
rect metal4 $block_x1 $block_y1 $neck_x1 $top_y2
rect via4 [expr {$block_x1 + 0.1}] [expr {$block_y1 + 0.1}] [expr {$neck_x1 - 0.1}] [expr {$top_y2 - 0.1}]
rect metal5 $neck_x1 0 $spine_x2 $top_y2
rect metal5 $column_x1 0 $spine_x2 $column_y2
rect metal5 0 0 $spine_x2 [lindex $c1 3]
rect metal3 $spine_x1 0 $spine_x2 $top_y2
rect metal4 $spine_x1 0 $spine_x2 $top_y2
rect via3 [expr {$spine_x1 + 0.1}] 0.1 [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect via4 [expr {$spine_x1 + 0.1}] 0.1 [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
# One substrate tap ties the guard rings to the ground wiring.
rect ptap $spine_x1 11.9 $spine_x2 13.6
rect ptapc [expr {$spine_x1 + 0.1}] 12.0 [expr {$spine_x2 - 0.1}] 13.5
rect via1 $spine_x1 12.0 $spine_x2 13.5
rect via2 $spine_x1 12.0 $spine_x2 13.5

# The port sits on the spine between the acg capacitor and the switches.
set pin_y 44.0
pin vss metal3 $spine_x1 [expr {$pin_y - 1.0}] $spine_x2 [expr {$pin_y + 1.0}]
set spine_w [expr {$spine_x2 - $spine_x1}]
set bar_w [expr {2 * ($top_y2 - $top_y1)}]

# port to b2: neck, block, then the plane beside the top bar
run vss metal5 [expr {$block_y1 - $pin_y}] [expr {$spine_x2 - $neck_x1 + 2 * $spine_w}]
run vss metal5 [expr {$plane_y1 - $block_y1}] [expr {$spine_x2 + $neck_x1 - 2 * $block_x1}]
run vss metal5 [expr {$block_x1 - $vx2}] [expr {$top_y2 - $plane_y1 + $bar_w}]
run vss metal5 [expr {($vx2 - $vx1) / 3.0}] [expr {$top_y2 - [lindex $drain(2) 2] - 0.6 + $bar_w}]

# port to the acg capacitor: neck, column, then the plate
run vss_cap metal5 [expr {$pin_y - $column_y2}] [expr {$spine_x2 - $neck_x1 + 2 * $spine_w}]
run vss_cap metal5 [expr {$column_y2 - [lindex $c1 3]}] [expr {$spine_x2 - $column_x1 + 2 * $spine_w}]
run vss_cap metal5 [expr {$column_x1 / 3.0}] [lindex $c1 3]

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "tx_cell area_um2 = %.1f" [expr {($x2 - $x1) * ($y2 - $y1)}]]
foreach net {rf mid acg vss vss_cap} {
    puts [format "wire_r_%s_ohm = %.3f" $net $wire_r($net)]
}
gds write tx_cell

# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0): add both
# over each resistor's poly, grown by 0.18 um.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = [layout.layer(5, 0), layout.layer(128, 0)]
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        body = db.Region()
        for layer in poly:
            body += db.Region(cell.shapes(layer))
        body = db.Region(body.bbox()).sized(180)
        for layer in [layout.layer(7, 0), layout.layer(111, 0)]:
            cell.shapes(layer).insert(body)
layout.write(sys.argv[1])
} tx_cell.gds
quit -noprompt
