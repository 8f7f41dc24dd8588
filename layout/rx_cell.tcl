# SIZES (from xschem/rx_cell.sch)
set shunt_l 0.13
set shunt_w 4.0          ;# finger width: gate resistance per finger
set shunt_nf 42          ;# 168 um: Ron 3.4 ohm, Coff 60 fF
set switch_w 4.0
set switch_nf 20         ;# 80 um per unit cap: unit Q 25 on
set unit_cap 4.35        ;# 29 fF unit, binary 1:2:4
set acg_cap 22.35        ;# four of these, 3 pF: 2 ohm at 27 GHz
set gate_res {0.5 1.9}   ;# 6 kohm: floats the gate at RF
set bias_res {2.0 2.7}   ;# 2 kohm: acg settles in 6 ns
set pull_res {{0.5 2.6} {1.0 2.7} {2.0 2.7}}   ;# 7.7k, 3.9k, 1.9k: branch settles under 1 ns
set cap_pitch 6.2

source [file join [file dirname [info script]] draw.tcl]
array set wire_r {rf 0 acg 0 vss 0 vss_cap 0}

# Via2 on the strips of one parity inside one band, and an m3 bar over them.
# The generator's via1 and metal2 cover only that band (viasrc, viadrn at
# 45%), so neighbouring strips of the two nets do not run side by side on
# metal2. Returns the bar and its count of strips.
proc strap {bbox l w nf parity band} {
    set yc [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set inner [expr {0.1 * $w + 0.1}]
    if {$band eq "upper"} {
        set y1 [expr {$yc + $inner}]
        set y2 [expr {$yc + $w / 2.0 - 0.35}]
    } else {
        set y1 [expr {$yc - $w / 2.0 + 0.35}]
        set y2 [expr {$yc - $inner}]
    }
    set x1 [expr {[strip_x $bbox $l 0] - 0.1}]
    set x2 [expr {[strip_x $bbox $l $nf] + 0.1}]
    rect metal3 $x1 $y1 $x2 $y2
    set count 0
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip_x $bbox $l $i]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        incr count
    }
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
load rx_cell -silent
box values 0 0 0 0

# ACG CAPACITOR
# Four squares in parallel, because the generator stops at 30 um a side.
for {set k 0} {$k < 4} {incr k} {
    set x [expr {($k % 2) * ($acg_cap + 2.0)}]
    set y [expr {($k / 2) * ($acg_cap + 2.0)}]
    set c1 [device cap_cmim C1_$k $x $y w $acg_cap l $acg_cap]
}
set c1_top [expr {[lindex $c1 3] - 0.8}]
set c1_right [lindex $c1 2]
rect metal5 0 0 $c1_right [lindex $c1 3]
rect metal6 0.8 0.8 [expr {$c1_right - 0.8}] $c1_top

# SHUNT AND ITS RESISTORS
set m1 [device sg13_lv_rfnmos M1 2.0 51.46 w $shunt_w l $shunt_l nf $shunt_nf viasrc -45 viadrn +45]
set r1 [device rhigh R1 27.5 51.46 w [lindex $gate_res 0] l [lindex $gate_res 1] bar 0]
set r2 [device rhigh R2 31.5 51.46 w [lindex $bias_res 0] l [lindex $bias_res 1] bar 0]

# Odd strips are the shared drains (rf), even strips and both ends are acg.
# Each bar is covered by its via stack over its whole length, so no bar
# carries current along the device. Metal4 and metal5 stop short of the
# gap between the bars to keep rf to acg capacitance down.
lassign [strap $m1 $shunt_l $shunt_w $shunt_nf 1 upper] rx1 ry1 rx2 ry2 count
via_r rf via2 $rx1 $ry1 [expr {$rx1 + 0.2}] $ry2 $count
lassign [strap $m1 $shunt_l $shunt_w $shunt_nf 0 lower] ax1 ay1 ax2 ay2 count
via_r acg via2 $ax1 $ay1 [expr {$ax1 + 0.2}] $ay2 $count

