namespace eval ::bench {
    variable root [file normalize [file dirname [file dirname [info script]]]]
}
lappend auto_path [file join $::bench::root meas]
package require zaptrel::meas

# ENVIRONMENT
proc ::bench::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        meas::Fail "environment variable $name is not set (run through signoff)"
    }
    return $::env($name)
}

proc ::bench::run_dir {} {
    set dir [env_value SIGNOFF_DIR]
    if {![file isdirectory $dir]} {
        meas::Fail "run folder $dir does not exist"
    }
    return $dir
}

# The kit's PSP and r3_cmc models are OSDI libraries, which a deck run by
# hand must load itself.
proc ::bench::spiceinit {dir} {
    set osdi [file join [env_value PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    foreach library {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $osdi $library]
        if {![file exists $path]} {
            meas::Fail "kit model library $path is missing"
        }
        puts $channel "osdi '$path'"
    }
    close $channel
}

# DECKS
proc ::bench::write_deck {name title fixture body} {
    set dir [run_dir]
    set header [env_value SIGNOFF_HEADER]
    set cells [env_value SIGNOFF_NETLIST]
    variable root
    set text "* $title\n"
    append text ".include $header\n"
    append text ".include $cells\n"
    append text ".include [file join $root spice zaptrel.spice]\n"
    append text $fixture \n
    append text $body \n
    append text ".end\n"
    set channel [open [file join $dir $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc ::bench::ngspice {deck} {
    set dir [run_dir]
    spiceinit $dir
    set log [file join $dir [file rootname $deck].log]
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b $deck -o $log 2>@1} message]
    cd $here
    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        meas::Fail "ngspice failed on $deck: $message"
    }
    foreach pattern {{Error} {error:} {singular matrix} {Timestep too small} {doAnalyses: }} {
        if {[string first $pattern $text] >= 0} {
            meas::Fail "ngspice reported \"$pattern\" on $deck (see $log)"
        }
    }
}

# DUT instance with every pin named as the port it drives
proc ::bench::dut {} {
    return "xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2\n+ thr0 thr1 thr2 thr3 thr4 thr5 det_rst clk vthr det vdd_ip vddh_ip 0 zaptrel"
}

# Small-signal fixture: static drives from ideal sources, because an .sp
# only needs the bias that each state sets.
proc ::bench::sp_fixture {out code param {tx_en 0}} {
    set lines {}
    lappend lines ".param $param=$code txen=$tx_en"
    lappend lines "vdd_ip vdd_ip 0 {vdd}"
    lappend lines "vddh_ip vddh_ip 0 {vddh}"
    lappend lines "vtx tx_en 0 {txen*vdd}"
    foreach bit {0 1 2} {
        set value "{(floor($param/[expr {1 << $bit}])%2)*vdd}"
        lappend lines "vcr$bit code_rx$bit 0 $value"
        lappend lines "vct$bit code_tx$bit 0 $value"
    }
    foreach bit {0 1 2 3 4 5} {
        lappend lines "vthr$bit thr$bit 0 0"
    }
    lappend lines "vdetrst det_rst 0 {vdd}"
    lappend lines "vclk clk 0 0"
    lappend lines "vthrs vthrs 0 0"
    lappend lines "rthr vthrs vthr 1k"
    lappend lines [dut]
    lappend lines "vp1 ant 0 dc 0 ac 1 portnum 1 z0 50"
    if {$out eq "rx"} {
        lappend lines "vp2 rx 0 dc 0 ac 0 portnum 2 z0 50"
        lappend lines "rtx tx 0 50"
    } else {
        lappend lines "vp2 tx 0 dc 0 ac 0 portnum 2 z0 50"
        lappend lines "rrx rx 0 50"
    }
    lappend lines ".csparam Rbase=50"
    return [join $lines \n]
}

# Calibration fixture: the whole switch in the receive state with a tone at
# the antenna, zaptrel_cal in Icarus behind adc and dac bridges, and kit
# standard cells as the logic's output drivers.
proc ::bench::calibration_fixture {vvp vcd tone_dbm tone_freq vthr rthr} {
    set open_peak [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $tone_dbm / 10.0))}]
    set vdd [env_value SIGNOFF_VDD]
    set half [expr {$vdd / 2.0}]
    set lines {}

    lappend lines "* SUPPLIES"
    lappend lines "vdd_ip vdd_ip 0 {vdd}"
    lappend lines "vddh_ip vddh_ip 0 {vddh}"

    # Logic levels reach the switch through 1 kohm, the output resistance of
    # a small logic cell, with 50 ps edges.
    lappend lines "* CLOCK, RESET AND STATE"
    lappend lines "vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    lappend lines "rclk clks clk 200"
    lappend lines "vrst rst_n_a 0 pwl(0 0 6n 0 6.05n {vdd})"
    lappend lines "vstart start_a 0 0"
    lappend lines "vtxs txs 0 0"
    lappend lines "rtxen txs tx_en 1k"

    lappend lines "* RF PORTS AND REFERENCE"
    lappend lines "vtone src 0 sin(0 $open_peak $tone_freq)"
    lappend lines "rsrc src ant 50"
    lappend lines "rrx rx 0 50"
    lappend lines "rtx tx 0 50"
    lappend lines "vthrs vthrs 0 $vthr"
    lappend lines "rthr vthrs vthr $rthr"
    lappend lines [dut]
    lappend lines "* comparator output loaded by a logic input"
    lappend lines "cdet det 0 3f"

    lappend lines "* CALIBRATION LOGIC"
    lappend lines ".model zaptrel_logic d_cosim simulation=\"ivlng\" delay=200p"
    lappend lines "+ sim_args=\[\"$vvp\" \"+vcd+$vcd\"\]"
    lappend lines ".model to_logic adc_bridge in_low=$half in_high=$half rise_delay=10p fall_delay=10p"
    lappend lines ".model to_analog dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=50p t_fall=50p"
    lappend lines "alogic_in \[clk rst_n_a start_a tx_en det\] \[clk_d rst_n_d start_d tx_en_d det_d\] to_logic"
    lappend lines "alogic \[clk_d rst_n_d start_d tx_en_d det_d\]"
    lappend lines "+ \[rx2_d rx1_d rx0_d tx2_d tx1_d tx0_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d"
    lappend lines "+ det_rst_d busy_d done_d err_d\] zaptrel_logic"
    lappend lines "alogic_out \[rx2_d rx1_d rx0_d tx2_d tx1_d tx0_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d"
    lappend lines "+ det_rst_d busy_d done_d err_d\]"
    lappend lines "+ \[dcode_rx2 dcode_rx1 dcode_rx0 dcode_tx2 dcode_tx1 dcode_tx0 dthr5 dthr4 dthr3 dthr2 dthr1 dthr0"
    lappend lines "+ ddet_rst busy done err\] to_analog"
    foreach net {code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 det_rst thr0 thr1 thr2 thr3 thr4 thr5} {
        lappend lines "r$net d$net $net 1k"
    }
    lappend lines ".option method=trap reltol=1e-3"
    return [join $lines \n]
}

