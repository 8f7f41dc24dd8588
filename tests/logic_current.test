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
# The divide-by-two alone draws about 7 uA from its clock pin at 250 MHz, and
# every net of the logic toggling on every clock would stay below 2 mA.
test first_calibration {the estimate over the first calibration is positive and sane} -body {
    lassign [estimate first -vcd $tb_vcd] status output
    set total [expr {[regexp -line {^logic_current_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    set clock [expr {[regexp -line {^logic_clock_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    puts "first calibration: logic_current_ua = $total, logic_clock_ua = $clock"
    list $status [expr {$total >= 20.0 && $total <= 2000.0}] \
        [expr {$clock >= 5.0 && $clock < $total}] \
        [regexp {estimate from a Yosys mapping without placement or routing} $output] \
        [regexp {activity window: 16\.000 ns to 288\.000 ns \(272\.0 ns\)} $output] \
        [regexp {whose 18 outputs match the run} $output]
} -result {0 1 1 1 1 1}

# Last rise of done in the dump of the logic (in ps), returned in ns.  Only
# the logic is dumped, so done is declared once.
proc last_done {path} {
    set text [read_file $path]
    set marker [string first "\$enddefinitions" $text]
    if {![regexp {\$var\s+\S+\s+1\s+(\S+)\s+done\s+\$end} $text -> done]} { return -1 }
    set time 0
    set last -1
    foreach token [regexp -all -inline {\S+} [string range $text $marker end]] {
        if {[regexp {^#(\d+)$} $token -> time]} { continue }
        if {$token eq "1$done"} { set last $time }
    }
    return [expr {$last / 1000.0}]
}

# With no calibration running, only the root clock gate sees clk.
test idle_window {between calibrations the estimate is the closed root gate alone} -body {
    set from [expr {[last_done $tb_vcd] + 8.0}]
    lassign [estimate idle -vcd $tb_vcd -from $from -to [expr {$from + 24.0}]] status output
    set total [expr {[regexp -line {^logic_current_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    set clock [expr {[regexp -line {^logic_clock_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    puts "idle: logic_current_ua = $total, logic_clock_ua = $clock"
    list $status [expr {$total > 0.0 && $total < 10.0}] [expr {$total - $clock < 0.5}]
} -result {0 1 1}

# A netlist that differs from the run must not give a figure.
test other_logic {a mapped netlist whose outputs differ from the run fails} -body {
    set text [read_file [file join $root rtl zaptrel_cal.sv]]
    set changed [string map {"coarse_back = phase == COARSE;" "coarse_back = phase == FINE;"} $text]
    write_file [file join $scratch other.sv] $changed
    lassign [estimate other -vcd $tb_vcd -rtl [file join $scratch other.sv]] status output
    list [expr {$text ne $changed}] [expr {$status != 0}] \
        [regexp {does not reproduce thr\[\d\] of the run inside the window \(first difference} \
             $output] [regexp {logic_current_ua} $output]
} -result {1 1 1 0}

# A co-simulation image compiled before the RTL last changed: its dump
# carries a parameter that the RTL no longer has.
test stale_image {a run from an image older than the RTL is named as such} -body {
    set text [read_file $tb_vcd]
    set text [string map [list "\$scope module dut \$end\n" \
        "\$scope module dut \$end\n\$var parameter 32 ~~~~ WINDOW_OFFSET \$end\n" \
        "\$dumpall\n" "\$dumpall\nb1 ~~~~\n"] $text]
    write_file [file join $scratch stale.vcd] $text
    lassign [estimate stale -vcd [file join $scratch stale.vcd] -from 20 -to 300] status output
    list [expr {$status != 0}] [regexp {run was made from other logic} $output] \
        [regexp {WINDOW_OFFSET 1 in the run, absent in the RTL} $output] \
        [regexp {logic_current_ua} $output]
} -result {1 1 1 0}

test changed_parameter {a run whose parameter value differs from the RTL fails} -body {
    set text [read_file $tb_vcd]
    if {![regexp {\$var parameter 3 (\S+) HOLD_LAST \$end} $text -> id]} { error "no HOLD_LAST" }
    set text [string map [list "\nb111 $id\n" "\nb110 $id\n"] $text]
    write_file [file join $scratch changed.vcd] $text
    lassign [estimate changed -vcd [file join $scratch changed.vcd]] status output
    list [expr {$status != 0}] [regexp {HOLD_LAST 6 in the run, 7 in the RTL} $output] \
        [regexp {logic_current_ua} $output]
} -result {1 1 0}

# ROUTED NETLIST
# make flow builds the routed netlist and its parasitics under build/flow.
set routed [file join $root build flow results ihp-sg13g2 zaptrel_cal base]

test routed_missing {a routed folder without the flow's results fails} -body {
    lassign [estimate routed_missing -vcd $tb_vcd -routed [file join $scratch no_flow]] status output
    list [expr {$status != 0}] [regexp {6_final\.v not found \(run make flow\)} $output] \
        [regexp {logic_current_ua} $output]
} -result {1 1 0}

test routed_stale {RTL newer than the routed netlist fails} -body {
    set copy [file join $scratch newer.sv]
    file copy -force [file join $root rtl zaptrel_cal.sv] $copy
    file mtime $copy [expr {[file mtime [file join $routed 6_final.v]] + 10}]
    lassign [estimate routed_stale -vcd $tb_vcd -routed $routed -rtl $copy] status output
    list [expr {$status != 0}] [regexp {newer than the routed netlist} $output] \
        [regexp {logic_current_ua} $output]
} -result {1 1 0}

# The routed netlist adds the clock tree to the mapping, so it draws more
# than the estimate, and its replay must still give the run's outputs.
test routed_calibration {the routed figure over the first calibration exceeds the estimate} -body {
    lassign [estimate routed -vcd $tb_vcd -routed $routed] status output
    set total [expr {[regexp -line {^logic_current_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    set clock [expr {[regexp -line {^logic_clock_ua = ([0-9.]+)$} $output -> value] ? $value : -1}]
    lassign [estimate routed_reference -vcd $tb_vcd] - reference
    set estimate [expr {[regexp -line {^logic_current_ua = ([0-9.]+)$} $reference -> value] ? $value : -1}]
    puts "first calibration, routed: logic_current_ua = $total, logic_clock_ua = $clock (estimate $estimate)"
    list $status [expr {$estimate > 0.0 && $total > $estimate && $total <= 2000.0}] \
        [expr {$clock >= 5.0 && $clock < $total}] \
        [regexp {routed netlist of the flow with its clock tree and extracted parasitics} $output] \
        [regexp {whose 18 outputs match the run} $output]
} -result {0 1 1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
if {$failed && [file normalize $::argv0] eq [file normalize [info script]]} { exit 1 }
