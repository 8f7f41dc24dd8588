source [file join [file dirname [info script]] common.tcl]

# SETTINGS
set band_start 24e9
set band_stop 30e9
set band_points 25
set wide_start 14e9
set wide_stop 42e9
set wide_points 113
set tone_freq 27e9
set near_start 26.5e9
set near_stop 27.5e9
set tone_dbm -10.0                   ;# nominal; `--at tone=DBM` sets another
set reset_code 4
set tran_stop 480e-9
set settle_after_done 4e-9
set tone_window 5e-9
set idle_after_done 14e-9
set idle_window 20e-9
set vthr_volts 0.40
set vthr_ohms 200

if {[info exists env(SIGNOFF_TONE)]} {
    set tone_dbm [meas::Real $env(SIGNOFF_TONE) "tone level"]
}

# `--at txfall=NS` holds tx_en high from the start until NS, and the run
# lasts that much longer than the 60 ns reset.
set tx_fall {}
if {[info exists env(SIGNOFF_TXFALL)]} {
    set tx_fall [expr {[meas::Real $env(SIGNOFF_TXFALL) "tx_en fall time"] * 1e-9}]
    if {$tx_fall <= 60e-9} {
        meas::Fail "tx_en must fall after the reset at 60 ns, got $env(SIGNOFF_TXFALL) ns"
    }
    set tran_stop [expr {$tran_stop + $tx_fall - 60e-9}]
}

set dir [bench::run_dir]
set vdd [bench::env_value SIGNOFF_VDD]
set vddh [bench::env_value SIGNOFF_VDDH]

# CODE SWEEP, RECEIVE STATE
# Three points about the tone at every code; the whole band and the wide
# sweep are run only at the codes that are reported.
set sweep_body [string map [list NEAR_START $near_start NEAR_STOP $near_stop] {
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  sp lin 3 NEAR_START NEAR_STOP 0
  wrs2p near$code
end
.endc
}]
bench::write_deck sweep.sp "code sweep at the tone, receive state" \
    [bench::sp_fixture rx 0 code] $sweep_body
bench::ngspice sweep.sp

set losses {}
foreach code {0 1 2 3 4 5 6 7} {
    set near [meas::read_s2p [file join $dir near$code] $near_start $near_stop 3]
    dict set losses $code [meas::loss_at $near 1 2 $tone_freq]
}
set code_best [meas::best_code $losses]

# CALIBRATION TRANSIENT
# The logic is compiled here from its sources, so that the run and the
# current estimate read the same RTL.
set logic_vvp [file join $dir zaptrel_cal_cosim.vvp]
set logic_sources [list {*}[lsort [glob -directory [file join $bench::root rtl] *.sv]] \
    [file join $bench::root bench cosim zaptrel_cal_cosim.v]]
if {[catch {exec iverilog -g2012 -Wall -s zaptrel_cal_cosim -o $logic_vvp {*}$logic_sources 2>@1} message]} {
    meas::Fail "iverilog failed on the calibration logic: $message"
}
set vcd [file join $dir calibration.vcd]
bench::write_deck cal.sp "calibration transient" \
    [bench::calibration_fixture $logic_vvp $vcd $tone_dbm $tone_freq $vthr_volts $vthr_ohms $tx_fall] \
    [string map [list TSTOP $tran_stop] {
.control
set num_threads=1
* XSPICE bridges would cut trtol to 1 and halve the step
set xtrtol=7
* six digits of time repeat where the step shrinks at an edge late in the run
set numdgt=12
save v(rx) v(busy) v(done) v(err) v(dcode_rx0) v(dcode_rx1) v(dcode_rx2)
+ vdd_ip#branch vddh_ip#branch vthrs#branch
tran 3p TSTOP 0 3p
wrdata cal_rx.dat v(rx)
wrdata cal_logic.dat v(busy) v(done) v(err) v(dcode_rx0) v(dcode_rx1) v(dcode_rx2)
wrdata cal_supply.dat i(vdd_ip) i(vddh_ip) i(vthrs)
.endc
}]
bench::ngspice cal.sp

set logic [meas::read_wrdata [file join $dir cal_logic.dat] 6 $tran_stop]
set outcome [bench::calibration_outcome $logic $vdd $settle_after_done]
set busy_rise [dict get $outcome busy_rise]
set done_rise [dict get $outcome done_rise]
set code_cal [dict get $outcome code]
set idle_start [expr {$done_rise + $idle_after_done}]
set idle_stop [expr {$idle_start + $idle_window}]
if {$idle_stop > $tran_stop} {
    meas::Fail "done rose at $done_rise s, too late for the idle window before the stop time $tran_stop s"
}
set peak_tap [bench::vcd_bus_max $vcd dut thr]

# Received tone after the calibration
set rx [meas::read_wrdata [file join $dir cal_rx.dat] 1 $tran_stop]
set t0 [expr {$done_rise + $settle_after_done}]
set periods [expr {int($tone_window * $tone_freq)}]
set t1 [expr {$t0 + $periods / $tone_freq}]
set tone [meas::tone [dict get $rx time] [lindex [dict get $rx vectors] 0] $tone_freq $t0 $t1]
set rx_tone_dbm [meas::dbm [lindex $tone 0] 50.0]
set rx_tone_loss [expr {$tone_dbm - $rx_tone_dbm}]

