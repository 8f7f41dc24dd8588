#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

# ESTIMATE SETTINGS
set supply_v             1.2
set clock_period_ns      4.0
set clock_wire_ff        2.0            ;# per clock sink
set sinks_per_buffer     8
set clock_buffer_cell    sg13g2_buf_4
set root_wire_ff         2.0            ;# per clock buffer on the root net
set output_load_ff       5.0            ;# analog input behind each output port
set design               zaptrel_cal
set ports {clk rst_n start tx_en det code_rx code_tx thr det_rst busy done err}

proc usage {} {
    puts stderr "usage: tclsh meas/logic_current.tcl -vcd FILE ?-scope PATH? ?-from NS -to NS?\
                 ?-workdir DIR? ?-liberty FILE? ?-rtl FILE?"
    exit 2
}

proc fail {message} {
    puts stderr "logic_current: $message"
    exit 1
}

# OPTIONS
set options [dict create \
    -vcd "" -scope "" -from "" -to "" \
    -workdir [file join $root build logic_current] \
    -liberty "" \
    -rtl [file join $root rtl zaptrel_cal.sv]]
if {[llength $argv] % 2} { usage }
foreach {name value} $argv {
    if {![dict exists $options $name]} { usage }
    dict set options $name $value
}
if {[dict get $options -vcd] eq ""} { usage }
if {([dict get $options -from] eq "") != ([dict get $options -to] eq "")} { usage }
foreach name {-from -to} {
    set value [dict get $options $name]
    if {$value ne "" && ![string is double -strict $value]} { fail "$name needs a time in ns" }
}

if {[dict get $options -liberty] eq ""} {
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set and no -liberty was given" }
    dict set options -liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                                   sg13g2_stdcell_typ_1p20V_25C.lib]
}

foreach tool {yosys sta} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
foreach name {-vcd -liberty -rtl} {
    if {![file isfile [dict get $options $name]]} {
        fail "[string range $name 1 end] file [dict get $options $name] not found"
    }
}

# VCD READER
# Returns a dict with the time unit in ns, the scope of every variable and
# the value changes in file order.
proc read_vcd_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set marker [string first "\$enddefinitions" $text]
    if {$marker < 0} { fail "$path: no \$enddefinitions, not a VCD" }
    set header [regexp -all -inline {\S+} [string range $text 0 [expr {$marker - 1}]]]
    set rest [string range $text [expr {$marker + 15}] end]
    if {![regexp {^\s*\$end(.*)$} $rest -> body]} { fail "$path: \$enddefinitions without \$end" }

    set unit_ns ""
    set scope {}
    set variables [dict create]
    set index 0
    set count [llength $header]
    while {$index < $count} {
        set token [lindex $header $index]
        set end [lsearch -start $index -exact $header "\$end"]
        if {$end < 0} { fail "$path: $token without \$end in the header" }
        set fields [lrange $header [expr {$index + 1}] [expr {$end - 1}]]
        switch -- $token {
            "\$date" - "\$version" - "\$comment" {}
            "\$timescale" {
                if {![regexp {^(1|10|100)\s*(s|ms|us|ns|ps|fs)$} [join $fields ""] -> size unit]} {
                    fail "$path: timescale '[join $fields]' not understood"
                }
                set scale [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $unit]
                set unit_ns [expr {$size * $scale}]
            }
            "\$scope" {
                if {[llength $fields] != 2} { fail "$path: bad \$scope" }
                lappend scope [lindex $fields 1]
            }
            "\$upscope" {
                if {![llength $scope]} { fail "$path: \$upscope outside any scope" }
                set scope [lrange $scope 0 end-1]
            }
            "\$var" {
                if {[llength $fields] < 4 || ![string is integer -strict [lindex $fields 1]]} {
                    fail "$path: bad \$var '[join $fields]'"
                }
                lassign $fields type size id reference range
                if {$range eq "" && [regexp {^([^\[]+)(\[.*\])$} $reference -> base bits]} {
                    set reference $base
                    set range $bits
                }
                dict lappend variables $id [list [join $scope /] $reference $size $range $type]
            }
            default { fail "$path: unexpected '$token' in the header" }
        }
        set index [expr {$end + 1}]
    }
    if {$unit_ns eq ""} { fail "$path: no \$timescale" }

    # Icarus writes parameter values ahead of the first time stamp, and they count as time 0.
    set changes {}
    set time 0
    set stamped 0
    set tokens [regexp -all -inline {\S+} $body]
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        switch -regexp -matchvar match -- $token {
            {^#(\d+)$} {
                set now [lindex $match 1]
                if {$now < $time} { fail "$path: time goes back at #$now" }
                set time $now
                set stamped 1
            }
            {^\$(dumpvars|dumpall|dumpon|dumpoff|end)$} {}
            {^\$comment$} {
                set index [lsearch -start $index -exact $tokens "\$end"]
                if {$index < 0} { fail "$path: \$comment without \$end" }
            }
            {^([01xXzZ])(.+)$} {
                lassign $match - value id
                lappend changes $time $id [string tolower $value]
            }
            {^[bB]([01xXzZ]+)$} {
                incr index
                set id [lindex $tokens $index]
                if {$id eq ""} { fail "$path: vector value without an identifier" }
                lappend changes $time $id b[string tolower [lindex $match 1]]
            }
            {^[rR]\S+$} {
                incr index
                if {[lindex $tokens $index] eq ""} { fail "$path: real value without an identifier" }
            }
            default { fail "$path: cannot parse '$token'" }
        }
    }
    foreach {time id value} $changes {
        if {![dict exists $variables $id]} { fail "$path: change for undeclared identifier '$id'" }
    }
    if {!$stamped} { fail "$path: no time stamps" }
    return [dict create unit_ns $unit_ns variables $variables changes $changes end $time header \
                [string range $text 0 [expr {$marker + 15}]]]
}

