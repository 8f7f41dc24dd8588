source [file join [file dirname [info script]] common.tcl]

set dir [bench::run_dir]
set freq 27e9
set band_db 0.5
set final_windows 40
set stop 160e-9                      ;# tran stop of settle.sp

# The transmit path (ant to tx) settles after tx_en rises, the receive path
# (ant to rx) after it falls. The envelope is taken per period and judged
# up to the next edge.
set data [meas::read_wrdata [file join $dir settle.dat] 3 $stop]
set times [dict get $data time]
lassign [dict get $data vectors] control rx tx
set vdd [bench::env_value SIGNOFF_VDD]
set rise [bench::first_crossing $times $control [expr {$vdd / 2}] rise]
set fall [bench::first_crossing $times $control [expr {$vdd / 2}] fall]

proc path_settling {times values start stop edge} {
    global freq band_db final_windows
    set window [meas::Window $times $values $start $stop]
    set envelope [meas::envelope {*}$window $freq 1 $start]
    meas::settling $envelope $edge $band_db $final_windows
}

set settle_tx [path_settling $times $tx $rise $fall $rise]
set settle_rx [path_settling $times $rx $fall [lindex $times end] $fall]

meas::print settle_tx_ns [expr {$settle_tx * 1e9}]
meas::print settle_rx_ns [expr {$settle_rx * 1e9}]
meas::print settle_ns [expr {max($settle_tx, $settle_rx) * 1e9}]
