source [file join [file dirname [info script]] common.tcl]
source [file join $bench::root model model.tcl]

# SETTINGS
set tone_freq $model::tone_freq
set near_start $model::near_start
set near_stop $model::near_stop
set near_points $model::near_points
# Code 4 is the reset code and sets the bank's largest bit. The least-loss
# code at tt is 0, where no bit is on and the bank steps go untested.
set compare_code 4

set dir [bench::run_dir]
model::osdi

# EXTRACTION
set params [model::assemble]
set rx [dict get $params rx]
set tx [dict get $params tx]

# WHOLE SWITCH, RECEIVE STATE
bench::write_deck rx_transistors.sp "receive state, transistor cells" \
    [bench::sp_fixture rx $compare_code code] [model::sp_body rx_transistors.s2p]
bench::ngspice rx_transistors.sp

model::deck rx_model.sp "receive state, model cells" [bench::sp_fixture rx $compare_code code] \
    [model::sp_body rx_model.s2p]

set transistors [meas::read_s2p [file join $dir rx_transistors.s2p] $near_start $near_stop $near_points]
set model [meas::read_s2p [file join $dir rx_model.s2p] $near_start $near_stop $near_points]
set loss_transistors [meas::loss_at $transistors 1 2 $tone_freq]
set loss_model [meas::loss_at $model 1 2 $tone_freq]

# FIGURES
meas::print il_error_db [expr {abs($loss_model - $loss_transistors)}]
meas::print rx_loss_transistors_db $loss_transistors
meas::print rx_loss_model_db $loss_model
meas::print compare_code $compare_code
foreach {prefix params} [list rx $rx tx $tx] {
    meas::print ${prefix}_ron_ohm [dict get $params ron]
    meas::print ${prefix}_coff_ff [expr {[dict get $params coff] * 1e15}]
    meas::print ${prefix}_roff_ohm [dict get $params roff]
    meas::print ${prefix}_cacg_pf [expr {[dict get $params cacg] * 1e12}]
    meas::print ${prefix}_racg_ohm [dict get $params racg]
    meas::print ${prefix}_rbias_ohm [dict get $params rbias]
    meas::print ${prefix}_cunit_ff [expr {[dict get $params cunit] * 1e15}]
    foreach bit {0 1 2} {
        meas::print ${prefix}_step${bit}_ff [expr {[dict get $params step$bit] * 1e15}]
        meas::print ${prefix}_weight${bit} [expr {[dict get $params cbit$bit] / [dict get $params cunit]}]
        meas::print ${prefix}_ron${bit}_ohm [dict get $params ron$bit]
        meas::print ${prefix}_coff${bit}_ff [expr {[dict get $params coff$bit] * 1e15}]
        meas::print ${prefix}_roff${bit}_ohm [dict get $params roff$bit]
    }
    meas::print ${prefix}_cpar_ff [expr {[dict get $params cpar] * 1e15}]
}

# RECORDS OUTSIDE CI
# ZAPTREL_MODEL_SWEEP=sparams writes Touchstone files of both states at
# every code. =cal sweeps the receive state alone and prints the code that
# the search would pick.
if {![info exists ::env(ZAPTREL_MODEL_SWEEP)] || $::env(ZAPTREL_MODEL_SWEEP) eq ""} {
    return
}
set sweep $::env(ZAPTREL_MODEL_SWEEP)
if {$sweep ni {sparams cal}} {
    meas::Fail "ZAPTREL_MODEL_SWEEP must be sparams or cal, got \"$sweep\""
}
set corner [bench::env_value SIGNOFF_CORNER]
set wide_start 14e9
set wide_stop 42e9
set wide_points 57
set codes {0 1 2 3 4 5 6 7}

set states [expr {$sweep eq "sparams" ? {rx tx} : {rx}}]
foreach state $states {
    model::code_sweep $state $codes $wide_start $wide_stop $wide_points
}

if {$sweep eq "sparams"} {
    set target [file join $bench::root build model sparams $corner]
    file mkdir $target
    foreach state $states {
        foreach code $codes {
            set name ${state}_code$code.s2p
            meas::read_s2p [file join $dir $name] $wide_start $wide_stop $wide_points
            file copy -force [file join $dir $name] [file join $target $name]
        }
    }
    meas::print sparams_files [expr {[llength $states] * [llength $codes]}]
    return
}

# CALIBRATION SWEEP
# The detected level of a code is the tone less its receive loss, in taps of
# 0.13 dB, and vthr scales every tap, so it shifts them by 10 log10 of its
# ratio. The search ends one tap above the highest tap exceeded, so it picks
# the code whose level lies in the highest tap. Codes that share that tap
# are printed as ties, because which of them the search keeps depends on the
# visiting order and the decision noise, which this sweep does not model.
set tap_db 0.13
set losses [model::code_losses $codes $wide_start $wide_stop $wide_points]
foreach code $codes {
    set loss($code) [dict get $losses $code]
}
set best_loss [lindex [lsort -real [lmap code $codes {set loss($code)}]] 0]

set report [list "corner $corner, model receive loss at 27 GHz by code (dB):"]
lappend report [join [lmap code $codes {format %d:%.3f $code $loss($code)}] " "]
lappend report [format "%-10s %-9s %-6s %s" tone_dbm vthr code ties]
set picks {}
foreach tone {-13 -12 -11 -10 -9 -8 -7} {
    foreach ratio {0.9 1.0 1.1} {
        set shift [expr {10.0 * log10($ratio)}]
        set top ""
        set tied {}
        foreach code $codes {
            set tap [expr {int(floor(($tone - $loss($code) - $shift) / $tap_db))}]
            if {$top eq "" || $tap > $top} {
                set top $tap
                set tied [list $code]
            } elseif {$tap == $top} {
                lappend tied $code
            }
        }
        set pick [expr {[llength $tied] == 1 ? [lindex $tied 0] : "tie"}]
        lappend picks $pick
        lappend report [format "%-10d %-9.2f %-6s %s" $tone $ratio $pick [join $tied ,]]
    }
}
set text [join $report \n]
set target [file join $bench::root build model cal-sweep]
file mkdir $target
set channel [open [file join $target $corner.txt] w]
puts $channel $text
close $channel
puts $text

foreach code $codes {
    if {$loss($code) == $best_loss} {
        meas::print least_loss_code $code
        break
    }
}
meas::print sweep_points [llength $picks]
meas::print sweep_ties [llength [lsearch -all -exact $picks tie]]
