#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
set vcd ""

proc usage {} {
    puts stderr "usage: tclsh tb/run_logic_test.tcl ?-build DIR? ?-vcd FILE?"
    exit 2
}

if {[llength $argv] % 2} { usage }
foreach {option value} $argv {
    switch -- $option {
        -build  { set build [file normalize $value] }
        -vcd    { set vcd [file normalize $value] }
        default { usage }
    }
}

proc fail {message} {
    puts stderr "run_logic_test: $message"
    puts "zaptrel_cal test FAILED"
    exit 1
}

# TOOLS AND SOURCES
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
set sources [list \
    [file join $root rtl zaptrel_cal.sv] \
    [file join $root rtl zaptrel_clock_gate.sv] \
    [file join $root rtl zaptrel_clock_nor.sv] \
    [file join $root tb zaptrel_path_model.sv] \
    [file join $root tb zaptrel_cal_tb.sv]]
foreach source $sources {
    if {![file readable $source]} { fail "missing $source" }
}
file mkdir $build
set image [file join $build zaptrel_cal_tb.vvp]
file delete -force $image

# COMPILE
if {[catch {exec iverilog -g2012 -Wall -I [file join $root tb] -s zaptrel_cal_tb -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed:\n$message"
}

# RUN
set command [list vvp -n $image]
if {$vcd ne ""} { lappend command +vcd+$vcd }
set status [catch {exec {*}$command 2>@1} output]
puts $output

set counts [dict create]
foreach line [split $output \n] {
    if {[regexp {^(failures|x_outputs) = (\d+)\s*$} $line -> name value]} {
        dict set counts $name $value
    }
}
foreach name {failures x_outputs} {
    if {![dict exists $counts $name]} { fail "no '$name = N' line in the output" }
}
if {$status} { fail "vvp exited with an error" }
if {[dict get $counts failures] != 0 || [dict get $counts x_outputs] != 0} {
    fail "checks failed"
}
if {$vcd ne "" && ![file exists $vcd]} { fail "no VCD written to $vcd" }
puts "zaptrel_cal test passed"