# acg: down to the capacitor's top plate
set acg_y1 48.30
rect metal3 $ax1 $acg_y1 $ax2 $ay2
rect metal4 $ax1 $acg_y1 $ax2 [expr {$ay2 - 0.5}]
rect metal3 $ax2 $acg_y1 33.5 50.30
rect metal5 $ax1 [expr {$acg_y1 + 0.2}] $ax2 [expr {$ay2 - 0.6}]
via acg via3 [expr {$ax1 + 0.1}] [expr {$acg_y1 + 0.1}] [expr {$ax2 - 0.1}] [expr {$ay2 - 0.6}]
via acg via4 [expr {$ax1 + 0.1}] [expr {$acg_y1 + 0.3}] [expr {$ax2 - 0.1}] [expr {$ay2 - 0.7}]
via acg via5 [expr {$ax1 + 0.4}] [expr {$acg_y1 + 0.3}] [expr {$ax2 - 0.4}] [expr {$ay2 - 1.3}]
wire acg metal6 $ax1 [expr {$c1_top - 1.0}] $ax2 [expr {$ay2 - 0.9}] y
pin acg metal3 26.0 48.50 27.0 49.50

# rf: up to the bank's top plate bar, metal5 clear of the left dummy
set rf_y2 60.00
set rf_x1 5.9
rect metal3 $rx1 $ry1 $rx2 $rf_y2
rect metal4 $rx1 [expr {$ry1 + 0.5}] $rx2 $rf_y2
rect metal5 $rf_x1 [expr {$ry1 + 0.6}] $rx2 $rf_y2
via rf via3 [expr {$rx1 + 0.1}] [expr {$ry1 + 0.6}] [expr {$rx2 - 0.1}] [expr {$rf_y2 - 0.1}]
via rf via4 [expr {$rf_x1 + 0.1}] [expr {$ry1 + 0.7}] [expr {$rx2 - 0.1}] [expr {$rf_y2 - 0.1}]
via rf via5 6.9 [expr {$ry1 + 0.8}] [expr {$rx2 - 0.4}] [expr {$rf_y2 - 0.1}]
wire rf metal6 6.5 [expr {$ry1 + 0.4}] $rx2 62.00 y

# Gate: the gate bar runs out to R1, R1 to on
lassign [pads $r1 {*}$gate_res] r1_bottom r1_top
lassign [gate_bar $m1 $shunt_l $shunt_nf] gx1 gy1 gx2 gy2
rect metal2 $gx2 $gy1 [lindex $r1_bottom 2] $gy2
rect metal2 [lindex $r1_bottom 0] $gy1 [lindex $r1_bottom 2] [lindex $r1_bottom 3]
rect metal2 {*}$r1_top
pin on metal2 {*}$r1_top

# Bias: R2 from acg to bias
lassign [pads $r2 {*}$bias_res] r2_bottom r2_top
lassign $r2_bottom px1 py1 px2 py2
rect metal2 $px1 49.00 $px2 $py2
via "" via2 $px1 49.20 $px2 50.10
rect metal2 {*}$r2_top
pin bias metal2 {*}$r2_top

# BANK CAPACITORS
# One row: dummy, b0, b1 x2, b2 x4, dummy. Dummies have their plates shorted.
set cap_y 60.50
for {set k 0} {$k < 9} {incr k} {
    device cap_cmim C_$k [expr {$k * $cap_pitch}] $cap_y w $unit_cap l $unit_cap
}
set plate_y1 [expr {$cap_y + 0.8}]
set plate_y2 [expr {$cap_y + 0.4 + $unit_cap}]
set cap_y2 [expr {$cap_y + 1.2 + $unit_cap}]
wire rf metal6 [expr {$cap_pitch + 0.8}] $plate_y1 [expr {7 * $cap_pitch + 0.4 + $unit_cap}] $plate_y2 x 0.333
pin rf metal6 15.0 62.00 17.0 64.00