# Expands a VCD value to its bits, most significant first.
proc expand_value {value size} {
    set value [string trimleft $value b]
    set length [string length $value]
    if {$length >= $size} { return [split [string range $value end-[expr {$size - 1}] end] ""] }
    set fill [string index $value 0]
    if {$fill eq "1"} { set fill 0 }
    return [split [string repeat $fill [expr {$size - $length}]]$value ""]
}

# Bit names of a variable, most significant first, as the mapped netlist names them.
proc bit_names {reference size range} {
    if {$size == 1 && ![regexp {^\[(\d+)\]$} $range -> bit]} { return [list $reference] }
    if {$size == 1} { return [list "$reference\[$bit\]"] }
    if {![regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb]} {
        set msb [expr {$size - 1}]
        set lsb 0
    }
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set names {}
    for {set bit $msb} {[llength $names] < $size} {incr bit $step} {
        lappend names "$reference\[$bit\]"
    }
    return $names
}

# Signals of one scope: bit name -> list of {time value} in VCD units.
proc scope_signals {vcd scope} {
    set ids [dict create]
    dict for {id declarations} [dict get $vcd variables] {
        foreach declaration $declarations {
            lassign $declaration where reference size range type
            if {$where eq $scope && $type ne "parameter" && $type ne "real"} {
                dict set ids $id [bit_names $reference $size $range]
            }
        }
    }
    set signals [dict create]
    foreach {time id value} [dict get $vcd changes] {
        if {![dict exists $ids $id]} { continue }
        set names [dict get $ids $id]
        foreach name $names bit [expand_value $value [llength $names]] {
            dict lappend signals $name [list $time $bit]
        }
    }
    return $signals
}

proc find_scope {vcd ports} {
    set found [dict create]
    dict for {id declarations} [dict get $vcd variables] {
        foreach declaration $declarations {
            dict set found [lindex $declaration 0] [lindex $declaration 1] 1
        }
    }
    set matches {}
    dict for {scope references} $found {
        set complete 1
        foreach port $ports {
            if {![dict exists $references $port]} { set complete 0 }
        }
        if {$complete} { lappend matches $scope }
    }
    if {[llength $matches] != 1} {
        fail "expected one VCD scope with the ports of the logic, found [llength $matches];\
              give -scope"
    }
    return [lindex $matches 0]
}

# First rise from 0 to 1 of a bit at or after a time, in VCD units, or -1.
proc first_rise {changes after} {
    set previous x
    foreach change $changes {
        lassign $change time value
        if {$value eq "1" && $previous eq "0" && $time >= $after} { return $time }
        set previous $value
    }
    return -1
}

