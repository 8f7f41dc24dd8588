#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set flow_home /opt/orfs/flow
if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} { set flow_home $env(FLOW_HOME) }

proc usage {} {
    puts stderr "usage: tclsh flow/run.tcl ?-work DIR?"
    exit 2
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] % 2} { usage }
foreach {option value} $argv {
    switch -- $option {
        -work   { set work [file normalize $value] }
        default { usage }
    }
}

foreach tool {make openroad yosys klayout /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
if {![file isfile [file join $flow_home Makefile]]} { fail "no ORFS Makefile in $flow_home" }

# FRESH WORK FOLDER
# ORFS rebuilds by time stamps, so every run starts from an empty folder.
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set make [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

# FLOW AND KLAYOUT DRC
set time_file [file join $work time.txt]
set log [file join $work flow.log]
if {[catch {exec /usr/bin/time -v -o $time_file {*}$make >& $log} message]} {
    fail "the flow failed, see $log"
}
set drc_log [file join $work drc.log]
if {[catch {exec {*}$make drc >& $drc_log} message]} {
    fail "KLayout DRC failed, see $drc_log"
}

# CPU TIME AND MEMORY
# GNU time gives the largest resident size of any one process of the flow.
set channel [open $time_file r]
set timing [read $channel]
close $channel
foreach {key pattern} {
    user {User time \(seconds\):\s*([0-9.]+)}
    system {System time \(seconds\):\s*([0-9.]+)}
    wall {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(\S+)}
    peak_kb {Maximum resident set size \(kbytes\):\s*([0-9]+)}
} {
    if {![regexp $pattern $timing -> value]} { fail "no '$key' in $time_file" }
    set usage($key) $value
}
set channel [open [file join $work flow_time.txt] w]
puts $channel [format "flow_cpu_s = %.1f" [expr {$usage(user) + $usage(system)}]]
puts $channel [format "flow_peak_mb = %.0f" [expr {$usage(peak_kb) / 1024.0}]]
puts $channel "flow_wall = $usage(wall)"
close $channel
puts -nonewline [exec cat [file join $work flow_time.txt]]
