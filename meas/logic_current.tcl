#!/usr/bin/env tclsh
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

# ESTIMATE SETTINGS
set supply_v             1.2
set clock_period_ns      4.0
set clock_wire_ff        2.0            ;# per clock sink
set clock_gate_cell      sg13g2_lgcp_1
set clock_gate_module    zaptrel_clock_gate
set clock_nor_cell       sg13g2_nor2_1
set clock_nor_module     zaptrel_clock_nor
set output_load_ff       5.0            ;# analog input behind each output port
set design               zaptrel_cal
set ports {clk rst_n start tx_en det code_rx code_tx thr det_rst cal_en busy done err}

proc usage {} {
    puts stderr "usage: tclsh meas/logic_current.tcl -vcd FILE ?-scope PATH? ?-from NS -to NS?\
                 ?-workdir DIR? ?-liberty FILE? ?-rtl FILE? ?-cells FILE? ?-routed DIR?"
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
    -rtl [file join $root rtl zaptrel_cal.sv] \
    -cells [file join $root rtl zaptrel_cells.v] \
    -routed ""]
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

foreach tool {yosys sta iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
}
foreach name {-vcd -liberty -rtl -cells} {
    if {![file isfile [dict get $options $name]]} {
        fail "[string range $name 1 end] file [dict get $options $name] not found"
    }
}