# Transitions between 0 and 1 and the fraction of time at 1 inside the window.
proc bit_activity {changes start stop} {
    set value x
    set transitions 0
    set high 0
    set since $start
    foreach change $changes {
        lassign $change time next
        if {$time > $stop} { break }
        if {$next ne "0" && $next ne "1"} { continue }
        if {$time <= $start} {
            set value $next
            continue
        }
        if {$next ne $value} {
            if {$value eq "1"} { incr high [expr {$time - $since}] }
            if {$value eq "0" || $value eq "1"} { incr transitions }
            set value $next
            set since $time
        }
    }
    if {$value eq "1"} { incr high [expr {$stop - $since}] }
    return [list $transitions [expr {double($high) / ($stop - $start)}]]
}

# Copy of the VCD limited to the window and shifted to start at time 0.
proc write_window {vcd start stop path} {
    set values [dict create]
    set channel [open $path w]
    puts $channel [dict get $vcd header]
    puts $channel "\$end"
    set opened 0
    set last -1
    foreach {time id value} [dict get $vcd changes] {
        if {$time > $start && !$opened} {
            puts $channel "#0\n\$dumpvars"
            dict for {key current} $values { puts $channel [vcd_change $key $current] }
            puts $channel "\$end"
            set opened 1
        }
        if {$time >= $stop} { break }
        if {$opened} {
            if {$time != $last} { puts $channel "#[expr {$time - $start}]" }
            set last $time
            puts $channel [vcd_change $id $value]
        } else {
            dict set values $id $value
        }
    }
    if {!$opened} { fail "window starts after the last VCD change" }
    puts $channel "#[expr {$stop - $start}]"
    close $channel
}

proc vcd_change {id value} {
    if {[string index $value 0] eq "b"} { return "$value $id" }
    return "$value$id"
}

# Index of the brace that closes the group opened at index open.
proc closing_brace {text open} {
    set depth 0
    set position $open
    while {[regexp -start $position -indices {[{}]} $text match]} {
        set position [lindex $match 0]
        if {[string index $text $position] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return $position }
        incr position
    }
    fail "unbalanced braces in the Liberty file"
}

# Groups "keyword (...) {...}" directly inside text, as {start end} index pairs
# with start at the beginning of the line.
proc liberty_groups {text keyword} {
    set groups {}
    set position 0
    set pattern [string map [list KEYWORD $keyword] {\n\s*KEYWORD\s*\([^)]*\)\s*\{}]
    while {[regexp -start $position -indices $pattern $text match]} {
        lassign $match start open
        set end [closing_brace $text $open]
        lappend groups [list [expr {$start + 1}] $end]
        set position [expr {$end + 1}]
    }
    return $groups
}