# Supply current during and after the calibration: vdd, vddh and vthr
set supply [meas::read_wrdata [file join $dir cal_supply.dat] 3 $tran_stop]
set stimes [dict get $supply time]
set rail_ua {}
set idle_ua {}
foreach values [dict get $supply vectors] {
    lappend rail_ua [expr {-1e6 * [meas::average $stimes $values $busy_rise $done_rise]}]
    lappend idle_ua [expr {-1e6 * [meas::average $stimes $values $idle_start $idle_stop]}]
}
lassign $rail_ua vdd_ua vddh_ua vthr_ua
set analog_ua [expr {$vdd_ua + $vddh_ua + $vthr_ua}]

# Logic current, estimated from a Yosys mapping with this run's activity
set logic_out [bench::logic_current $bench::root $vcd $busy_rise $done_rise]
set logic_ua [dict get $logic_out logic_current_ua]
set logic_idle [bench::logic_current $bench::root $vcd $idle_start $idle_stop]
set idle_total [expr {[tcl::mathop::+ {*}$idle_ua] + [dict get $logic_idle logic_current_ua]}]

# BOTH STATES AT THE CHOSEN CODE
set final_body [string map [list BAND_POINTS $band_points BAND_START $band_start \
    BAND_STOP $band_stop] {
.control
set num_threads=1
sp lin BAND_POINTS BAND_START BAND_STOP 0
wrs2p final.s2p
.endc
}]
bench::write_deck final_rx.sp "receive state at the calibrated code" \
    [bench::sp_fixture rx $code_cal code] [string map {final.s2p final_rx.s2p} $final_body]
bench::write_deck final_iso.sp "transmit state, antenna to receive port" \
    [bench::sp_fixture rx $code_cal code 1] [string map {final.s2p final_iso.s2p} $final_body]
bench::write_deck final_tx.sp "transmit state, antenna to transmit port" \
    [bench::sp_fixture tx $code_cal code 1] [string map {final.s2p final_tx.s2p} $final_body]
foreach deck {final_rx.sp final_iso.sp final_tx.sp} {
    bench::ngspice $deck
}
set rx_data [meas::read_s2p [file join $dir final_rx.s2p] $band_start $band_stop $band_points]
set iso_data [meas::read_s2p [file join $dir final_iso.s2p] $band_start $band_stop $band_points]
set tx_data [meas::read_s2p [file join $dir final_tx.s2p] $band_start $band_stop $band_points]

set rx_il_max [meas::worst_loss $rx_data 1 2 $band_start $band_stop]
set iso_min [meas::isolation $iso_data 1 2 $band_start $band_stop]
set ant_rl_rx [meas::return_loss $rx_data 1 $band_start $band_stop]
set ant_rl_tx [meas::return_loss $tx_data 1 $band_start $band_stop]
set ant_rl_min [expr {min($ant_rl_rx, $ant_rl_tx)}]
set tx_il_max [meas::worst_loss $tx_data 2 1 $band_start $band_stop]

# Centre frequency before (reset code) and after the calibration
set wide_body [string map [list WIDE_POINTS $wide_points WIDE_START $wide_start \
    WIDE_STOP $wide_stop RESET $reset_code CAL $code_cal] {
.control
set num_threads=1
foreach code RESET CAL
  alterparam code = $code
  reset
  sp lin WIDE_POINTS WIDE_START WIDE_STOP 0
  wrs2p wide$code
end
.endc
}]
bench::write_deck wide.sp "wide sweep at the reset and calibrated codes" \
    [bench::sp_fixture rx 0 code] $wide_body
bench::ngspice wide.sp
set wide_before [meas::read_s2p [file join $dir wide$reset_code] $wide_start $wide_stop $wide_points]
set wide_after [meas::read_s2p [file join $dir wide$code_cal] $wide_start $wide_stop $wide_points]
set f0_before [expr {([meas::centre_freq $wide_before 1 2] - $tone_freq) / 1e6}]
set f0_after [expr {([meas::centre_freq $wide_after 1 2] - $tone_freq) / 1e6}]

# FIGURES
meas::print rx_il_max_db $rx_il_max
meas::print iso_min_db $iso_min
meas::print ant_rl_min_db $ant_rl_min
meas::print tx_il_max_db $tx_il_max
foreach code {0 1 2 3 4 5 6 7} {
    meas::print loss_27g_code${code}_db [dict get $losses $code]
}
meas::print code_best $code_best
meas::print code_cal $code_cal
meas::print code_error [meas::code_error $code_cal $code_best]
meas::print contrast_db [meas::code_contrast $losses]
meas::print peak_tap $peak_tap
meas::print cal_time_ns [expr {($done_rise - $busy_rise) * 1e9}]
meas::print f0_error_before_mhz $f0_before
meas::print f0_error_after_mhz $f0_after
meas::print cal_vdd_ua $vdd_ua
meas::print cal_vddh_ua $vddh_ua
meas::print cal_vthr_ua $vthr_ua
meas::print cal_analog_ua $analog_ua
meas::print cal_logic_ua $logic_ua
meas::print cal_logic_clock_ua [dict get $logic_out logic_clock_ua]
puts "note: cal_logic_ua and the logic's part of idle_current_ua are estimates from a Yosys mapping of zaptrel_cal without routing, with this run's switching activity"
meas::print cal_current_ua [expr {$analog_ua + $logic_ua}]
meas::print idle_current_ua $idle_total
meas::print rx_tone_loss_db $rx_tone_loss
