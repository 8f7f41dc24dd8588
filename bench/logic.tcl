#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench common.tcl]
source [file join $root model model.tcl]

# SETTINGS
set codes {0 1 2 3 4 5 6 7}
set loss_corner tt
set loss_source ""
set calibrations 200
set seed 1
set noise_rms 0.0
set peak_tap 60.0
set work ""

proc usage {} {
    puts stderr "usage: tclsh bench/logic.tcl ?-loss FILE? ?-dir DIR? ?-calibrations N? ?-seed N? ?-noise TAPS? ?-peak TAP?"
    exit 2
}

if {[llength $argv] % 2} { usage }
foreach {option value} $argv {
    switch -- $option {
        -loss         { set loss_source [file normalize $value] }
        -dir          { set work [file normalize $value] }
        -calibrations { set calibrations $value }
        -seed         { set seed $value }
        -noise        { set noise_rms $value }
        -peak         { set peak_tap $value }
        default       { usage }
    }
}
foreach {name value} [list calibrations $calibrations seed $seed] {
    if {![string is integer -strict $value] || $value < 0} { usage }
}
foreach {name value} [list noise $noise_rms peak $peak_tap] {
    if {![string is double -strict $value]} { usage }
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc signoff_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run the bench through signoff, or give -loss FILE"
    }
    return $::env($name)
}

if {$work eq ""} {
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic]
    }
}
file mkdir $work

# TOOLS AND SOURCES
set tools {iverilog vvp}
if {$loss_source eq ""} {
    lappend tools ngspice
}
foreach tool $tools {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
set rtl [list \
    [file join $root rtl zaptrel_cal.sv] \
    [file join $root rtl zaptrel_clock_gate.sv] \
    [file join $root rtl zaptrel_clock_nor.sv]]
set bench_sources [list {*}$rtl \
    [file join $root tb zaptrel_rf_path.sv] \
    [file join $root tb zaptrel_cal_bench.sv]]
set reset_sources [list {*}$rtl [file join $root tb zaptrel_cal_reset_tb.sv]]
foreach source [list {*}$bench_sources {*}$reset_sources [file join $root tb zaptrel_cal_cases.svh]] {
    if {![file readable $source]} { fail "missing $source" }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# LOSS PER CODE
proc check_losses {losses what} {
    global codes
    foreach code $codes {
        if {![dict exists $losses $code]} { fail "$what holds no loss at code $code" }
        set loss [dict get $losses $code]
        if {![string is double -strict $loss] || $loss <= 0.0 || $loss > 40.0} {
            fail "$what: loss $loss dB at code $code"
        }
    }
}

# One "code loss_db" row per code, as this bench writes rx_loss.dat
proc read_losses {path} {
    if {![file readable $path]} { fail "cannot read the loss file $path" }
    set losses [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} { fail "$path: unparsed row \"$line\"" }
        lassign $line code loss
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            fail "$path: unparsed row \"$line\""
        }
        if {[dict exists $losses $code]} { fail "$path: code $code twice" }
        dict set losses $code $loss
    }
    check_losses $losses $path
    return $losses
}

# The model's receive loss at 27 GHz: the shunt and bank parameters are
# extracted from this run's rx_cell and tx_cell, then the model assembly
# runs in the receive state at every code. The detector stays on
# transistors in that assembly, so the path keeps the threshold DAC's
# 0.13 dB per tap as its detector gain.
if {$loss_source eq ""} {
    set corner [signoff_value SIGNOFF_CORNER]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        signoff_value $name
    }
    if {$corner ne $loss_corner} {
        fail "the loss per code is taken at $loss_corner, and this run is at $corner"
    }
    model::osdi
    model::assemble
    model::code_sweep rx $codes $model::near_start $model::near_stop $model::near_points
    set losses [model::code_losses $codes $model::near_start $model::near_stop $model::near_points]
    check_losses $losses "the model's receive sweep"
} else {
    set losses [read_losses $loss_source]
}

set loss_file [file join $work rx_loss.dat]
set channel [open $loss_file w]
foreach code $codes {
    puts $channel [format "%d %.6f" $code [dict get $losses $code]]
}
close $channel

# SIMULATIONS
# A run that stops early prints no summary, and one that hits its clock
# limit says so; both fail here rather than print a figure.
proc compile {name top sources dir} {
    global root
    set image [file join $dir $name.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -I [file join $root tb] -s $top -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed on $top:\n$message"
    }
    return $image
}

proc simulate {image dir log args} {
    set here [pwd]
    cd $dir
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    cd $here
    set channel [open [file join $dir $log] w]
    puts $channel $output
    close $channel
    return [list $status $output]
}

proc counts {output names what} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)\s*$} $line -> name value] && $name in $names} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { fail "$what printed no '$name = N' line" }
    }
    return $found
}

set reset_image [compile reset zaptrel_cal_reset_tb $reset_sources $work]
lassign [simulate $reset_image $work reset.log] reset_status reset_output
set reset [counts $reset_output {reset_rounds missing_done x_outputs} "reset test"]
if {$reset_status && ![string match "*zaptrel_cal reset test failed*" $reset_output]} {
    fail "reset test stopped with an error (see [file join $work reset.log])"
}
if {[dict get $reset reset_rounds] != 3} { fail "reset test ran [dict get $reset reset_rounds] of 3 rounds" }

set bench_image [compile bench zaptrel_cal_bench $bench_sources $work]
lassign [simulate $bench_image $work bench.log +loss_file=$loss_file +calibrations=$calibrations \
    +seed=$seed +noise_rms=$noise_rms +peak_tap=$peak_tap] bench_status bench_output
if {[string match "*clock limit reached*" $bench_output] || [string match "*did not finish*" $bench_output]} {
    fail "logic bench did not finish (see [file join $work bench.log])"
}
set bench [counts $bench_output {random_calibrations judged_calibrations failures x_outputs \
    centre_rounded_up} "logic bench"]
if {$bench_status && ![string match "*zaptrel_cal bench failed*" $bench_output]} {
    fail "logic bench stopped with an error (see [file join $work bench.log])"
}
if {[dict get $bench random_calibrations] != $calibrations} {
    fail "logic bench ran [dict get $bench random_calibrations] of $calibrations random calibrations"
}

# FIGURES
foreach code $codes {
    meas::print rx_loss_code${code}_db [dict get $losses $code]
}
puts "calibrations = [dict get $bench judged_calibrations]"
puts "centre_rounded_up = [dict get $bench centre_rounded_up]"
puts "bench_failures = [dict get $bench failures]"
puts "reset_missing_done = [dict get $reset missing_done]"
puts "x_outputs_reset = [dict get $reset x_outputs]"
puts "x_outputs_bench = [dict get $bench x_outputs]"
puts "failures = [expr {[dict get $bench failures] + [dict get $reset missing_done]}]"
puts "x_outputs = [expr {[dict get $reset x_outputs] + [dict get $bench x_outputs]}]"