# OpenSTA adds an input pin's unconditional internal_power group to its
# state-dependent ones, although Liberty uses it only where no when condition
# holds.  For registers that doubles the clock pin energy, so the copy of the
# library keeps only the state-dependent groups on such pins.
proc reduce_liberty {library cells path} {
    set first [string first "\n  cell (" $library]
    if {$first < 0} { fail "no cell in the Liberty file" }
    set output [string range $library 0 $first]
    set dropped 0
    foreach cell $cells {
        set pattern [string map [list CELL $cell] {\n\s*cell\s*\(\s*"?CELL"?\s*\)\s*\{}]
        if {![regexp -indices $pattern $library match]} {
            fail "cell $cell not found in the Liberty file"
        }
        set open [lindex $match 1]
        set cell_text [string range $library [expr {[lindex $match 0] + 1}] \
                           [closing_brace $library $open]]
        foreach pin [lreverse [liberty_groups $cell_text pin]] {
            lassign $pin pin_start pin_end
            set pin_text [string range $cell_text $pin_start $pin_end]
            if {![regexp {direction\s*:\s*"?input"?\s*;} $pin_text]} { continue }
            set unconditional {}
            set conditional 0
            foreach group [liberty_groups $pin_text internal_power] {
                if {[regexp {\ywhen\s*:} [string range $pin_text {*}$group]]} {
                    incr conditional
                } else {
                    lappend unconditional $group
                }
            }
            if {!$conditional || ![llength $unconditional]} { continue }
            foreach group [lreverse $unconditional] {
                set pin_text [string replace $pin_text {*}$group ""]
                incr dropped
            }
            set cell_text [string replace $cell_text $pin_start $pin_end $pin_text]
        }
        append output "  " $cell_text "\n"
    }
    append output "\}\n"
    set channel [open $path w]
    puts -nonewline $channel $output
    close $channel
    return $dropped
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# ACTIVITY WINDOW
set workdir [file normalize [dict get $options -workdir]]
file mkdir $workdir
set vcd [read_vcd_file [dict get $options -vcd]]
set unit_ns [dict get $vcd unit_ns]
set scope [dict get $options -scope]
if {$scope eq ""} {
    set scope [find_scope $vcd $ports]
} else {
    set scope [string map {. /} $scope]
}
set signals [scope_signals $vcd $scope]
foreach port {busy done clk} {
    if {![dict exists $signals $port]} { fail "scope $scope of the VCD has no signal $port" }
}

if {[dict get $options -from] ne ""} {
    set start [expr {round([dict get $options -from] / $unit_ns)}]
    set stop [expr {round([dict get $options -to] / $unit_ns)}]
} else {
    set start [first_rise [dict get $signals busy] 0]
    set stop [expr {$start < 0 ? -1 : [first_rise [dict get $signals done] $start]}]
    if {$start < 0 || $stop < 0} {
        fail "no calibration in the VCD (busy rising, then done rising)"
    }
}
if {$stop <= $start || $stop > [dict get $vcd end]} {
    fail "activity window [expr {$start * $unit_ns}] ns to [expr {$stop * $unit_ns}] ns\
          is empty or beyond the VCD"
}
set window_ns [expr {($stop - $start) * $unit_ns}]
set window_vcd [file join $workdir window.vcd]
write_window $vcd $start $stop $window_vcd

set activity_file [file join $workdir activity.tcl]
set channel [open $activity_file w]
puts $channel "set vcd_activity {"
dict for {name changes} $signals {
    lassign [bit_activity $changes $start $stop] transitions duty
    set per_clock [expr {$transitions * $clock_period_ns / $window_ns}]
    puts $channel [list $name [format %.6g $per_clock] [format %.6g $duty]]
}
puts $channel "}"
close $channel

# MAPPING
set liberty [file normalize [dict get $options -liberty]]
set mapped [file join $workdir mapped.v]
set channel [open [file join $workdir map.ys] w]
puts $channel [join [list \
    "read_liberty -lib $liberty" \
    "read_slang [file normalize [dict get $options -rtl]]" \
    "synth -top $design -flatten -nofsm" \
    "dfflibmap -liberty $liberty" \
    "abc -liberty $liberty" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO" \
    "setundef -zero" \
    "opt_clean -purge" \
    "check -assert" \
    "tee -o [file join $workdir area.txt] stat -liberty $liberty" \
    "write_verilog -noattr -noexpr $mapped"] \n]
close $channel
# abc hangs when TMPDIR is long, so yosys gets the short one.
set env(TMPDIR) /tmp
run [file join $workdir yosys.log] yosys -q [file join $workdir map.ys]

set channel [open [file join $workdir area.txt] r]
set statistics [read $channel]
close $channel
if {![regexp {Chip area for module '\\?[^']*':\s*([0-9.eE+-]+)} $statistics -> area_um2]} {
    fail "no chip area in the Yosys statistics"
}

# LIBRARY
set channel [open $liberty r]
set library [read $channel]
close $channel

set channel [open $mapped r]
set cells [lsort -unique [regexp -all -inline {\ysg13g2_\w+} [read $channel]]]
close $channel
lappend cells $clock_buffer_cell
set reduced_liberty [file join $workdir reduced.lib]
set dropped_groups [reduce_liberty $library [lsort -unique $cells] $reduced_liberty]

# DATA WIRE MODEL
if {![regexp {default_wire_load_selection\s*:\s*"?([^";\s]+)} $library -> selection]} {
    fail "no default_wire_load_selection in $liberty"
}
set pattern {wire_load_selection\s*\(\s*"?NAME"?\s*\)\s*\{([^\}]*)\}}
if {![regexp [string map [list NAME $selection] $pattern] $library -> table]} {
    fail "wire_load_selection $selection not found in $liberty"
}
set wire_model ""
foreach {- low high model} [regexp -all -inline \
        {wire_load_from_area\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*,\s*"?([^",\s)]+)"?\s*\)} \
        $table] {
    if {$area_um2 >= $low && $area_um2 < $high} { set wire_model $model }
}
if {$wire_model eq ""} { fail "no wire-load model for an area of $area_um2 um2" }