foreach k {0 8} {
    set x [expr {$k * $cap_pitch}]
    rect metal6 [expr {$x + 0.8}] 57.60 [expr {$x + 0.4 + $unit_cap}] $plate_y2
    rect metal5 [expr {$x + 0.3}] 57.80 [expr {$x + 0.9 + $unit_cap}] $cap_y
    via "" via5 [expr {$x + 1.3}] 58.00 [expr {$x - 0.1 + $unit_cap}] 60.00
}

# Both dummies go to vss: the left one down to the acg capacitor's bottom plate
rect metal5 0.3 [expr {[lindex $c1 3] - 0.5}] 2.3 58.0

# Bottom plate tabs: x0 col 1, x1 cols 2-3, x2 cols 4-7
set tab_y2 68.30
foreach {net first last} {x0 1 1 x1 2 3 x2 4 7} {
    set tx1 [expr {$first * $cap_pitch + 0.3}]
    set tx2 [expr {$last * $cap_pitch + 0.9 + $unit_cap}]
    rect metal5 $tx1 [expr {$cap_y2 - 0.2}] $tx2 $tab_y2
    set tab($net) [list $tx1 $tx2]
}

# BANK SWITCHES
# Drains (odd strips) in the lower band, vss in the upper band.
set m4 [device sg13_lv_rfnmos M4 4.0 69.46 w $switch_w l $shunt_l nf [expr {4 * $switch_nf}] viasrc +45 viadrn -45]
set r5 [device rhigh R5 49.0 69.46 w [lindex $pull_res 2 0] l [lindex $pull_res 2 1] bar 0]
set r3 [device rhigh R3 0.5 78.46 w [lindex $pull_res 0 0] l [lindex $pull_res 0 1] bar 0]
set m2 [device sg13_lv_rfnmos M2 4.5 78.46 w $switch_w l $shunt_l nf $switch_nf viasrc +45 viadrn -45]
set m3 [device sg13_lv_rfnmos M3 18.5 78.46 w $switch_w l $shunt_l nf [expr {2 * $switch_nf}] viasrc +45 viadrn -45]
set r4 [device rhigh R4 42.5 78.46 w [lindex $pull_res 1 0] l [lindex $pull_res 1 1] bar 0]

set spine_x1 55.5
set spine_x2 61.5
set plane_y1 68.9
set top_y1 [expr {[lindex $m2 3] + 0.5}]
set top_y2 [expr {$top_y1 + 2.0}]

# x2: b2 drains down to the tab, R5 beside it
set x2_bar [strap $m4 $shunt_l $switch_w [expr {4 * $switch_nf}] 1 lower]
lassign $tab(x2) tx1 tx2
rect metal3 $tx1 [expr {$cap_y2 + 0.1}] [lindex $x2_bar 2] [lindex $x2_bar 3]
rect metal3 $tx1 [expr {$cap_y2 + 0.1}] 51.8 $tab_y2
rect via3 [expr {$tx1 + 0.1}] [expr {$cap_y2 + 0.2}] [expr {$tx2 - 0.1}] [expr {$tab_y2 - 0.1}]
rect via4 [expr {$tx1 + 0.1}] [expr {$cap_y2 + 0.2}] [expr {$tx2 - 0.1}] [expr {$tab_y2 - 0.1}]
lassign [pads $r5 {*}[lindex $pull_res 2]] r5_bottom r5_top
lassign $r5_bottom px1 py1 px2 py2
rect metal2 $px1 [expr {$cap_y2 + 0.2}] $px2 $py2
rect via2 $px1 [expr {$cap_y2 + 0.3}] $px2 [expr {$tab_y2 - 0.1}]
rect metal2 {*}$r5_top
pin bb2 metal2 {*}$r5_top

# b2 gate and vss
lassign [gate_bar $m4 $shunt_l [expr {4 * $switch_nf}]] gx1 gy1 gx2 gy2
rect metal2 $gx1 [expr {$cap_y2 + 0.2}] [expr {$gx1 + 0.6}] $gy2
pin b2 metal2 $gx1 [expr {$cap_y2 + 0.2}] [expr {$gx1 + 0.6}] [expr {$cap_y2 + 0.8}]
lassign [strap $m4 $shunt_l $switch_w [expr {4 * $switch_nf}] 0 upper] vx1 vy1 vx2 vy2 count
via_r vss via2 $vx1 $vy1 [expr {$vx1 + 0.2}] $vy2 $count
set gap_y1 [expr {[lindex $m4 3] + 0.5}]
set sheet_y2 [expr {$gap_y1 + 2.0}]
rect metal3 $vx1 $vy1 $spine_x2 $sheet_y2

