source [file join [file dirname [file normalize [info script]]] extract.tcl]

# The procs below run inside a command bench: bench/common.tcl must be
# sourced first, and $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the run's
# corner values come from signoff.
namespace eval ::model {
    variable tone_freq 27e9
    variable near_start 26.5e9
    variable near_stop 27.5e9
    variable near_points 3
    variable bias_step 0.1
}

# MODEL LIBRARY
proc ::model::osdi {} {
    set source [file join $::bench::root model zaptrel.va]
    set library [file join $::bench::root build model zaptrel.osdi]
    if {![file exists $library]} {
        meas::Fail "$library is missing (make model)"
    }
    if {[file mtime $library] < [file mtime $source]} {
        meas::Fail "$library is older than $source (make model)"
    }
    return $library
}

proc ::model::Rail {cell} {
    bench::env_value [expr {$cell eq "rx_cell" ? "SIGNOFF_VDD" : "SIGNOFF_VDDH"}]
}

# CELL DECKS
# The cell sits between two ideal sources, at rf and at acg, each at the DC
# level of its state, so that one AC run gives Y11, Y21 and the switch node
# voltages and another, driven at acg, gives Y22. The controls come from
# the assembly's own drivers, wired as in spice/zaptrel.spice, with a
# second cell on the same lines. An ideal source on the gate line would
# ground the gate resistor's far end and add about 0.1 dB of receive loss
# through the RF card's gate network.
proc ::model::cell_fixture {cell} {
    set lines {}
    lappend lines ".param state=0 code=0 drive=1 acg_offset=0"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vddh vddh 0 {vddh}"
    if {$cell eq "rx_cell"} {
        lappend lines ".param rfdc={(1-state)*vdd} txen={state}"
        lappend lines "xdrv tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 on bias b0 b1 b2"
        lappend lines "+ bb0 bb1 bb2 tbb0 tbb1 tbb2 vdd 0 rxdrv"
    } else {
        lappend lines ".param rfdc={(1-state)*vddh} txen={1-state}"
        lappend lines "xdrv tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 ron rbias rb0 rb1 rb2"
        lappend lines "+ rbb0 rbb1 rbb2 bb0 bb1 bb2 vdd 0 rxdrv"
        lappend lines "xls0 tx_en bias on vdd vddh vddh vdd 0 lshift"
        lappend lines "xrail vddh vdd vbank 0 bankrail"
        foreach bit {0 1 2} {
            lappend lines "xls[expr {$bit + 1}] code_tx$bit b$bit bn$bit vdd vddh vbank 0 0 lshift"
        }
    }
    lappend lines "vtx tx_en 0 {txen*vdd}"
    foreach bit {0 1 2} {
        set level "{(floor(code/[expr {1 << $bit}])%2)*vdd}"
        lappend lines "vcr$bit code_rx$bit 0 $level" "vct$bit code_tx$bit 0 $level"
    }
    lappend lines "xdut rf acg on bias b0 b1 b2 bb0 bb1 bb2 0 $cell"
    lappend lines "xpair rfp acgp on bias b0 b1 b2 bb0 bb1 bb2 0 $cell"
    lappend lines "vrf rf 0 dc {rfdc} ac {drive}"
    lappend lines "vacg acg 0 dc {rfdc+acg_offset} ac {1-drive}"
    lappend lines "vrfp rfp 0 {rfdc}"
    lappend lines "vacgp acgp 0 {rfdc}"
    join $lines \n
}

