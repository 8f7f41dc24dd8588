namespace eval ::meas {}

# READ
# A 2-port Touchstone 1.0 file, checked against the frequency grid the
# analysis was asked for. Returns a dict with file, z0, freq (Hz) and S11,
# S21, S12, S22 as lists of {re im}.
proc ::meas::read_s2p {path fstart fstop points} {
    set fstart [Real $fstart "start frequency"]
    set fstop [Real $fstop "stop frequency"]
    set points [Count $points "number of points" 2]
    if {$fstop <= $fstart} {
        Fail "stop frequency $fstop is not above start frequency $fstart"
    }

    set text [ReadText $path "Touchstone file"]

    set scales {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    set option 0
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set bang [string first ! $line]
        if {$bang >= 0} {
            set line [string range $line 0 $bang-1]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Option line
        if {[string index $line 0] eq "#"} {
            if {$option} {
                Fail "$where: second option line"
            }
            set option 1
            set scale 1e9
            set format ma
            set z0 50.0
            set tokens [regexp -all -inline {\S+} [string tolower [string range $line 1 end]]]
            for {set i 0} {$i < [llength $tokens]} {incr i} {
                set token [lindex $tokens $i]
                if {[dict exists $scales $token]} {
                    set scale [dict get $scales $token]
                } elseif {$token in {ri ma db}} {
                    set format $token
                } elseif {$token eq "s"} {
                } elseif {$token in {y z h g}} {
                    Fail "$where: only S parameters are read, not [string toupper $token]"
                } elseif {$token eq "r"} {
                    incr i
                    set z0 [Field [lindex $tokens $i] "$where reference resistance"]
                } else {
                    Fail "$where: unknown option \"$token\""
                }
            }
            continue
        }

        if {[string index $line 0] eq "\["} {
            Fail "$where: Touchstone 2.0 keywords are not supported"
        }
        if {!$option} {
            Fail "$where: data before the option line (no \"#\" line)"
        }

        # Data row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            Fail "$where: [llength $fields] fields, a 2-port row has 9"
        }
        set values {}
        foreach field $fields {
            lappend values [Field $field $where]
        }
        set row [list [expr {[lindex $values 0] * $scale}]]
        foreach {a b} [lrange $values 1 end] {
            switch -- $format {
                ri {
                    lappend row [list $a $b]
                }
                ma - db {
                    set magnitude [expr {$format eq "db" ? pow(10.0, $a / 20.0) : $a}]
                    set angle [expr {$b * acos(-1.0) / 180.0}]
                    lappend row [list [expr {$magnitude * cos($angle)}] \
                        [expr {$magnitude * sin($angle)}]]
                }
            }
        }
        lappend rows $row
    }
    if {!$option} {
        Fail "$path has no option line"
    }

    # Grid
    if {[llength $rows] != $points} {
        Fail "$path has [llength $rows] frequency rows, expected $points (truncated or wrong sweep)"
    }
    set step [expr {($fstop - $fstart) / ($points - 1)}]
    set tolerance [expr {min(1e-6 * max(abs($fstart), abs($fstop)), 0.01 * $step)}]
    set result [dict create file $path z0 $z0 freq {} S11 {} S21 {} S12 {} S22 {}]
    set i 0
    foreach row $rows {
        lassign $row freq s11 s21 s12 s22
        set expected [expr {$fstart + $i * $step}]
        if {abs($freq - $expected) > $tolerance} {
            Fail "$path row [expr {$i + 1}]: frequency $freq Hz, expected $expected Hz"
        }
        dict lappend result freq $freq
        foreach name {S11 S21 S12 S22} value [list $s11 $s21 $s12 $s22] {
            dict lappend result $name $value
        }
        incr i
    }
    return $result
}

# TRACES
proc ::meas::Port {port} {
    if {$port ni {1 2}} {
        Fail "port must be 1 or 2, got \"$port\""
    }
    return $port
}

# Loss in dB from port in to port out at every frequency, S(out,in). With
# in equal to out this is the return loss at that port.
proc ::meas::loss_trace {data in out} {
    set name S[Port $out][Port $in]
    set losses {}
    foreach freq [dict get $data freq] value [dict get $data $name] {
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            Fail "$name is exactly zero at $freq Hz, its loss is unbounded"
        }
        lappend losses [expr {-20.0 * log10($magnitude)}]
    }
    return $losses
}

proc ::meas::Transmission {in out} {
    if {[Port $in] == [Port $out]} {
        Fail "transmission needs two different ports, got $in and $out"
    }
}