# b2 vss up to the plane through metal4 windows beside the x0 and x1 drains
set windows [list 11.55 19.37 23.95 $vx2]
set count3 0
set count4 0
foreach {wx1 wx2} $windows {
    rect metal4 $wx1 $vy1 $wx2 $sheet_y2
    rect via3 [expr {$wx1 + 0.1}] [expr {$vy1 + 0.1}] [expr {$wx2 - 0.1}] [expr {$sheet_y2 - 0.1}]
    rect via4 [expr {$wx1 + 0.1}] [expr {$vy1 + 0.1}] [expr {$wx2 - 0.1}] [expr {$sheet_y2 - 0.1}]
    incr count3 [cuts via3 [expr {$wx1 + 0.1}] [expr {$vy1 + 0.1}] [expr {$wx2 - 0.1}] [expr {$sheet_y2 - 0.1}]]
    incr count4 [cuts via4 [expr {$wx1 + 0.1}] [expr {$vy1 + 0.1}] [expr {$wx2 - 0.1}] [expr {$sheet_y2 - 0.1}]]
}
rect metal4 $vx2 $vy1 $spine_x2 $sheet_y2
rect via3 [expr {$vx2 + 0.1}] [expr {$vy1 + 0.1}] $spine_x1 [expr {$sheet_y2 - 0.1}]
rect via4 [expr {$vx2 + 0.1}] [expr {$vy1 + 0.1}] $spine_x1 [expr {$sheet_y2 - 0.1}]
set wire_r(vss) [expr {$wire_r(vss) + $cut(via3) / $count3 + $cut(via4) / $count4}]
# The strips left of the first window reach it on metal3 alone.
run vss metal3 [expr {[lindex $windows 0] - $vx1}] [expr {$sheet_y2 - $vy1}] 0.333

# x0 and x1: drains down on metal4 over b2 to their tabs
foreach {net device nf resistor slot} [list x0 $m2 $switch_nf $r3 0 x1 $m3 [expr {2 * $switch_nf}] $r4 1] {
    set bar [strap $device $shunt_l $switch_w $nf 1 lower]
    lassign $bar bx1 by1 bx2 by2
    lassign $tab($net) tx1 tx2
    if {$net eq "x0"} {
        set mx1 [expr {$tx1 + 0.2}]
        set mx2 [expr {$tx2 - 0.2}]
    } else {
        set mx1 [expr {$bx1 + 0.5}]
        set mx2 [expr {$tx2 - 0.2}]
    }
    rect metal4 $mx1 [expr {$cap_y2 + 0.1}] $mx2 $by2
    set line($net) [list $mx1 $mx2 $by2]
    rect via3 $mx1 $by1 $mx2 $by2
    rect via4 $mx1 [expr {$cap_y2 + 0.2}] $mx2 [expr {$tab_y2 - 0.1}]

    # pull-up resistor on an extension of the drain bar
    lassign [pads $resistor {*}[lindex $pull_res $slot]] rb rt
    lassign $rb px1 py1 px2 py2
    if {$net eq "x0"} {
        rect metal3 $px1 $by1 $bx1 $by2
    } else {
        rect metal3 $bx2 $by1 $px2 $by2
    }
    rect metal2 $px1 $py1 $px2 [expr {$by1 + 0.5}]
    rect via2 $px1 $by1 $px2 [expr {$by1 + 0.5}]
    rect metal2 {*}$rt
    pin bb$slot metal2 {*}$rt

    lassign [gate_bar $device $shunt_l $nf] gx1 gy1 gx2 gy2
    rect metal2 $gx1 [expr {$gap_y1 - 0.3}] [expr {$gx1 + 0.6}] $gy2
    pin b$slot metal2 $gx1 [expr {$gap_y1 - 0.3}] [expr {$gx1 + 0.6}] [expr {$gap_y1 + 0.3}]

    lassign [strap $device $shunt_l $switch_w $nf 0 upper] ux1 uy1 ux2 uy2
    rect metal3 $ux1 $uy1 $ux2 $top_y1
    rect metal4 $ux1 $uy1 $ux2 $top_y2
    rect via3 [expr {$ux1 + 0.1}] [expr {$uy1 + 0.1}] [expr {$ux2 - 0.1}] [expr {$top_y2 - 0.1}]
    rect via4 [expr {$ux1 + 0.1}] [expr {$uy1 + 0.1}] [expr {$ux2 - 0.1}] [expr {$top_y2 - 0.1}]
}

