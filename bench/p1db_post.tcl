source [file join [file dirname [info script]] common.tcl]

set dir [bench::run_dir]
set freq 27e9
set step 2e-9
set stop 30e-9                       ;# tran stop of p1db.sp
set levels {0 2 4 6 8 10 12 14 16 18 20 22 24 26 28}
set stress_level 14
set rating 3.63                      ;# hv device rating, 3.3 V plus 10%

# GAIN AT EACH STEP
# Each step is read over its last nanosecond, 27 whole periods.
set ports [meas::read_wrdata [file join $dir p1db_ports.dat] 2 $stop]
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
set small_signal [expr {[lindex $pout 0] - [lindex $pin 0]}]

# HV DEVICE STRESS
# Every hv device of the transmit arm with its drain, gate and source nodes;
# the body is vss for all of them.
set names {t1 t1.g1 t1.mid t1.g2 acgt1 t2 t2.g1 t2.mid t2.g2 acgt2
    t1.x0 t1.x1 t1.x2 t2.x0 t2.x1 t2.x2 tb0 tb1 tb2}
set stress [meas::read_wrdata [file join $dir p1db_stress.dat] [llength $names] $stop]
set stimes [dict get $stress time]
set devices {}
foreach cell {t1 t2} {
    lappend devices $cell.M1 $cell $cell.g1 $cell.mid
    lappend devices $cell.M2 $cell.mid $cell.g2 acg$cell
    foreach bit {0 1 2} {
        lappend devices $cell.bank$bit $cell.x$bit tb$bit vss
    }
}

# Peak of each terminal pair over the last nanosecond of every step
set pairs {gs gd ds db sb}
set worst_by_step {}
set index 0
foreach level $levels {
    set t1 [expr {($index + 1) * $step}]
    set t0 [expr {$t1 - 1e-9}]
    foreach name $names values [dict get $stress vectors] {
        set node($name) [lindex [meas::Window $stimes $values $t0 $t1] 1]
    }
    set node(vss) [lrepeat [llength $node(t1)] 0.0]
    set worst 0.0
    foreach {device d g s} $devices {
        foreach pair $pairs {
            lassign [split $pair ""] a b
            set peak 0.0
            foreach x $node([set $a]) y [expr {$b eq "b" ? $node(vss) : $node([set $b])}] {
                set peak [expr {max($peak, abs($x - $y))}]
            }
            set peaks($level,$device,$pair) $peak
            if {$pair in {gs gd ds} && $peak > $worst} {
                set worst $peak
                set worst_where($level) "$device $pair"
            }
        }
    }
    lappend worst_by_step $worst
    incr index
}

# COMPRESSION
# Only a gain that never drops 1 dB inside the sweep may pass, and then
# only as a bound under a name of its own.
if {[catch {meas::p1db $pin $pout} p1db]} {
    if {![string match "*gain never drops 1 dB*" $p1db]} {
        error $p1db
    }
    meas::print tx_p1db_above_dbm [lindex $pin end]
    puts "note: the gain did not drop 1 dB up to [format %.1f [lindex $pin end]] dBm, so no tx_p1db_dbm is printed"
} else {
    meas::print tx_p1db_dbm $p1db
}

# Input power at which the first hv device reaches its rating, linear
# between steps
set first [lsearch -exact $levels $stress_level]
set rating_index -1
foreach worst $worst_by_step {
    incr rating_index
    if {$worst >= $rating} {
        break
    }
}
if {[lindex $worst_by_step $rating_index] < $rating} {
    meas::print tx_power_rating_above_dbm [lindex $pin end]
} elseif {$rating_index == 0} {
    meas::print tx_power_rating_below_dbm [lindex $pin 0]
} else {
    set v0 [lindex $worst_by_step $rating_index-1]
    set v1 [lindex $worst_by_step $rating_index]
    set p0 [lindex $pin $rating_index-1]
    set p1 [lindex $pin $rating_index]
    meas::print tx_power_rating_dbm [expr {$p0 + ($rating - $v0) * ($p1 - $p0) / ($v1 - $v0)}]
}

# FIGURES
meas::print tx_gain_small_db $small_signal
foreach pair $pairs {
    set peak -1.0
    set where ""
    foreach {device d g s} $devices {
        if {$peaks($stress_level,$device,$pair) > $peak} {
            set peak $peaks($stress_level,$device,$pair)
            set where $device
        }
    }
    meas::print hv_v${pair}_peak_v $peak
    puts "note: worst $pair at $stress_level dBm on $where"
}
meas::print hv_stress_v [lindex $worst_by_step $first]
puts "note: hv stress is the largest gate-source, gate-drain or drain-source peak at $stress_level dBm available power ($worst_where($stress_level)); drain and source to body are printed apart"
