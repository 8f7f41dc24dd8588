package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] bench common.tcl]

# CROSSINGS
# A ramp from 0 to 1.2 V over 1 ns starting at 2 ns crosses 0.6 V at 2.5 ns.
set ramp_times {0 2e-9 3e-9 5e-9}
set ramp_up {0 0 1.2 1.2}
set ramp_down {1.2 1.2 0 0}

test crossing-1.1 {rising crossing of a ramp} -body {
    format %.4g [bench::first_crossing $ramp_times $ramp_up 0.6 rise]
} -result 2.5e-09

test crossing-1.2 {falling crossing of the mirrored ramp} -body {
    format %.4g [bench::first_crossing $ramp_times $ramp_down 0.6 fall]
} -result 2.5e-09

test crossing-1.3 {a rising edge is not taken for a falling one} -body {
    bench::first_crossing $ramp_times $ramp_up 0.6 fall
} -returnCodes error -match glob -result {*no fall*}

test crossing-1.4 {the first of two rises is taken} -body {
    format %.4g [bench::first_crossing {0 1e-9 2e-9 3e-9 4e-9} {0 1.2 0 1.2 1.2} 0.6 rise]
} -result 5e-10

test crossing-1.5 {a level the record never reaches fails} -body {
    bench::first_crossing $ramp_times $ramp_up 1.5 rise
} -returnCodes error -match glob -result {*no rise*}

# LOGIC LEVELS
test level-2.1 {high level reads 1} -body {
    bench::level_at $ramp_times $ramp_up 4e-9 1.2
} -result 1

test level-2.2 {low level reads 0} -body {
    bench::level_at $ramp_times $ramp_up 1e-9 1.2
} -result 0

test level-2.3 {a level midway through an edge fails} -body {
    bench::level_at $ramp_times $ramp_up 2.5e-9 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test level-2.4 {a time outside the record fails} -body {
    bench::level_at $ramp_times $ramp_up 6e-9 1.2
} -returnCodes error -match glob -result {*outside the record*}

# CALIBRATION OUTCOME
# busy rises at 10 ns, done and err at 500 ns, code 5 from 500 ns; every
# vector steps over 50 ps.
proc logicRecord {err_high done_high} {
    set times {0 10e-9 10.05e-9 500e-9 500.05e-9 520e-9}
    set low {0 0 0 0 0 0}
    set busy {0 0 1.2 1.2 0 0}
    set done [expr {$done_high ? {0 0 0 0 1.2 1.2} : $low}]
    set err [expr {$err_high ? {0 0 0 0 1.2 1.2} : $low}]
    set one {0 0 0 0 1.2 1.2}
    dict create time $times vectors [list $busy $done $err $one $low $one] names {}
}

test outcome-4.1 {a good calibration gives its code and edges} -body {
    set outcome [bench::calibration_outcome [logicRecord 0 1] 1.2 4e-9]
    list [dict get $outcome code] [format %.4g [dict get $outcome busy_rise]] \
        [format %.4g [dict get $outcome done_rise]]
} -result {5 1.003e-08 5e-07}

test outcome-4.2 {a calibration that ends with err set fails} -body {
    bench::calibration_outcome [logicRecord 1 1] 1.2 4e-9
} -returnCodes error -match glob -result {*ended with err set*}

test outcome-4.3 {a calibration whose done never rises fails} -body {
    bench::calibration_outcome [logicRecord 0 0] 1.2 4e-9
} -returnCodes error -match glob -result {*done never rose*}

test outcome-4.4 {err read at the crossing of done fails rather than reading a level} -body {
    bench::calibration_outcome [logicRecord 1 1] 1.2 0
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# PEAK TAP
# thr_steps_vcd.txt holds thr in the wrapper (1111111) and in dut, where it
# starts unknown and then takes 8, 43 and 1.
set cases [file join $here cases]

test peak-5.1 {highest value of a bus in its own scope} -body {
    bench::vcd_bus_max [file join $cases thr_steps_vcd.txt] dut thr
} -result 43

test peak-5.2 {a bus missing from the scope fails} -body {
    bench::vcd_bus_max [file join $cases thr_steps_vcd.txt] dut code_rx
} -returnCodes error -match glob -result {*no code_rx in scope dut*}

test peak-5.3 {a file that is not a VCD fails} -body {
    bench::vcd_bus_max [file join $cases pad.sp] dut thr
} -returnCodes error -match glob -result {*no VCD*}

# ENVIRONMENT
test environment-3.1 {a missing run folder variable fails} -body {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
    try {
        bench::run_dir
    } finally {
        if {$saved ne ""} {
            set env(SIGNOFF_DIR) $saved
        }
    }
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