# GROUND
# Metal5 plane over the switches, a spine of metal3 to metal5 down the
# right edge, and the acg capacitor's bottom plate widened into the spine.
rect metal3 4.0 $top_y1 $spine_x2 $top_y2
rect metal4 4.0 $top_y1 $spine_x2 $top_y2
rect via3 4.1 [expr {$top_y1 + 0.1}] [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect via4 4.1 [expr {$top_y1 + 0.1}] [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect metal5 3.5 $plane_y1 $spine_x2 $top_y2

# Slots over the x0 and x1 drains keep their capacitance to ground down.
foreach net {x0 x1} {
    lassign $line($net) mx1 mx2 by2
    box values [expr {$mx1 - 0.3}] $plane_y1 [expr {$mx2 + 0.3}] [expr {$by2 + 0.6}]
    erase metal5
}

# spine and the capacitor plate
foreach layer {metal3 metal4} {
    rect $layer $spine_x1 0 $spine_x2 $top_y2
}
rect metal5 0 0 $spine_x2 [lindex $c1 3]
rect metal5 $spine_x1 0 $spine_x2 $top_y2
rect metal5 [expr {8 * $cap_pitch + 0.9 + $unit_cap}] 57.80 $spine_x2 59.00
rect via3 [expr {$spine_x1 + 0.1}] 14.0 [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]
rect via4 [expr {$spine_x1 + 0.1}] 0.1 [expr {$spine_x2 - 0.1}] [expr {$top_y2 - 0.1}]

# One substrate tap ties the guard rings to the ground wiring.
rect ptap $spine_x1 11.9 $spine_x2 13.6
rect ptapc [expr {$spine_x1 + 0.1}] 12.0 [expr {$spine_x2 - 0.1}] 13.5
rect via1 $spine_x1 12.0 $spine_x2 13.5
rect via2 $spine_x1 12.0 $spine_x2 13.5

# The port sits on the spine between the acg capacitor and the switches.
set pin_y 60.0
pin vss metal3 $spine_x1 [expr {$pin_y - 1.0}] $spine_x2 [expr {$pin_y + 1.0}]
set spine_w [expr {$spine_x2 - $spine_x1}]

# port to b2: spine, then plane and metal3 sheet side by side
run vss metal5 [expr {$plane_y1 - $pin_y}] $spine_w 0.333
run vss metal5 [expr {($vx2 - $vx1) / 3.0 + $spine_x1 - $vx2}] [expr {$top_y2 - $plane_y1 + $sheet_y2 - $vy1}]

# port to the acg capacitor: spine, then the plate from its centre
set c1_y2 [lindex $c1 3]
run vss_cap metal5 [expr {$pin_y - $c1_y2}] $spine_w 0.333
run vss_cap metal5 [expr {$spine_x1 - $c1_y2 / 2.0}] $c1_y2

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "rx_cell area_um2 = %.1f" [expr {($x2 - $x1) * ($y2 - $y1)}]]
foreach net {rf acg vss vss_cap} {
    puts [format "wire_r_%s_ohm = %.3f" $net $wire_r($net)]
}

gds write rx_cell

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
} rx_cell.gds
quit -noprompt
