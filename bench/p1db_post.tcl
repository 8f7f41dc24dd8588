source [file join [file dirname [info script]] common.tcl]

set dir [bench::run_dir]
set freq 27e9
set step 2e-9
set levels {0 2 4 6 8 10 12 14 16 18 20 22 24}
set stress_level 14

# GAIN AT EACH STEP
# Each step is read over its last nanosecond, 27 whole periods.
set ports [meas::read_wrdata [file join $dir p1db_ports.dat] 2]
set times [dict get $ports time]
lassign [dict get $ports vectors] amp ant
set pin {}
set pout {}
set index 0
foreach level $levels {
    set t1 [expr {($index + 1) * $step}]
    set t0 [expr {$t1 - 27 / $freq}]
    set open [meas::Interp $times $amp [expr {($t0 + $t1) / 2}]]
    lappend pin [meas::dbm [expr {$open / 2}] 50.0]
    lappend pout [meas::dbm [lindex [meas::tone $times $ant $freq $t0 $t1] 0] 50.0]
    incr index
}

if {[catch {meas::p1db $pin $pout} p1db]} {
    # No 1 dB compression inside the steps: the top step is a lower bound.
    set p1db [lindex $pin end]
    puts "note: gain did not drop 1 dB up to [format %.1f $p1db] dBm; tx_p1db_dbm is that lower bound"
}
set small_signal [expr {[lindex $pout 0] - [lindex $pin 0]}]

# HV DEVICE STRESS
set names {t1 t1.g1 t1.mid t1.g2 acgt1 t2 t2.g1 t2.mid t2.g2 acgt2
    t1.x0 t1.x1 t1.x2 t2.x0 t2.x1 t2.x2 tb0 tb1 tb2}
set stress [meas::read_wrdata [file join $dir p1db_stress.dat] [llength $names]]
set stimes [dict get $stress time]
foreach name $names values [dict get $stress vectors] {
    set node($name) $values
}
set index [lsearch $levels $stress_level]
set t1 [expr {($index + 1) * $step}]
set t0 [expr {$t1 - 1e-9}]

set worst_gd 0.0
set worst_ds 0.0
set worst_gd_device ""
set worst_ds_device ""
proc check {device d g s} {
    upvar stimes stimes t0 t0 t1 t1 worst_gd worst_gd worst_ds worst_ds
    upvar worst_gd_device worst_gd_device worst_ds_device worst_ds_device
    set gd [meas::peak_diff $stimes $g $d $t0 $t1]
    set ds [meas::peak_diff $stimes $d $s $t0 $t1]
    if {$gd > $worst_gd} {
        set worst_gd $gd
        set worst_gd_device $device
    }
    if {$ds > $worst_ds} {
        set worst_ds $ds
        set worst_ds_device $device
    }
}
set zero [lrepeat [llength $stimes] 0.0]
foreach cell {t1 t2} acg {acgt1 acgt2} {
    check $cell.M1 $node($cell) $node($cell.g1) $node($cell.mid)
    check $cell.M2 $node($cell.mid) $node($cell.g2) $node($acg)
    foreach bit {0 1 2} {
        check $cell.bank$bit $node($cell.x$bit) $node(tb$bit) $zero
    }
}

# FIGURES
meas::print tx_gain_small_db $small_signal
meas::print tx_p1db_dbm $p1db
meas::print hv_vgd_peak_v $worst_gd
meas::print hv_vds_peak_v $worst_ds
puts "note: hv stress at $stress_level dBm available power; worst gate-drain on $worst_gd_device, worst drain-source on $worst_ds_device"
