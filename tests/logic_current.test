package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set estimate_script [file join $root meas logic_current.tcl]
set scratch [file join /tmp zaptrel_logic_current_test.[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a Tcl script and returns its exit status and output.
proc run_script {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {!$status} { return [list 0 $output] }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [list [lindex $code 2] $output] }
    return [list -1 $output]
}

proc estimate {name args} {
    run_script $::estimate_script -workdir [file join $::scratch $name] {*}$args
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# INPUT CHECKS
test missing_vcd {a missing VCD fails} -body {
    lassign [estimate missing -vcd [file join $scratch none.vcd]] status output
    list [expr {$status != 0}] [regexp {not found} $output] [regexp {logic_current_ua} $output]
} -result {1 1 0}

# SHORT VCD FROM THE ICARUS TEST
set tb_vcd [file join $scratch tb.vcd]

test icarus_vcd {the Icarus test passes and writes a VCD} -body {
    lassign [run_script [file join $root tb run_logic_test.tcl] -build [file join $scratch build] \
                 -vcd $tb_vcd] status output
    list $status [file exists $tb_vcd] [regexp -line {^failures = 0$} $output]
} -result {0 1 1}

test garbled_body {a VCD with a garbled value change fails} -body {
    set text [read_file $tb_vcd]
    set marker [string first "#4000\n" $text]
    write_file [file join $scratch garbled_body.vcd] \
        [string replace $text $marker [expr {$marker + 5}] "#4000\n%%garbage%%\n"]
    lassign [estimate garbled_body -vcd [file join $scratch garbled_body.vcd]] status output
    list [expr {$status != 0}] [regexp {cannot parse '%%garbage%%'} $output] \
        [regexp {logic_current_ua} $output]
} -result {1 1 0}

test truncated_header {a VCD cut inside its header fails} -body {
    set text [read_file $tb_vcd]
    write_file [file join $scratch truncated.vcd] \
        [string range $text 0 [expr {[string first "\$var" $text] + 12}]]
    lassign [estimate truncated -vcd [file join $scratch truncated.vcd]] status output
    list [expr {$status != 0}] [regexp {logic_current_ua} $output]
} -result {1 0}

test undeclared_identifier {a change of an undeclared identifier fails} -body {
    set text [read_file $tb_vcd]
    set marker [string first "#4000\n" $text]
    write_file [file join $scratch undeclared.vcd] \
        [string replace $text $marker [expr {$marker + 5}] "#4000\n1\[\[\[\n"]
    lassign [estimate undeclared -vcd [file join $scratch undeclared.vcd]] status output
    list [expr {$status != 0}] [regexp {undeclared identifier} $output]
} -result {1 1}

# ESTIMATE
# 40 registers with about 5 fF of clock pin and wire each, and at least 5 uW
# of internal clock power each, put the first calibration well above 100 uA.
# Every net toggling on every clock would stay below 2 mA.
test first_calibration {the estimate over the first calibration is positive and sane} -body {
    lassign [estimate first -vcd $tb_vcd] status output
    set total [expr {[regexp -line {^logic_current_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    set clock [expr {[regexp -line {^logic_clock_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    puts "first calibration: logic_current_ua = $total, logic_clock_ua = $clock"
    list $status [expr {$total >= 100.0 && $total <= 2000.0}] \
        [expr {$clock >= 20.0 && $clock <= 500.0 && $clock < $total}] \
        [regexp {estimate from a Yosys mapping without placement or routing} $output] \
        [regexp {activity window: 22\.000 ns to 538\.000 ns \(516\.0 ns\)} $output]
} -result {0 1 1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
if {$failed && [file normalize $::argv0] eq [file normalize [info script]]} { exit 1 }