# WAVEFORMS
proc ::bench::first_crossing {times values level direction} {
    set previous [lindex $values 0]
    set tprev [lindex $times 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($direction eq "rise" && $previous < $level && $v >= $level) ||
            ($direction eq "fall" && $previous > $level && $v <= $level)} {
            return [expr {$tprev + ($level - $previous) * ($t - $tprev) / ($v - $previous)}]
        }
        set previous $v
        set tprev $t
    }
    meas::Fail "no $direction through $level V in the record"
}

proc ::bench::level_at {times values when supply} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        meas::Fail "time $when s lies outside the record"
    }
    set value [meas::Interp $times $values $when]
    if {$value > 0.8 * $supply} {
        return 1
    }
    if {$value < 0.2 * $supply} {
        return 0
    }
    meas::Fail "logic level $value V at $when s is neither 0 nor 1"
}

# LOGIC CURRENT
proc ::bench::logic_current {root vcd start stop} {
    set script [file join $root meas logic_current.tcl]
    set status [catch {exec tclsh $script -vcd $vcd -from [expr {$start * 1e9}] -to [expr {$stop * 1e9}] -workdir [file join [run_dir] logic_current] 2>@1} output]
    if {$status} {
        meas::Fail "logic current estimate failed: $output"
    }
    set result {}
    foreach name {logic_current_ua logic_clock_ua} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            meas::Fail "logic current estimate printed no $name"
        }
        dict set result $name [meas::Real $value $name]
    }
    return $result
}
