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