# POWER
set sta_script [file join $workdir power.tcl]
set channel [open $sta_script w]
puts $channel [string map [list \
    @LIBERTY@ $reduced_liberty @NETLIST@ $mapped @DESIGN@ $design @ACTIVITY@ $activity_file \
    @PERIOD@ $clock_period_ns @WIRE@ [expr {$clock_wire_ff * 1e-3}] \
    @PER_BUFFER@ $sinks_per_buffer @BUFFER@ $clock_buffer_cell \
    @MODEL@ $wire_model @OUTPUT_LOAD@ [expr {$output_load_ff * 1e-3}] \
    @SCOPE@ $scope @VCD@ $window_vcd] {
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @DESIGN@

# CLOCK TREE ESTIMATE
set sinks [get_pins -of_objects [get_nets clk] -filter "direction==input"]
set buffers [expr {([llength $sinks] + @PER_BUFFER@ - 1) / @PER_BUFFER@}]
set sink_capacitance 0.0
foreach sink $sinks {
    set cell [get_property [get_cells -of_objects $sink] ref_name]
    set lib_pin [get_lib_pins */$cell/[get_property $sink lib_pin_name]]
    set sink_capacitance [expr {$sink_capacitance + [get_property $lib_pin capacitance]}]
}
for {set buffer 0} {$buffer < $buffers} {incr buffer} {
    make_instance clock_buffer_$buffer @BUFFER@
    make_net clock_leaf_$buffer
    connect_pin clk clock_buffer_$buffer/A
    connect_pin clock_leaf_$buffer clock_buffer_$buffer/X
}
set index 0
foreach sink $sinks {
    set name [get_full_name $sink]
    set leaf clock_leaf_[expr {$index / @PER_BUFFER@}]
    disconnect_pin clk $name
    connect_pin $leaf $name
    incr index
}
for {set buffer 0} {$buffer < $buffers} {incr buffer} {
    set leaf_sinks [llength [get_pins -of_objects [get_nets clock_leaf_$buffer] -filter "direction==input"]]
    set_load [expr {$leaf_sinks * @WIRE@}] [get_nets clock_leaf_$buffer]
}
set buffer_input [get_property [get_lib_pins */@BUFFER@/A] capacitance]

# LOADS AND ACTIVITY
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_wire_load_mode top
set_wire_load_model -name @MODEL@
set_load @OUTPUT_LOAD@ [all_outputs]
read_vcd -scope @SCOPE@ @VCD@

source @ACTIVITY@
set nets [dict create]
foreach net [get_nets *] { dict set nets [get_full_name $net] $net }
set annotated [dict create]
foreach {name per_clock duty} $vcd_activity {
    if {![dict exists $nets $name]} { continue }
    foreach driver [get_pins -quiet -of_objects [dict get $nets $name] -filter "direction==output"] {
        set_power_activity -pins $driver -activity $per_clock -duty $duty
        dict set annotated [get_full_name $driver] [list $per_clock $duty]
    }
}

# A register reset to 1 is mapped as an inverted register, so its own output
# net has no name in the VCD.  It takes the activity of an inverter it drives.
set register_outputs [all_registers -output_pins]
set from_vcd 0
foreach output $register_outputs {
    set name [get_full_name $output]
    set net [get_nets -of_objects $output]
    foreach load [get_pins -of_objects $net -filter "direction==input"] {
        if {[dict exists $annotated $name]} { break }
        set cell [get_cells -of_objects $load]
        if {![string match sg13g2_inv_* [get_property $cell ref_name]]} { continue }
        set inverted [get_full_name $cell]/Y
        if {![dict exists $annotated $inverted]} { continue }
        lassign [dict get $annotated $inverted] per_clock duty
        set_power_activity -pins $output -activity $per_clock -duty [expr {1.0 - $duty}]
        dict set annotated $name [list $per_clock [expr {1.0 - $duty}]]
    }
    if {[dict exists $annotated $name]} { incr from_vcd }
}

report_power -digits 6
puts "ESTIMATE sinks [llength $sinks]"
puts "ESTIMATE sink_capacitance $sink_capacitance"
puts "ESTIMATE buffers $buffers"
puts "ESTIMATE buffer_input $buffer_input"
puts "ESTIMATE registers [llength $register_outputs]"
puts "ESTIMATE registers_from_vcd $from_vcd"
}]
close $channel