# Indices of the grid points inside [fstart, fstop]. The band must lie within
# the sweep, so that a short sweep cannot pass for the whole band.
proc ::meas::Band {freqs fstart fstop} {
    set fstart [Real $fstart "band start"]
    set fstop [Real $fstop "band stop"]
    if {$fstop < $fstart} {
        Fail "band stop $fstop is below band start $fstart"
    }
    set tolerance [expr {1e-9 * max(abs($fstart), abs($fstop))}]
    if {$fstart < [lindex $freqs 0] - $tolerance || $fstop > [lindex $freqs end] + $tolerance} {
        Fail "band $fstart to $fstop Hz is not within the sweep [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set indices {}
    set i 0
    foreach freq $freqs {
        if {$freq >= $fstart - $tolerance && $freq <= $fstop + $tolerance} {
            lappend indices $i
        }
        incr i
    }
    if {![llength $indices]} {
        Fail "no grid point within the band $fstart to $fstop Hz"
    }
    return $indices
}

proc ::meas::Extreme {data losses fstart fstop pick} {
    set chosen {}
    foreach i [Band [dict get $data freq] $fstart $fstop] {
        set loss [lindex $losses $i]
        if {$chosen eq "" || ($pick eq "max" ? $loss > $chosen : $loss < $chosen)} {
            set chosen $loss
        }
    }
    return $chosen
}

# BAND FIGURES
proc ::meas::worst_loss {data in out fstart fstop} {
    Transmission $in $out
    Extreme $data [loss_trace $data $in $out] $fstart $fstop max
}

proc ::meas::isolation {data in out fstart fstop} {
    Transmission $in $out
    Extreme $data [loss_trace $data $in $out] $fstart $fstop min
}

proc ::meas::return_loss {data port fstart fstop} {
    Extreme $data [loss_trace $data $port $port] $fstart $fstop min
}

# Linear interpolation of the loss in dB between grid points
proc ::meas::loss_at {data in out freq} {
    Transmission $in $out
    set freq [Real $freq "frequency"]
    set freqs [dict get $data freq]
    set tolerance [expr {1e-9 * abs($freq)}]
    if {$freq < [lindex $freqs 0] - $tolerance || $freq > [lindex $freqs end] + $tolerance} {
        Fail "$freq Hz is outside the sweep [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set freq [expr {min(max($freq, [lindex $freqs 0]), [lindex $freqs end])}]
    Interp $freqs [loss_trace $data $in $out] $freq
}

# CENTRE FREQUENCY
# Midpoint of the two crossings of (minimum loss + rise), searched outwards
# from the minimum. The first minimum wins a tie.
proc ::meas::centre {freqs losses {rise 1.0}} {
    set freqs [Reals $freqs "frequencies" 3]
    set losses [Reals $losses "losses" 3]
    set rise [Real $rise "rise"]
    if {[llength $freqs] != [llength $losses]} {
        Fail "[llength $freqs] frequencies but [llength $losses] losses"
    }
    if {$rise <= 0.0} {
        Fail "rise must be positive, got $rise"
    }
    set last [expr {[llength $freqs] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs $i-1]} {
            Fail "frequencies do not increase at index $i"
        }
    }

    set best 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $losses $i] < [lindex $losses $best]} {
            set best $i
        }
    }
    set level [expr {[lindex $losses $best] + $rise}]

    # Lower crossing
    for {set i [expr {$best - 1}]} {$i >= 0 && [lindex $losses $i] < $level} {incr i -1} {}
    if {$i < 0} {
        Fail "loss stays below minimum + $rise dB down to the sweep start [lindex $freqs 0] Hz"
    }
    set lower [Crossing $freqs $losses $i [expr {$i + 1}] $level]

    # Upper crossing
    for {set i [expr {$best + 1}]} {$i <= $last && [lindex $losses $i] < $level} {incr i} {}
    if {$i > $last} {
        Fail "loss stays below minimum + $rise dB up to the sweep stop [lindex $freqs end] Hz"
    }
    set upper [Crossing $freqs $losses [expr {$i - 1}] $i $level]

    expr {($lower + $upper) / 2.0}
}

proc ::meas::Crossing {freqs losses i j level} {
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs $j]
    set y0 [lindex $losses $i]
    set y1 [lindex $losses $j]
    expr {$f0 + ($level - $y0) * ($f1 - $f0) / ($y1 - $y0)}
}

proc ::meas::centre_freq {data in out {rise 1.0}} {
    Transmission $in $out
    centre [dict get $data freq] [loss_trace $data $in $out] $rise
}
