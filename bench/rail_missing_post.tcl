source [file join [file dirname [info script]] common.tcl]

set dir [bench::run_dir]
set data [meas::read_s2p [file join $dir rail_missing.s2p] 24e9 30e9 25]
meas::print tx_isolation_db [meas::isolation $data 1 2 24e9 30e9]