# One AC run per state and code driven at rf, one per state driven at acg,
# and a DC step of acg against the bias line for the bias resistor.
proc ::model::cell_body {cell} {
    variable near_start
    variable near_stop
    variable near_points
    variable bias_step
    set lines {}
    lappend lines ".control" "set num_threads=1" "set wr_singlescale"
    lappend lines "save i(vrf) i(vacg) v(bias) v(acg) v(xdut.x0) v(xdut.x1) v(xdut.x2)"
    set runs {}
    foreach code {0 1 2 3 4 5 6 7} {
        lappend runs [list 0 $code 1 off$code]
    }
    lappend runs {1 0 1 on0} {0 0 0 off_acg}
    foreach run $runs {
        lassign $run state code drive name
        lappend lines "alterparam state=$state" "alterparam code=$code" "alterparam drive=$drive" "reset"
        lappend lines "ac lin $near_points $near_start $near_stop"
        if {$drive} {
            lappend lines "let y11r = -real(i(vrf))" "let y11i = -imag(i(vrf))"
            lappend lines "let y21r = -real(i(vacg))" "let y21i = -imag(i(vacg))"
            set vectors {y11r y11i y21r y21i}
            foreach bit {0 1 2} {
                lappend lines "let x${bit}r = real(v(xdut.x$bit))" "let x${bit}i = imag(v(xdut.x$bit))"
                lappend vectors x${bit}r x${bit}i
            }
        } else {
            lappend lines "let y22r = -real(i(vacg))" "let y22i = -imag(i(vacg))"
            lappend lines "let y12r = -real(i(vrf))" "let y12i = -imag(i(vrf))"
            set vectors {y22r y22i y12r y12i}
        }
        lappend lines "wrdata ${cell}_$name.dat $vectors"
    }
    set rail [Rail $cell]
    lappend lines "alterparam state=0" "alterparam code=0" "alterparam drive=1" "reset"
    lappend lines "dc vacg [expr {$rail - $bias_step}] $rail $bias_step"
    lappend lines "let across = v(acg) - v(bias)" "let current = -i(vacg)"
    lappend lines "wrdata ${cell}_bias.dat across current"
    lappend lines ".endc"
    join $lines \n
}

proc ::model::read_run {cell name count} {
    variable near_stop
    variable tone_freq
    read_pairs [file join [bench::run_dir] ${cell}_$name.dat] $count $near_stop $tone_freq
}

# EXTRACTION
proc ::model::extract_cell {cell} {
    variable tone_freq
    variable bias_step
    set omega [expr {2.0 * acos(-1.0) * $tone_freq}]
    bench::write_deck $cell.sp "$cell alone, admittance at the tone" [cell_fixture $cell] [cell_body $cell]
    bench::ngspice $cell.sp

    foreach code {0 1 2 3 4 5 6 7} {
        set off($code) [read_run $cell off$code 10]
    }
    set on [read_run $cell on0 10]
    set off_acg [read_run $cell off_acg 4]

    set params [dict create]

    # bank bits against code 0, the unit being the least bit's capacitor
    foreach bit {0 1 2} {
        set code [expr {1 << $bit}]
        set step [csub [lindex $off($code) 0] [lindex $off(0) 0]]
        set result [bank_bit $step [lindex $off(0) [expr {2 + $bit}]] \
            [lindex $off($code) [expr {2 + $bit}]] $omega]
        dict set params step$bit [expr {[lindex $step 1] / $omega}]
        dict set params cbit$bit [dict get $result c]
        foreach name {ron coff roff} {
            dict set params ${name}$bit [dict get $result $name]
        }
    }
    set cunit [dict get $params cbit0]
    dict set params cunit $cunit
    set branches {0.0 0.0}
    foreach bit {0 1 2} {
        set switch [dict create coff [dict get $params coff$bit] roff [dict get $params roff$bit]]
        set branches [cadd $branches [branch_admittance \
            [expr {(1 << $bit) * $cunit}] $switch $omega]]
    }

    # shunt, rf to vss and the acg capacitor
    set shunt [shunt [lindex $off(0) 0] [lindex $off(0) 1] [lindex $on 1] $branches $omega]
    set acg [acg_branch [lindex $off_acg 0] $shunt $omega]
    foreach name {ron coff roff cpar} {
        dict set params $name [dict get $shunt $name]
    }
    foreach name {cacg racg} {
        dict set params $name [dict get $acg $name]
    }

    # bias resistor from the DC step, acg against the bias line
    set record [meas::read_wrdata [file join [bench::run_dir] ${cell}_bias.dat] 2 [Rail $cell] single]
    lassign [dict get $record vectors] across current
    set dv [expr {[lindex $across end] - [lindex $across 0]}]
    set di [expr {[lindex $current end] - [lindex $current 0]}]
    if {$dv <= 0.0 || $di <= 0.0} {
        meas::Fail "$cell: the DC step of acg gives $dv V across the bias resistor and $di A"
    }
    dict set params rbias [expr {$dv / $di}]
    return $params
}