set report_file [file join $workdir power.log]
run $report_file sta -no_init -no_splash -exit $sta_script
set channel [open $report_file r]
set report [read $channel]
close $channel

set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
foreach group {Sequential Combinational Clock Total} {
    if {![regexp -line "^$group\\s+($number)\\s+($number)\\s+($number)\\s+($number)" $report \
              -> internal switching leakage total]} {
        fail "cannot parse the $group line of the power report in $report_file"
    }
    set power_w($group) $total
}
foreach key {sinks sink_capacitance buffers buffer_input registers registers_from_vcd} {
    if {![regexp -line "^ESTIMATE $key ($number)\\s*$" $report -> value]} {
        fail "no $key in $report_file"
    }
    set estimate($key) $value
}
if {$estimate(registers) == 0 || $estimate(sinks) == 0} { fail "the mapped netlist has no registers" }
if {$estimate(registers_from_vcd) == 0} { fail "no register output matched a VCD signal in $scope" }
if {$power_w(Clock) <= 0.0} { fail "the clock buffers are missing from the Clock group of the report" }
if {![regexp -line {^Annotated (\d+) pin activities} $report -> vcd_pins] || $vcd_pins == 0} {
    fail "read_vcd annotated no pins under scope $scope"
}

# CURRENTS
# The root net is driven by a port, which OpenSTA does not charge, so its
# capacitance is converted to current here.
set frequency_hz [expr {1e9 / $clock_period_ns}]
set root_capacitance_ff [expr {$estimate(buffers) * ($estimate(buffer_input) * 1e3 + $root_wire_ff)}]
set root_ua [expr {$root_capacitance_ff * 1e-15 * $supply_v * $frequency_hz * 1e6}]
set clock_ua [expr {$power_w(Clock) / $supply_v * 1e6 + $root_ua}]
set total_ua [expr {$power_w(Total) / $supply_v * 1e6 + $root_ua}]

puts [format "activity window: %.3f ns to %.3f ns (%.1f ns) of scope %s in %s" \
          [expr {$start * $unit_ns}] [expr {$stop * $unit_ns}] $window_ns $scope \
          [file normalize [dict get $options -vcd]]]
puts [format "activity: %d port pins from read_vcd, %d of %d register outputs from the VCD,\
              other nets propagated by OpenSTA" \
          $vcd_pins $estimate(registers_from_vcd) $estimate(registers)]
puts [format "clock network estimate: %d register clock pins of %.1f fF (Liberty), %.1f fF wire\
              at %.1f fF per sink, %d %s at one per %d sinks, root %.1f fF, switched at %.0f MHz" \
          $estimate(sinks) [expr {$estimate(sink_capacitance) * 1e3}] \
          [expr {$estimate(sinks) * $clock_wire_ff}] $clock_wire_ff $estimate(buffers) \
          $clock_buffer_cell $sinks_per_buffer $root_capacitance_ff [expr {$frequency_hz / 1e6}]]
puts [format "library: %s without %d unconditional internal_power groups of input pins\
              that also have state-dependent ones" [file tail $liberty] $dropped_groups]
puts [format "data wire estimate: Liberty wire-load model %s (selection %s, mapped area %.0f um2),\
              %.1f fF on each output port" $wire_model $selection $area_um2 $output_load_ff]
puts [format "power groups: sequential %.2f uW, combinational %.2f uW, clock buffers %.2f uW,\
              clock root %.2f uW" [expr {$power_w(Sequential) * 1e6}] \
          [expr {$power_w(Combinational) * 1e6}] [expr {$power_w(Clock) * 1e6}] \
          [expr {$root_ua * $supply_v}]]
puts [format "logic_current_ua = %.2f" $total_ua]
puts [format "logic_clock_ua = %.2f" $clock_ua]
puts "This is an estimate from a Yosys mapping without placement or routing, at typical\
      corner 1.20 V 25 C, with the clock tree and wires estimated as stated above."