# A routed netlist and its parasitics from the flow replace the Yosys mapping
# and the wire estimates.
set routed [dict get $options -routed]
if {$routed ne ""} {
    set routed [file normalize $routed]
    set routed_netlist [file join $routed 6_final.v]
    set routed_spef [file join $routed 6_final.spef]
    foreach path [list $routed_netlist $routed_spef] {
        if {![file isfile $path]} { fail "$path not found (run make flow)" }
    }
    foreach name {-rtl -cells} {
        if {[file mtime [dict get $options $name]] > [file mtime $routed_netlist]} {
            fail "[dict get $options $name] is newer than the routed netlist (run make flow)"
        }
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
                set timescale $size$unit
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
    return [dict create unit_ns $unit_ns timescale $timescale variables $variables \
                changes $changes end $time]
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

# Signals of one scope and the module instances below it: bit name -> list
# of {time value} in VCD units.  A signal of an instance below is named
# instance.signal.
proc scope_signals {vcd scope} {
    set ids [dict create]
    set sizes [dict create]
    dict for {id declarations} [dict get $vcd variables] {
        foreach declaration $declarations {
            lassign $declaration where reference size range type
            if {$type eq "parameter" || $type eq "real"} { continue }
            if {$where eq $scope} {
                set prefix ""
            } elseif {[string first $scope/ $where] == 0} {
                set prefix [string map {/ .} [string range $where [string length $scope/] end]].
            } else {
                continue
            }
            set names {}
            foreach name [bit_names $reference $size $range] { lappend names $prefix$name }
            dict lappend ids $id {*}$names
            dict set sizes $id $size
        }
    }
    set signals [dict create]
    foreach {time id value} [dict get $vcd changes] {
        if {![dict exists $ids $id]} { continue }
        set names [dict get $ids $id]
        set size [dict get $sizes $id]
        set bits [expand_value $value $size]
        foreach name $names bit [concat {*}[lrepeat [expr {[llength $names] / $size}] $bits]] {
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

# Parameters dumped in one scope: name -> integer value.
proc scope_parameters {vcd scope} {
    set ids [dict create]
    dict for {id declarations} [dict get $vcd variables] {
        foreach declaration $declarations {
            lassign $declaration where reference size range type
            if {$type eq "parameter" && $where eq $scope} { dict set ids $id $reference }
        }
    }
    set values [dict create]
    foreach {time id value} [dict get $vcd changes] {
        if {![dict exists $ids $id] || $time > 0} { continue }
        set bits [string trimleft $value b]
        set number [expr {[regexp {^[01]+$} $bits] ? [expr 0b$bits] : $bits}]
        dict set values [dict get $ids $id] $number
    }
    return $values
}

# Signal names of one scope, without parameters, in sorted order.
proc scope_names {vcd scope} {
    set names {}
    dict for {id declarations} [dict get $vcd variables] {
        foreach declaration $declarations {
            lassign $declaration where reference size range type
            if {$type ne "parameter" && $where eq $scope} { lappend names $reference }
        }
    }
    return [lsort -unique $names]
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

# Changes of several bits, merged and sorted by time: a list of {time value name}.
proc merged_changes {signals names} {
    set merged {}
    foreach name $names {
        foreach change [dict get $signals $name] {
            lappend merged [list {*}$change $name]
        }
    }
    return [lsort -integer -index 0 $merged]
}

# Value of a bit at the start of a window, then its changes between 0 and 1
# inside (start, stop], as {time value} relative to start.
proc window_changes {changes start stop} {
    set kept {}
    set value x
    foreach change $changes {
        lassign $change time next
        if {$time > $stop} { break }
        if {$time > $start && ![llength $kept]} { set kept [list [list 0 $value]] }
        if {$time > $start && $next ne $value && ($next eq "0" || $next eq "1")} {
            lappend kept [list [expr {$time - $start}] $next]
        }
        if {$time <= $start || $next eq "0" || $next eq "1"} { set value $next }
    }
    if {![llength $kept]} { set kept [list [list 0 $value]] }
    return $kept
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
foreach port {clk rst_n start tx_en det busy done} {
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

# RUN AGAINST RTL
# A co-simulation runs a compiled image, which can be older than the RTL.
# The RTL is dumped by Icarus as the run was, and its parameters and signal
# names must be those of the run.
set probe [file join $workdir rtl_probe.v]
set probe_vcd [file join $workdir rtl_probe.vcd]
set channel [open $probe w]
puts $channel [string map [list @DESIGN@ $design @VCD@ $probe_vcd \
                               @GATE_MODULE@ $clock_gate_module @NOR_MODULE@ $clock_nor_module] {
`timescale 1ns/1ps
module @GATE_MODULE@ (input clock, input enable, output gated_clock);
  assign gated_clock = clock & enable;
endmodule

module @NOR_MODULE@ (input clock, input block, output gated_clock);
  assign gated_clock = !(clock || block);
endmodule

module zaptrel_clock_and (input clock, input enable, output gated_clock);
  assign gated_clock = clock & enable;
endmodule

module zaptrel_root_gate (input clock, input enable, output gated_clock);
  assign gated_clock = clock & enable;
endmodule

module zaptrel_clock_divider (input clock, input reset_n, output divided);
  assign divided = 1'b0;
endmodule

module rtl_probe;
  @DESIGN@ dut ();
  initial begin
    $dumpfile("@VCD@");
    $dumpvars(0, dut);
    #1 $finish;
  end
endmodule
}]
close $channel
set probe_image [file join $workdir rtl_probe.vvp]
file delete -force $probe_image $probe_vcd
run [file join $workdir probe.log] iverilog -g2012 -s rtl_probe -o $probe_image $probe \
    [file normalize [dict get $options -rtl]]
run [file join $workdir probe_run.log] vvp -n $probe_image
set rtl_dump [read_vcd_file $probe_vcd]
set run_parameters [scope_parameters $vcd $scope]
set rtl_parameters [scope_parameters $rtl_dump rtl_probe/dut]
set differences {}
foreach name [lsort -unique [concat [dict keys $run_parameters] [dict keys $rtl_parameters]]] {
    set in_run [expr {[dict exists $run_parameters $name] ? [dict get $run_parameters $name] : "absent"}]
    set in_rtl [expr {[dict exists $rtl_parameters $name] ? [dict get $rtl_parameters $name] : "absent"}]
    if {$in_run ne $in_rtl} { lappend differences "$name $in_run in the run, $in_rtl in the RTL" }
}
set run_names [scope_names $vcd $scope]
set rtl_names [scope_names $rtl_dump rtl_probe/dut]
foreach name $run_names {
    if {$name ni $rtl_names} { lappend differences "signal $name only in the run" }
}
foreach name $rtl_names {
    if {$name ni $run_names} { lappend differences "signal $name only in the RTL" }
}
if {[llength $differences]} {
    fail "the run was made from other logic than [dict get $options -rtl]\
          ([join [lrange $differences 0 4] {; }]); rebuild the image and rerun"
}

# MAPPING
# The behavioural clock cells of the RTL are replaced by the kit's cells of
# rtl/zaptrel_cells.v, which the flow reads too, so that abc neither rebuilds
# nor copies them.
set liberty [file normalize [dict get $options -liberty]]
set mapped [file join $workdir mapped.v]
set gate_map [file normalize [dict get $options -cells]]
set channel [open $gate_map r]
set gate_text [read $channel]
close $channel
foreach {module cell} [list $clock_gate_module $clock_gate_cell $clock_nor_module $clock_nor_cell] {
    if {![regexp "\\ymodule\\s+$module\\y\[^;\]*;\\s*$cell\\y" $gate_text]} {
        fail "$gate_map does not map $module onto $cell"
    }
}

if {$routed eq ""} {
    set channel [open [file join $workdir map.ys] w]
    puts $channel [join [list \
        "read_liberty -lib $liberty" \
        "read_verilog $gate_map" \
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
} else {
    set mapped $routed_netlist
}

set channel [open $mapped r]
set netlist [read $channel]
close $channel
set cells [lsort -unique [regexp -all -inline {\ysg13g2_\w+} $netlist]]
set gate_count [regexp -all "\\y$clock_gate_cell\\y" $netlist]
if {$gate_count == 0} { fail "no $clock_gate_cell in the mapped netlist" }

# GATE-LEVEL REPLAY
# The mapped netlist is simulated with the run's own inputs, so that every
# net gets its activity from a simulation rather than from propagation.
# Cell models come from the Liberty functions.  The clock gate's statetable
# is not read by Yosys, so it gets a model of its own.  The replay has no
# delays, so glitches are not counted.
set gate_model [file join $workdir clock_gate_cell.v]
set channel [open $gate_model w]
puts $channel [string map [list @CELL@ $clock_gate_cell] {
module @CELL@ (input CLK, input GATE, output GCLK);
  reg enable;
  always @(CLK or GATE) if (!CLK) enable <= GATE;
  assign GCLK = CLK & enable;
endmodule
}]
close $channel
set simulation_netlist [file join $workdir gate_level.v]
set channel [open [file join $workdir model.ys] w]
puts $channel [join [list \
    "read_verilog $gate_model" \
    "read_liberty -ignore_miss_func -ignore_redef $liberty" \
    "read_verilog $mapped" \
    "hierarchy -top $design" \
    "proc" \
    "write_verilog -noattr $simulation_netlist"] \n]
close $channel
run [file join $workdir model.log] yosys -q [file join $workdir model.ys]

# Every input change is replayed one time unit late, so that the first
# values arrive as events (rst_n falling from unknown resets the registers).
set inputs {clk rst_n start tx_en det}
set outputs {}
foreach name [dict keys $signals] {
    if {[regexp {^(code_rx|code_tx|thr)\[\d+\]$|^(det_rst|cal_en|busy|done|err)$} $name]} {
        lappend outputs $name
    }
}
if {[llength $outputs] != 18} {
    fail "scope $scope of the VCD has [llength $outputs] of the 18 output bits"
}
set gate_vcd [file join $workdir gate_level.vcd]
set lines {}
lappend lines "`timescale [dict get $vcd timescale]/[dict get $vcd timescale]"
lappend lines "module replay;"
lappend lines "  reg [join $inputs {, }];"
lappend lines "  wire \[2:0\] code_rx, code_tx;"
lappend lines "  wire \[6:0\] thr;"
lappend lines "  wire det_rst, cal_en, busy, done, err;"
lappend lines "  $design dut (.clk(clk), .rst_n(rst_n), .start(start), .tx_en(tx_en), .det(det),\
                   .code_rx(code_rx), .code_tx(code_tx), .thr(thr), .det_rst(det_rst),\
                   .cal_en(cal_en), .busy(busy), .done(done), .err(err));"
lappend lines "  initial begin"
lappend lines "    \$dumpfile(\"$gate_vcd\");"
lappend lines "    \$dumpvars(0, dut);"
set now -1
foreach change [merged_changes $signals $inputs] {
    lassign $change time value name
    if {$time > $stop} { break }
    if {$time != $now} {
        lappend lines "    #[expr {$now < 0 ? $time + 1 : $time - $now}];"
        set now $time
    }
    lappend lines "    $name = 1'b$value;"
}
lappend lines "    #[expr {$stop + 2 - max($now, 0)}] \$finish;"
lappend lines "  end"
lappend lines "endmodule"
set replay [file join $workdir replay.v]
set channel [open $replay w]
puts $channel [join $lines \n]
close $channel

set image [file join $workdir replay.vvp]
file delete -force $image $gate_vcd
run [file join $workdir iverilog.log] iverilog -g2012 -o $image $replay $simulation_netlist
run [file join $workdir vvp.log] vvp -n $image

# The mapped logic must give the outputs of the run inside the window.
set gate [read_vcd_file $gate_vcd]
set gate_signals [dict create]
dict for {name changes} [scope_signals $gate replay/dut] {
    dict set gate_signals [string trimleft $name \\] $changes
}
foreach name $outputs {
    if {![dict exists $gate_signals $name]} { fail "the gate-level replay has no output $name" }
    set expected [window_changes [dict get $signals $name] $start $stop]
    set replayed [window_changes [dict get $gate_signals $name] [expr {$start + 1}] \
                      [expr {$stop + 1}]]
    if {$expected ne $replayed} {
        set index 0
        while {[lindex $expected $index] eq [lindex $replayed $index]} { incr index }
        set first [lindex [concat [lindex $expected $index] [lindex $replayed $index]] 0]
        fail [format "the mapped netlist does not reproduce %s of the run inside the window\
                      (first difference %.3f ns after its start)" $name [expr {$first * $unit_ns}]]
    }
}

set activity_file [file join $workdir activity.tcl]
set channel [open $activity_file w]
puts $channel "set vcd_activity {"
dict for {name changes} $gate_signals {
    lassign [bit_activity $changes [expr {$start + 1}] [expr {$stop + 1}]] transitions duty
    set per_clock [expr {$transitions * $clock_period_ns / $window_ns}]
    puts $channel [list $name [format %.6g $per_clock] [format %.6g $duty]]
}
puts $channel "}"
close $channel

# LIBRARY
set channel [open $liberty r]
set library [read $channel]
close $channel
set reduced_liberty [file join $workdir reduced.lib]
set dropped_groups [reduce_liberty $library $cells $reduced_liberty]

# DATA WIRE MODEL
set wire_model ""
if {$routed eq ""} {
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
}

# POWER
set sta_script [file join $workdir power.tcl]
set channel [open $sta_script w]
puts $channel [string map [list \
    @LIBERTY@ $reduced_liberty @NETLIST@ $mapped @DESIGN@ $design @ACTIVITY@ $activity_file \
    @PERIOD@ $clock_period_ns @WIRE@ [expr {$clock_wire_ff * 1e-3}] @GATE@ $clock_gate_cell \
    @MODEL@ $wire_model @OUTPUT_LOAD@ [expr {$output_load_ff * 1e-3}] \
    @SPEF@ [expr {$routed eq "" ? "" : $routed_spef}]] {
read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design @DESIGN@
set spef {@SPEF@}
if {$spef ne ""} { read_spef $spef }

# CLOCK NETS
# The root net from the clk port, the output of every clock gate and the
# sequencer clock that feeds the gates behind the root.  No clock buffer is
# added, because no clock net has more than a dozen sinks.  A routed netlist
# has its tree and wires from the flow, so only the sinks are counted.
proc input_loads {net} {
    get_pins -quiet -of_objects $net -filter "direction==input"
}

set clock_nets [dict create]
foreach cell [get_cells *] {
    if {[get_property $cell ref_name] ne "@GATE@"} { continue }
    set name [get_full_name $cell]
    foreach pin {GCLK CLK} {
        set net [get_nets -of_objects [get_pins $name/$pin]]
        if {[get_full_name $net] ne "clk"} { dict set clock_nets [get_full_name $net] $net }
    }
}
set clock_sinks 0
dict for {name net} $clock_nets {
    set count [llength [input_loads $net]]
    if {$spef eq ""} { set_load [expr {$count * @WIRE@}] $net }
    incr clock_sinks $count
}
set root_sinks [input_loads [get_nets clk]]
if {$spef eq ""} {
    set root_capacitance [expr {[llength $root_sinks] * @WIRE@}]
} else {
    set root_capacitance [[get_nets clk] wire_capacitance [sta::cmd_scene] max]
}
foreach sink $root_sinks {
    set cell [get_property [get_cells -of_objects $sink] ref_name]
    set lib_pin [get_lib_pins */$cell/[get_property $sink lib_pin_name]]
    set root_capacitance [expr {$root_capacitance + [get_property $lib_pin capacitance]}]
}

# LOADS AND ACTIVITY
create_clock -name clk -period @PERIOD@ [get_ports clk]
if {$spef eq ""} {
    set_wire_load_mode top
    set_wire_load_model -name @MODEL@
}
set_load @OUTPUT_LOAD@ [all_outputs]

# Every driven net and every data input takes its activity from the replay.
# OpenSTA would give an unannotated clock pin the full rate of clk.
source @ACTIVITY@
set activity [dict create]
foreach {name per_clock duty} $vcd_activity { dict set activity $name [list $per_clock $duty] }
set driven 0
set missing {}
foreach net [get_nets *] {
    set drivers [get_pins -quiet -of_objects $net -filter "direction==output"]
    if {![llength $drivers]} { continue }
    incr driven
    set name [get_full_name $net]
    if {![dict exists $activity $name]} {
        lappend missing $name
        continue
    }
    lassign [dict get $activity $name] per_clock duty
    foreach driver $drivers { set_power_activity -pins $driver -activity $per_clock -duty $duty }
}
foreach port {rst_n start tx_en det} {
    if {![dict exists $activity $port]} {
        lappend missing $port
        continue
    }
    lassign [dict get $activity $port] per_clock duty
    set_power_activity -input_ports [get_ports $port] -activity $per_clock -duty $duty
}

report_power -digits 6
puts "ESTIMATE clock_nets [dict size $clock_nets]"
puts "ESTIMATE clock_sinks $clock_sinks"
puts "ESTIMATE root_sinks [llength $root_sinks]"
puts "ESTIMATE root_capacitance $root_capacitance"
puts "ESTIMATE driven_nets $driven"
puts "ESTIMATE registers [llength [all_registers]]"
puts "MISSING $missing"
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
foreach key {clock_nets clock_sinks root_sinks root_capacitance driven_nets registers} {
    if {![regexp -line "^ESTIMATE $key ($number)\\s*$" $report -> value]} {
        fail "no $key in $report_file"
    }
    set estimate($key) $value
}
if {![regexp -line {^MISSING ?(.*)$} $report -> missing]} { fail "no MISSING line in $report_file" }
if {[llength $missing]} { fail "no activity from the replay for [join $missing {, }]" }
if {$estimate(registers) == 0} { fail "the mapped netlist has no registers" }
if {$power_w(Clock) <= 0.0} { fail "the clock gates are missing from the Clock group of the report" }

# CURRENTS
# The root net is driven by the clk port, which OpenSTA does not charge, so
# its capacitance is converted to current here.  It switches at the full rate.
set frequency_hz [expr {1e9 / $clock_period_ns}]
set root_capacitance_ff [expr {$estimate(root_capacitance) * 1e3}]
set root_ua [expr {$root_capacitance_ff * 1e-15 * $supply_v * $frequency_hz * 1e6}]
set clock_ua [expr {$power_w(Clock) / $supply_v * 1e6 + $root_ua}]
set total_ua [expr {$power_w(Total) / $supply_v * 1e6 + $root_ua}]

puts [format "activity window: %.3f ns to %.3f ns (%.1f ns) of scope %s in %s" \
          [expr {$start * $unit_ns}] [expr {$stop * $unit_ns}] $window_ns $scope \
          [file normalize [dict get $options -vcd]]]
puts [format "activity: all %d driven nets from a zero-delay replay of the mapped netlist,\
              whose %d outputs match the run" $estimate(driven_nets) [llength $outputs]]
if {$routed eq ""} {
    puts [format "clock network estimate: %d %s, %d sinks on %d gated clock nets with %.1f fF wire\
                  per sink, root %.1f fF on %d sinks switched at %.0f MHz" \
              $gate_count $clock_gate_cell $estimate(clock_sinks) $estimate(clock_nets) \
              $clock_wire_ff $root_capacitance_ff $estimate(root_sinks) [expr {$frequency_hz / 1e6}]]
} else {
    puts [format "routed clock network: %d %s, %d sinks on %d gated clock nets, root %.1f fF\
                  on %d sinks switched at %.0f MHz, wires from %s" \
              $gate_count $clock_gate_cell $estimate(clock_sinks) $estimate(clock_nets) \
              $root_capacitance_ff $estimate(root_sinks) [expr {$frequency_hz / 1e6}] $routed_spef]
}
puts [format "library: %s without %d unconditional internal_power groups of input pins\
              that also have state-dependent ones" [file tail $liberty] $dropped_groups]
if {$routed eq ""} {
    puts [format "data wire estimate: Liberty wire-load model %s (selection %s, mapped area %.0f um2),\
                  %.1f fF on each output port" $wire_model $selection $area_um2 $output_load_ff]
} else {
    puts [format "routed netlist %s with its extracted wires, %.1f fF on each output port" \
              $routed_netlist $output_load_ff]
}
puts [format "current split: registers %.2f uA, logic gates %.2f uA, %s %.2f uA,\
              clock root %.2f uA" [expr {$power_w(Sequential) / $supply_v * 1e6}] \
          [expr {$power_w(Combinational) / $supply_v * 1e6}] \
          [expr {$routed eq "" ? "clock gates" : "clock gates and tree buffers"}] \
          [expr {$power_w(Clock) / $supply_v * 1e6}] $root_ua]
puts [format "logic_current_ua = %.2f" $total_ua]
puts [format "logic_clock_ua = %.2f" $clock_ua]
if {$routed eq ""} {
    puts "This is an estimate from a Yosys mapping without placement or routing, at typical\
          corner 1.20 V 25 C, with the clock wiring and data wires estimated as stated above."
} else {
    puts "This is from the routed netlist of the flow with its clock tree and extracted\
          parasitics, at typical corner 1.20 V 25 C."
}