# MODEL ASSEMBLY
# Both cells' parameters go to model_params.spice and every other cell of
# the run's netlist to drivers.spice, which the model decks include.
proc ::model::assemble {} {
    set dir [bench::run_dir]
    set rx [extract_cell rx_cell]
    set tx [extract_cell tx_cell]

    set lines {}
    foreach {prefix params} [list rx $rx tx $tx] {
        dict for {name value} $params {
            lappend lines ".param ${prefix}_$name=[format %.9g $value]"
        }
    }
    set channel [open [file join $dir model_params.spice] w]
    puts $channel [join $lines \n]
    close $channel

    set netlist [meas::ReadText [bench::env_value SIGNOFF_NETLIST] "cell netlist"]
    set kept {}
    set dropped {}
    set skip ""
    foreach line [split $netlist \n] {
        if {$skip eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && $name in {rx_cell tx_cell}} {
            set skip $name
            lappend dropped $name
            continue
        }
        if {$skip ne ""} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skip ""
            }
            continue
        }
        lappend kept $line
    }
    if {[lsort $dropped] ne {rx_cell tx_cell}} {
        meas::Fail "the cell netlist holds [llength $dropped] of rx_cell and tx_cell ($dropped)"
    }
    set channel [open [file join $dir drivers.spice] w]
    puts $channel [join $kept \n]
    close $channel

    dict create rx $rx tx $tx
}

# MODEL DECKS
proc ::model::sp_body {output} {
    variable near_start
    variable near_stop
    variable near_points
    string map [list POINTS $near_points START $near_start STOP $near_stop OUTPUT $output] {
.control
set num_threads=1
sp lin POINTS START STOP 0
wrs2p OUTPUT
.endc
}
}

# Written here rather than by bench::write_deck, which includes the
# transistor cells.
proc ::model::deck {name title fixture body} {
    set dir [bench::run_dir]
    set text "* $title\n"
    append text ".include [bench::env_value SIGNOFF_HEADER]\n"
    append text ".include [file join $dir drivers.spice]\n"
    append text ".include [file join $dir model_params.spice]\n"
    append text ".include [file join $::bench::root model zaptrel_cells.spice]\n"
    append text ".include [file join $::bench::root spice zaptrel.spice]\n"
    append text $fixture \n
    append text [string map [list "set num_threads=1" "set num_threads=1\npre_osdi [osdi]"] $body] \n
    append text ".end\n"
    set channel [open [file join $dir $name] w]
    puts -nonewline $channel $text
    close $channel
    bench::ngspice $name
}

# One deck per state, one sp run per code, each code's Touchstone file
# written as STATE_codeN.s2p
proc ::model::code_sweep {state codes start stop points} {
    set lines [list .control "set num_threads=1"]
    foreach code $codes {
        lappend lines "alterparam code=$code" "reset"
        lappend lines "sp lin $points $start $stop 0" "wrs2p ${state}_code$code.s2p"
    }
    lappend lines .endc
    deck ${state}_sweep.sp "$state state, model cells, codes [lindex $codes 0] to [lindex $codes end]" \
        [bench::sp_fixture $state 0 code [expr {$state eq "tx"}]] [join $lines \n]
}

# Receive loss at the tone of each code of a receive sweep
proc ::model::code_losses {codes start stop points} {
    variable tone_freq
    set losses [dict create]
    foreach code $codes {
        set data [meas::read_s2p [file join [bench::run_dir] rx_code$code.s2p] $start $stop $points]
        dict set losses $code [meas::loss_at $data 1 2 $tone_freq]
    }
    return $losses
}
