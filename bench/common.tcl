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
    return "xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2\n+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en clk vthr det vdd_ip vddh_ip 0 zaptrel"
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
    foreach bit {0 1 2 3 4 5 6} {
        lappend lines "vthr$bit thr$bit 0 0"
    }
    lappend lines "vdetrst det_rst 0 {vdd}"
    lappend lines "vcalen cal_en 0 0"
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
# the antenna and zaptrel_cal in Icarus behind adc and dac bridges. Logic
# levels reach the switch through 1 kohm, the output resistance of a small
# logic cell, with 50 ps edges.
proc ::bench::calibration_fixture {vvp vcd tone_dbm tone_freq vthr rthr {tx_fall {}}} {
    set open_peak [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $tone_dbm / 10.0))}]
    set vdd [env_value SIGNOFF_VDD]
    set half [expr {$vdd / 2.0}]
    set outputs {rx2 rx1 rx0 tx2 tx1 tx0 thr6 thr5 thr4 thr3 thr2 thr1 thr0 det_rst cal_en busy done err}
    set analog {dcode_rx2 dcode_rx1 dcode_rx0 dcode_tx2 dcode_tx1 dcode_tx0
        dthr6 dthr5 dthr4 dthr3 dthr2 dthr1 dthr0 ddet_rst dcal_en busy done err}
    set lines {}

    lappend lines "* SUPPLIES"
    lappend lines "vdd_ip vdd_ip 0 {vdd}"
    lappend lines "vddh_ip vddh_ip 0 {vddh}"

    lappend lines "* CLOCK, RESET AND STATE"
    lappend lines "vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"
    lappend lines "rclk clks clk 200"
    # The logic's outputs are undefined at the operating point, so the bank
    # rail and the level shifters start with a transient that decays over a
    # few hundred ns; reset is released once the largest part has passed.
    lappend lines "vrst rst_n_a 0 pwl(0 0 60n 0 60.05n {vdd})"
    lappend lines "vstart start_a 0 0"
    if {$tx_fall eq ""} {
        lappend lines "vtxs txs 0 0"
    } else {
        # transmit state through reset, so the calibration waits in its hold-off
        lappend lines "vtxs txs 0 pwl(0 {vdd} $tx_fall {vdd} [expr {$tx_fall + 50e-12}] 0)"
    }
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
    lappend lines "+ \[[join [lmap name $outputs {string cat $name _d}]]\] zaptrel_logic"
    lappend lines "alogic_out \[[join [lmap name $outputs {string cat $name _d}]]\]"
    lappend lines "+ \[[join $analog]\] to_analog"
    foreach net {code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en} {
        lappend lines "r$net d$net $net 1k"
    }
    lappend lines "* xmu 0.49 and rshunt: pure trapezoidal integration can stop the extracted switch in"
    lappend lines "* its first picoseconds (timestep too small); see transient-step.md"
    lappend lines ".option method=trap reltol=1e-3 xmu=0.49 rshunt=1e12"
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

# CALIBRATION OUTCOME
# The logic record holds busy, done, err and code bits 0 to 2, in that order.
# err and the code are read a settling time after done rises, because err
# rises with done.
proc ::bench::calibration_outcome {logic supply settle} {
    set times [dict get $logic time]
    lassign [dict get $logic vectors] busy done err code0 code1 code2
    set half [expr {$supply / 2}]
    if {[catch {first_crossing $times $busy $half rise} busy_rise]} {
        meas::Fail "busy never rose, so no calibration started"
    }
    if {[catch {first_crossing $times $done $half rise} done_rise]} {
        meas::Fail "done never rose, so the calibration did not finish within the record"
    }
    set when [expr {$done_rise + $settle}]
    if {[level_at $times $err $when $supply]} {
        meas::Fail "the calibration ended with err set, so no figure of this run shows a calibrated switch"
    }
    set code 0
    foreach bit {0 1 2} values [list $code0 $code1 $code2] {
        incr code [expr {[level_at $times $values $when $supply] << $bit}]
    }
    dict create busy_rise $busy_rise done_rise $done_rise code $code
}

# Highest value a bus of the logic took in its VCD dump
proc ::bench::vcd_bus_max {path scope name} {
    set text [meas::ReadText $path "VCD file"]
    set marker [string first "\$enddefinitions" $text]
    if {$marker < 0} {
        meas::Fail "$path has no \$enddefinitions, so it is no VCD"
    }
    set scopes {}
    set id ""
    foreach {all keyword rest} [regexp -all -inline {\$(scope|upscope|var)\s+([^$]*)\$end} [string range $text 0 $marker]] {
        set fields [regexp -all -inline {\S+} $rest]
        switch -- $keyword {
            scope { lappend scopes [lindex $fields 1] }
            upscope { set scopes [lrange $scopes 0 end-1] }
            var {
                if {[lindex $scopes end] eq $scope && [lindex $fields 3] eq $name} {
                    set id [lindex $fields 2]
                }
            }
        }
    }
    if {$id eq ""} {
        meas::Fail "$path holds no $name in scope $scope"
    }
    set peak ""
    foreach {all value} [regexp -all -inline -line "^b(\\S+) [regsub -all {\W} $id {\\&}]\$" [string range $text $marker end]] {
        if {![regexp {^[01]+$} $value]} {
            continue
        }
        set number 0
        foreach bit [split $value ""] {
            set number [expr {2 * $number + $bit}]
        }
        if {$peak eq "" || $number > $peak} {
            set peak $number
        }
    }
    if {$peak eq ""} {
        meas::Fail "$path holds no known value of $scope.$name"
    }
    return $peak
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
