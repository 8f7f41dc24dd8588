package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root meas]
package require zaptrel::meas

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    zaptrel_meas_[pid]]
file delete -force $scratch
file mkdir $scratch

set python [expr {[info exists env(ZAPTREL_PYTHON)] ? $env(ZAPTREL_PYTHON) : "python3"}]

# HELPERS
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

proc nearEach {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        if {![near $pair $value]} {
            return 0
        }
    }
    return 1
}
customMatch nearEach nearEach

# Runs a deck from tests/cases once, in its own scratch folder
proc simulate {deck} {
    global cases scratch
    set folder [file join $scratch [file rootname $deck]]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        file copy [file join $cases $deck] $folder
        set old [pwd]
        cd $folder
        try {
            exec ngspice -b $deck > ngspice.log 2>@1
        } finally {
            cd $old
        }
    }
    return $folder
}

proc padFile {} {
    file join [simulate pad.sp] pad.s2p
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc oneway {format} {
    global cases
    meas::read_s2p [file join $cases meas_oneway_$format.s2p] 24e9 30e9 7
}

# Non-uniform time grid with steps of 0.5 to 1.5 times step
proc timeGrid {start stop step seed} {
    expr {srand($seed)}
    set times {}
    for {set t $start} {$t < $stop} {set t [expr {$t + $step * (0.5 + rand())}]} {
        lappend times $t
    }
    lappend times $stop
    return $times
}

proc sample {times body} {
    set values {}
    foreach t $times {
        lappend values [apply [list t $body] $t]
    }
    return $values
}

set pi [expr {acos(-1.0)}]

# PAD OF KNOWN LOSS
test pad-1.1 {worst loss of the 6.0 dB pad} -body {
    meas::worst_loss [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 24e9 30e9
} -match near -result {6.0 0.01}

test pad-1.2 {smallest loss of the flat pad is the same 6.0 dB} -body {
    meas::isolation [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 24e9 30e9
} -match near -result {6.0 0.01}

test pad-1.3 {loss of the pad at 27 GHz} -body {
    meas::loss_at [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 27e9
} -match near -result {6.0 0.01}

test pad-1.4 {return loss of the pad is large at both ports} -body {
    set data [meas::read_s2p [padFile] 24e9 30e9 61]
    list [expr {[meas::return_loss $data 1 24e9 30e9] > 40.0}] \
        [expr {[meas::return_loss $data 2 24e9 30e9] > 40.0}]
} -result {1 1}

test pad-1.5 {pad read with the wrong number of points fails} -body {
    meas::read_s2p [padFile] 24e9 30e9 60
} -returnCodes error -match glob -result {*61 frequency rows, expected 60*}

test pad-1.6 {pad read with the wrong start frequency fails} -body {
    meas::read_s2p [padFile] 24.05e9 30e9 61
} -returnCodes error -match glob -result {*row 1: frequency*}

test pad-1.7 {band beyond the sweep fails} -body {
    meas::worst_loss [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 23e9 30e9
} -returnCodes error -match glob -result {*not within the sweep*}

test pad-1.8 {band between two grid points fails} -body {
    meas::worst_loss [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 24.01e9 24.09e9
} -returnCodes error -match glob -result {*no grid point*}

test pad-1.9 {loss at a frequency outside the sweep fails} -body {
    meas::loss_at [meas::read_s2p [padFile] 24e9 30e9 61] 1 2 31e9
} -returnCodes error -match glob -result {*outside the sweep*}

# PORT ORDER
test order-2.1 {pad gives the same loss in both orders} -body {
    set data [meas::read_s2p [padFile] 24e9 30e9 61]
    expr {abs([meas::worst_loss $data 1 2 24e9 30e9] - [meas::worst_loss $data 2 1 24e9 30e9])}
} -match near -result {0.0 1e-9}

test order-2.2 {pad and series resistor: reciprocal loss, unequal return loss} -body {
    set data [meas::read_s2p [file join [simulate pad_series.sp] pad_series.s2p] 24e9 30e9 61]
    list [meas::worst_loss $data 1 2 24e9 30e9] [meas::worst_loss $data 2 1 24e9 30e9] \
        [meas::return_loss $data 1 24e9 30e9] [meas::return_loss $data 2 24e9 30e9]
} -match nearEach -result {{9.5218 0.01} {9.5218 0.01} {21.5424 0.01} {9.5424 0.01}}

test order-2.3 {worst loss in both orders of a non-reciprocal file} -body {
    set data [oneway ma]
    list [meas::worst_loss $data 1 2 24e9 30e9] [meas::worst_loss $data 2 1 24e9 30e9]
} -match nearEach -result {{7.9588 1e-4} {26.0206 1e-4}}

test order-2.4 {isolation in both orders} -body {
    set data [oneway ma]
    list [meas::isolation $data 1 2 24e9 30e9] [meas::isolation $data 2 1 24e9 30e9]
} -match nearEach -result {{6.0206 1e-4} {19.1721 1e-4}}

test order-2.5 {loss at one frequency in both orders, on and between grid points} -body {
    set data [oneway ma]
    list [meas::loss_at $data 1 2 27e9] [meas::loss_at $data 2 1 27e9] \
        [meas::loss_at $data 1 2 29.5e9] [meas::loss_at $data 2 1 29.5e9]
} -match nearEach -result {{6.5580 1e-4} {21.9382 1e-4} {7.4473 1e-4} {19.5861 1e-4}}

test order-2.6 {return loss at each port} -body {
    set data [oneway ma]
    list [meas::return_loss $data 1 24e9 30e9] [meas::return_loss $data 2 24e9 30e9]
} -match nearEach -result {{13.1515 1e-4} {10.4576 1e-4}}

test order-2.7 {same network in DB with MHz and RI with kHz} -body {
    set figures {}
    foreach format {ma db ri} {
        set data [oneway $format]
        lappend figures [list [meas::worst_loss $data 1 2 24e9 30e9] \
            [meas::worst_loss $data 2 1 24e9 30e9] \
            [meas::return_loss $data 1 24e9 30e9] [meas::return_loss $data 2 24e9 30e9] \
            [meas::loss_at $data 1 2 27.3e9]]
    }
    set spread 0.0
    foreach a [lindex $figures 0] b [lindex $figures 1] c [lindex $figures 2] {
        set spread [expr {max($spread, abs($a - $b), abs($a - $c))}]
    }
    set spread
} -match near -result {0.0 1e-6}

test order-2.8 {the same port twice is not a transmission} -body {
    meas::worst_loss [oneway ma] 1 1 24e9 30e9
} -returnCodes error -match glob -result {*two different ports*}

test order-2.9 {port 3 of a 2-port fails} -body {
    meas::return_loss [oneway ma] 3 24e9 30e9
} -returnCodes error -match glob -result {*port must be 1 or 2*}

# TRUNCATED FILES
proc cutPad {name how} {
    set text [readText [padFile]]
    set lastLine [string last "\n" $text end-1]
    switch -- $how {
        row {set text [string range $text 0 $lastLine]}
        middle {set text [string range $text 0 $lastLine+40]}
        field {set text [string range [string trimright $text] 0 end-6]}
        header {set text [string range $text 0 [string first "\n 2.4" $text]]}
    }
    writeFile $name $text
}

test truncate-3.1 {Touchstone cut at a row boundary fails} -body {
    meas::read_s2p [cutPad cut_row.s2p row] 24e9 30e9 61
} -returnCodes error -match glob -result {*60 frequency rows, expected 61*}

test truncate-3.2 {Touchstone cut in the middle of a row fails} -body {
    meas::read_s2p [cutPad cut_middle.s2p middle] 24e9 30e9 61
} -returnCodes error -match glob -result {*truncated*}

test truncate-3.3 {Touchstone cut inside the last number fails} -body {
    meas::read_s2p [cutPad cut_field.s2p field] 24e9 30e9 61
} -returnCodes error -match glob -result {*truncated*}

test truncate-3.4 {Touchstone with the header only fails} -body {
    meas::read_s2p [cutPad cut_header.s2p header] 24e9 30e9 61
} -returnCodes error -match glob -result {*0 frequency rows*}

test truncate-3.5 {the cut file really lacks only the end of its last row} -body {
    set whole [readText [padFile]]
    set cut [readText [cutPad cut_field.s2p field]]
    list [string equal -length [string length $cut] $cut $whole] \
        [expr {[string length $whole] - [string length $cut] < 20}]
} -result {1 1}

# CENTRE FREQUENCY
# Loss rises 2 dB/GHz below 27 GHz and 0.5 dB/GHz above, so the 1 dB
# crossings are 26.5 and 29 GHz.
proc asymmetric {lowSlope highSlope} {
    set freqs {}
    set losses {}
    for {set i 0} {$i <= 80} {incr i} {
        set f [expr {24.0 + 0.075 * $i}]
        lappend freqs [expr {$f * 1e9}]
        lappend losses [expr {$f < 27.0 ? 1.0 + $lowSlope * (27.0 - $f) : 1.0 + $highSlope * ($f - 27.0)}]
    }
    list $freqs $losses
}

test centre-4.1 {centre of an asymmetric response} -body {
    meas::centre {*}[asymmetric 2.0 0.5]
} -match near -result {27.75e9 1e3}

test centre-4.2 {mirrored response moves the centre the other way} -body {
    meas::centre {*}[asymmetric 0.5 2.0]
} -match near -result {26.25e9 1e3}

test centre-4.3 {centre with a 0.5 dB rise} -body {
    meas::centre {*}[asymmetric 2.0 0.5] 0.5
} -match near -result {27.375e9 1e3}

test centre-4.4 {upper crossing beyond the sweep fails} -body {
    meas::centre {*}[asymmetric 2.0 0.5] 2.0
} -returnCodes error -match glob -result {*up to the sweep stop*}

test centre-4.5 {lower crossing beyond the sweep fails} -body {
    meas::centre {*}[asymmetric 0.5 2.0] 2.0
} -returnCodes error -match glob -result {*down to the sweep start*}

test centre-4.6 {centre frequency read from a Touchstone file} -body {
    lassign [asymmetric 2.0 0.5] freqs losses
    set text "# GHz S MA R 50\n"
    foreach f $freqs loss $losses {
        set magnitude [expr {pow(10.0, -$loss / 20.0)}]
        append text "[expr {$f / 1e9}] 0.1 0 $magnitude 30 $magnitude 30 0.1 0\n"
    }
    set data [meas::read_s2p [writeFile meas_centre.s2p $text] 24e9 30e9 81]
    meas::centre_freq $data 1 2
} -match near -result {27.75e9 1e3}

# TONES
set period [expr {1.0 / 27e9}]
set toneTimes [timeGrid 0.0 [expr {30 * $period}] [expr {$period / 40}] 11]

test tone-4.7 {amplitude and phase on a non-uniform grid} -body {
    set values [sample $toneTimes {
        expr {0.1 + 0.37 * cos(2 * $::pi * 27e9 * $t + 40.0 * $::pi / 180)
            + 0.05 * cos(4 * $::pi * 27e9 * $t)}
    }]
    meas::tone $toneTimes $values 27e9 [expr {5 * $period}] [expr {25 * $period}]
} -match nearEach -result {{0.37 0.002} {40.0 0.5}}

test tone-4.8 {negative phase keeps its sign} -body {
    set values [sample $toneTimes {expr {0.2 * sin(2 * $::pi * 27e9 * $t - 30.0 * $::pi / 180)}}]
    meas::tone $toneTimes $values 27e9 [expr {3 * $period}] [expr {13 * $period}]
} -match nearEach -result {{0.2 0.001} {-120.0 0.5}}

test tone-4.9 {window of a fractional number of periods fails} -body {
    meas::tone $toneTimes [sample $toneTimes {expr {cos(2 * $::pi * 27e9 * $t)}}] \
        27e9 0.0 [expr {10.5 * $period}]
} -returnCodes error -match glob -result {*not a whole number*}

test tone-4.10 {window past the record fails} -body {
    meas::tone $toneTimes [sample $toneTimes {expr {cos(2 * $::pi * 27e9 * $t)}}] \
        27e9 [expr {25 * $period}] [expr {35 * $period}]
} -returnCodes error -match glob -result {*not within the record*}

test power-4.11 {dBm of a peak amplitude into 50 ohm} -body {
    list [meas::dbm 1.0 50] [meas::dbm 0.1 50] [meas::dbm 1.0 100]
} -match nearEach -result {{10.0 1e-9} {-10.0 1e-9} {6.9897 1e-4}}

test power-4.12 {dBm of a measured 0 dBm tone} -body {
    set values [sample $toneTimes {expr {0.316228 * cos(2 * $::pi * 27e9 * $t + 1.0)}}]
    meas::dbm [lindex [meas::tone $toneTimes $values 27e9 0.0 [expr {20 * $period}]] 0] 50
} -match near -result {0.0 0.02}

test power-4.13 {zero amplitude has no dBm} -body {
    meas::dbm 0.0 50
} -returnCodes error -match glob -result {*must be positive*}

# ENVELOPE AND SETTLING
test envelope-4.14 {envelope of a tone that steps from 0.2 to 0.5} -body {
    set values [sample $toneTimes {
        expr {($t < 10 / 27e9 ? 0.2 : 0.5) * cos(2 * $::pi * 27e9 * $t)}
    }]
    set envelope [meas::envelope $toneTimes $values 27e9 2]
    list [llength $envelope] [lindex $envelope 0 1] [lindex $envelope 4 1] \
        [lindex $envelope 5 1] [lindex $envelope end 1] \
        [expr {[lindex $envelope 1 0] / $period}]
} -match nearEach -result {{15 0} {0.2 0.002} {0.2 0.002} {0.5 0.005} {0.5 0.005} {3.0 1e-6}}

# Envelope sampled every 10 ps from an edge at 1 ns: 1 - exp(-t/tau) rising,
# 1 + exp(-t/tau) falling, tau 1 ns. The 1 dB band is left for the last time
# tau ln(1 / (1 - 10^(-1/20))) = 2.2187 ns after a rising edge and
# tau ln(1 / (10^(1/20) - 1)) = 2.1036 ns after a falling one.
proc exponential {direction stop} {
    set envelope {}
    for {set i 0} {$i * 1e-11 <= $stop} {incr i} {
        set t [expr {$i * 1e-11}]
        set decay [expr {$t < 1e-9 ? 1.0 : exp(-($t - 1e-9) / 1e-9)}]
        lappend envelope [list $t [expr {$direction eq "rise" ? 1.0 - $decay : 1.0 + $decay}]]
    }
    return $envelope
}

test settling-4.15 {settling of a rising exponential} -body {
    meas::settling [exponential rise 20e-9] 1e-9 1.0 10
} -match near -result {2.2187e-9 0.005e-9}

test settling-4.16 {falling edge gives its own, different answer} -body {
    meas::settling [exponential fall 20e-9] 1e-9 1.0 10
} -match near -result {2.1036e-9 0.005e-9}

test settling-4.17 {time is counted from the edge given} -body {
    meas::settling [exponential rise 20e-9] 0.5e-9 1.0 10
} -match near -result {2.7187e-9 0.005e-9}

# Overshoot to 1.3 and back to 1.0: the envelope enters the 1 dB band at
# 1.186 ns, leaves it and comes back for good at 2.0933 ns.
test settling-4.18 {last exit, not first entry, after an overshoot} -body {
    set envelope {}
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$i * 1e-11}]
        if {$t < 0.5e-9} {
            set a 0.0
        } elseif {$t < 1.5e-9} {
            set a [expr {1.3 * ($t - 0.5e-9) / 1e-9}]
        } elseif {$t < 2.5e-9} {
            set a [expr {1.3 - 0.3 * ($t - 1.5e-9) / 1e-9}]
        } else {
            set a 1.0
        }
        lappend envelope [list $t $a]
    }
    meas::settling $envelope 0.5e-9 1.0 10
} -match near -result {1.5933e-9 0.001e-9}

test settling-4.19 {settling from an RF record, rising and falling} -body {
    set times [timeGrid 0.0 12e-9 [expr {$period / 32}] 5]
    set result {}
    foreach direction {rise fall} {
        set values [sample $times [format {
            set decay [expr {$t < 1e-9 ? 1.0 : exp(-($t - 1e-9) / 1e-9)}]
            expr {("%s" eq "rise" ? 1.0 - $decay : 1.0 + $decay) * 0.4 * cos(2 * $::pi * 27e9 * $t)}
        } $direction]]
        lappend result [meas::settling [meas::envelope $times $values 27e9] 1e-9 1.0 10]
    }
    set result
} -match nearEach -result {{2.2187e-9 0.02e-9} {2.1036e-9 0.02e-9}}

test settling-4.20 {record ending before the envelope settles fails} -body {
    meas::settling [exponential rise 3e-9] 1e-9 0.1 10
} -returnCodes error -match glob -result {*record ends*}

test settling-4.20b {record ending on a steep part of the edge fails} -body {
    meas::settling [exponential rise 1.5e-9] 1e-9 0.1 10
} -returnCodes error -match glob -result {*record ends*}

test settling-4.21 {envelope that never leaves the band fails} -body {
    set envelope {}
    for {set i 0} {$i < 100} {incr i} {
        lappend envelope [list [expr {$i * 1e-11}] 0.5]
    }
    meas::settling $envelope 1e-10 0.1 10
} -returnCodes error -match glob -result {*nothing settles*}

test settling-4.21b {excursions before the edge are not timed} -body {
    set envelope {}
    for {set i 0} {$i < 100} {incr i} {
        lappend envelope [list [expr {$i * 1e-11}] [expr {$i < 20 ? 0.1 : 0.5}]]
    }
    meas::settling $envelope 0.3e-9 0.1 10
} -returnCodes error -match glob -result {*nothing settles*}

# COMPRESSION
# Gain 15 dB up to -10 dBm in, then falling 0.5 dB per dB: P1dB is -8 dBm.
test p1db-4.22 {piecewise-linear compression} -body {
    set pin {}
    set pout {}
    for {set i 0} {$i < 16} {incr i} {
        set p [expr {-20.0 + 1.3 * $i}]
        lappend pin $p
        lappend pout [expr {$p + ($p < -10.0 ? 15.0 : 15.0 - 0.5 * ($p + 10.0))}]
    }
    meas::p1db $pin $pout
} -match near -result {-8.0 1e-9}

# Gain 20 - 10 log10(1 + 10^(Pin/10)) dB falls 1 dB at -5.868 dBm in.
test p1db-4.23 {smooth compression curve, 1 dB steps} -body {
    set pin {}
    set pout {}
    for {set p -30} {$p <= 5} {incr p} {
        lappend pin $p
        lappend pout [expr {$p + 20.0 - 10.0 * log10(1.0 + pow(10.0, $p / 10.0))}]
    }
    meas::p1db $pin $pout
} -match near -result {-5.868 0.03}

test p1db-4.24 {gain that never drops 1 dB fails} -body {
    meas::p1db {-20 -15 -10 -5 0} {-5 0 5 9.5 14.2}
} -returnCodes error -match glob -result {*never drops 1 dB*}

test p1db-4.25 {input powers out of order fail} -body {
    meas::p1db {-20 -15 -18 -5 0} {-5 0 5 10 15}
} -returnCodes error -match glob -result {*does not increase*}

# STRESS AND SUPPLY
test peak-4.26 {peak difference with an interpolated window end} -body {
    list [meas::peak_diff {0 1 2 3} {0 0 4 0} {0 0 0 0} 0.5 1.5] \
        [meas::peak_diff {0 1 2 3} {0 0 0 0} {0 0 4 0} 0.5 1.5] \
        [meas::peak_diff {0 1 2 3} {0 0 4 0} {0 0 0 0} 0 3]
} -result {2.0 2.0 4.0}

test peak-4.27 {peak of a differential sine ignores a spike outside the window} -body {
    set times [timeGrid 0.0 1e-9 1e-12 3]
    set a [sample $times {expr {$t > 0.95e-9 ? 5.0 : 0.5 * sin(2 * $::pi * 5e9 * $t)}}]
    set b [sample $times {expr {-0.3 * sin(2 * $::pi * 5e9 * $t)}}]
    meas::peak_diff $times $a $b 0.0 0.9e-9
} -match near -result {0.8 0.001}

test average-4.28 {average of a ramp over a non-uniform grid} -body {
    set times [timeGrid 0.0 4e-9 3e-11 9]
    set current [sample $times {expr {-1e-3 - 2e-3 * $t / 4e-9}}]
    list [meas::average $times $current 0.0 4e-9] [meas::average $times $current 0.0 2e-9]
} -match nearEach -result {{-2e-3 1e-12} {-1.5e-3 1e-12}}

# NGSPICE TRANSIENT OUTPUT
# 1 GHz, 1 V sine into R = 1 kohm, C = 0.1 pF: v(b) is 0.84673 V at
# -122.142 degrees, v(a) - v(b) is 0.53202 V.
proc tran {name vectors layout} {
    meas::read_wrdata [file join [simulate meas_tran.sp] $name] $vectors 5e-9 $layout
}

test wrdata-4.29 {paired and single layouts hold the same data} -body {
    set paired [tran tran_paired.txt 3 paired]
    set single [tran tran_single.txt 3 single]
    list [expr {[dict get $paired time] eq [dict get $single time]}] \
        [expr {[dict get $paired vectors] eq [dict get $single vectors]}] \
        [llength [dict get $paired vectors]] [dict get $paired names]
} -result {1 1 3 {}}

test wrdata-4.30 {header names in both layouts} -body {
    list [dict get [tran tran_names.txt 3 single] names] \
        [dict get [tran tran_paired_names.txt 3 paired] names]
} -result {{v(a) v(b) i(v1)} {v(a) v(b) i(v1)}}

test wrdata-4.31 {tones of the RC low-pass} -body {
    set data [tran tran_paired.txt 3 paired]
    set times [dict get $data time]
    lassign [dict get $data vectors] a b
    concat [meas::tone $times $a 1e9 2e-9 5e-9] [meas::tone $times $b 1e9 2e-9 5e-9] \
        [meas::peak_diff $times $a $b 2e-9 5e-9]
} -match nearEach -result {{1.0 0.002} {-90.0 0.5} {0.84673 0.002} {-122.142 0.5} {0.53202 0.002}}

test wrdata-4.32 {paired file read as single fails} -body {
    tran tran_paired.txt 3 single
} -returnCodes error -match glob -result {*6 columns, expected 4*}

proc cutTran {name how} {
    set text [readText [file join [simulate meas_tran.sp] tran_paired.txt]]
    set lastLine [string last "\n" $text end-1]
    switch -- $how {
        middle {set text [string range $text 0 $lastLine+30]}
        field {set text [string range [string trimright $text] 0 end-4]}
        row {
            set lines [split [string trimright $text \n] \n]
            set text [join [lrange $lines 0 [expr {[llength $lines] * 3 / 4}]] \n]\n
        }
    }
    writeFile $name $text
}

test wrdata-3.6 {wrdata cut in the middle of a row fails} -body {
    meas::read_wrdata [cutTran cut_middle.txt middle] 3 5e-9
} -returnCodes error -match glob -result {*truncated*}

test wrdata-3.7 {wrdata cut inside the last number fails} -body {
    meas::read_wrdata [cutTran cut_field.txt field] 3 5e-9
} -returnCodes error -match glob -result {*truncated*}

test wrdata-3.8 {wrdata cut at a row boundary fails on its stop time} -body {
    meas::read_wrdata [cutTran cut_row.txt row] 3 5e-9
} -returnCodes error -match glob -result {*truncated: the record ends at*}

test wrdata-3.9 {the whole record reaches its stop time} -body {
    expr {[lindex [dict get [meas::read_wrdata [cutTran whole.txt none] 3 5e-9] time] end] == 5e-9}
} -result 1

# CODES
test code-5.1 {best code at the first code} -body {
    meas::best_code {0 1.5 1 1.8 2 2.0 3 2.4 4 3.0}
} -result 0

test code-5.2 {best code at the last code} -body {
    meas::best_code {0 3.0 1 2.4 2 2.0 3 1.8 4 1.5}
} -result 4

test code-5.3 {a tie goes to the lower code, in either order} -body {
    list [meas::best_code {3 1.5 7 1.5 5 2.0}] [meas::best_code {7 1.5 3 1.5 5 2.0}]
} -result {3 3}

test code-5.4 {contrast is the smaller increase, either side} -body {
    list [meas::code_contrast {2 4.0 3 3.0 4 2.0 5 1.5 6 2.0 7 3.0 8 6.0}] \
        [meas::code_contrast {2 6.0 3 3.0 4 2.0 5 1.5 6 2.0 7 3.0 8 4.0}]
} -match nearEach -result {{2.5 1e-12} {2.5 1e-12}}

test code-5.5 {contrast picks the other side when it is smaller} -body {
    list [meas::code_contrast {2 9.0 5 1.5 8 3.5}] [meas::code_contrast {2 3.5 5 1.5 8 9.0}]
} -match nearEach -result {{2.0 1e-12} {2.0 1e-12}}

test code-5.6 {contrast at the edge uses the one neighbour there is} -body {
    list [meas::code_contrast {0 1.0 1 1.2 2 1.4 3 4.0}] \
        [meas::code_contrast {0 4.0 1 1.4 2 1.2 3 1.0}]
} -match nearEach -result {{3.0 1e-12} {3.0 1e-12}}

test code-5.7 {contrast without a neighbour at 3 codes fails} -body {
    meas::code_contrast {4 1.0 5 1.2 6 1.4}
} -returnCodes error -match glob -result {*neither code*}

test code-5.8 {code error in both orders} -body {
    list [meas::code_error 3 7] [meas::code_error 7 3] [meas::code_error 010 8]
} -result {4 4 2}

test code-5.9 {non-integer code fails} -body {
    meas::best_code {1 1.0 1.5 0.5}
} -returnCodes error -match glob -result {*not an integer*}

# WORST OVER PART OF THE BAND
test worst-5.10 {worst loss at the top of a band, then at the bottom} -body {
    set data [oneway ma]
    list [meas::worst_loss $data 1 2 24e9 29e9] [meas::worst_loss $data 2 1 25e9 30e9]
} -match nearEach -result {{6.9357 1e-4} {24.4370 1e-4}}

test worst-5.11 {isolation at the bottom of a band, then at the top} -body {
    set data [oneway ma]
    list [meas::isolation $data 1 2 25e9 30e9] [meas::isolation $data 2 1 24e9 29e9]
} -match nearEach -result {{6.1961 1e-4} {20.0 1e-4}}

# MISSING OR GARBLED INPUT
proc editPad {name from to} {
    set text [readText [padFile]]
    set at [string first $from $text]
    if {$at < 0} {
        error "\"$from\" not found in the pad file"
    }
    writeFile $name [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

test garbled-6.1 {missing Touchstone file fails} -body {
    meas::read_s2p [file join $scratch nothing.s2p] 24e9 30e9 61
} -returnCodes error -match glob -result {*cannot open*}

test garbled-6.2 {empty Touchstone file fails} -body {
    meas::read_s2p [writeFile empty.s2p ""] 24e9 30e9 61
} -returnCodes error -match glob -result {*is empty*}

test garbled-6.3 {non-numeric field fails} -body {
    meas::read_s2p [editPad letter.s2p " 2.700000e+10  " " 2.7OOOOOe+10  "] 24e9 30e9 61
} -returnCodes error -match glob -result {*not a number*}

test garbled-6.4 {NaN from a failed simulation fails} -body {
    meas::read_s2p [editPad nan.s2p " 2.700000e+10  " " nan  "] 24e9 30e9 61
} -returnCodes error -match glob -result {*not a number*}

test garbled-6.5 {row with a missing column fails} -body {
    set text [readText [padFile]]
    set start [string first "\n 2.500000e+10" $text]
    set end [string first "\n" $text $start+1]
    set row [string range $text $start $end-1]
    writeFile short.s2p [string replace $text $start $end-1 "\n[join [lrange $row 0 end-1]]"]
    meas::read_s2p [file join $scratch short.s2p] 24e9 30e9 61
} -returnCodes error -match glob -result {*8 fields, a 2-port row has 9*}

test garbled-6.6 {missing option line fails} -body {
    meas::read_s2p [editPad nooption.s2p "# Hz S RI R 50" ""] 24e9 30e9 61
} -returnCodes error -match glob -result {*before the option line*}

test garbled-6.7 {Z parameters fail} -body {
    meas::read_s2p [editPad zparam.s2p "# Hz S RI" "# Hz Z RI"] 24e9 30e9 61
} -returnCodes error -match glob -result {*only S parameters*}

test garbled-6.8 {unknown option fails} -body {
    meas::read_s2p [editPad unknown.s2p "# Hz S RI" "# Hz S XY"] 24e9 30e9 61
} -returnCodes error -match glob -result {*unknown option*}

test garbled-6.9 {a second option line fails} -body {
    meas::read_s2p [editPad second.s2p "# Hz S RI R 50" "# Hz S RI R 50\n# GHz S MA R 50"] \
        24e9 30e9 61
} -returnCodes error -match glob -result {*second option line*}

test garbled-6.10 {option line with every field left at its default} -body {
    set text [readText [file join $cases meas_oneway_ma.s2p]]
    set data [meas::read_s2p [writeFile bare.s2p [string map {"# GHz S MA R 50" "#"} $text]] \
        24e9 30e9 7]
    meas::worst_loss $data 1 2 24e9 30e9
} -match near -result {7.9588 1e-4}

test garbled-6.11 {exactly zero reflection has no return loss} -body {
    set data [meas::read_s2p [writeFile zero.s2p "# GHz S RI R 50\n24 0 0 0.5 0 0.5 0 0 0\n30 0 0 0.5 0 0.5 0 0 0\n"] 24e9 30e9 2]
    meas::return_loss $data 1 24e9 30e9
} -returnCodes error -match glob -result {*unbounded*}

test garbled-6.12 {missing wrdata file fails} -body {
    meas::read_wrdata [file join $scratch nothing.txt] 3 1e-12
} -returnCodes error -match glob -result {*cannot open*}

test garbled-6.13 {non-numeric wrdata value fails} -body {
    meas::read_wrdata [writeFile letter.txt " 0 1 0 2\n 1e-12 x 1e-12 3\n"] 2 1e-12
} -returnCodes error -match glob -result {*not a number*}

test garbled-6.14 {time that goes back fails} -body {
    meas::read_wrdata [writeFile back.txt " 0 1 0 2\n 2e-12 1 2e-12 3\n 1e-12 1 1e-12 3\n"] 2 2e-12
} -returnCodes error -match glob -result {*does not increase*}

test garbled-6.15 {time columns that disagree fail} -body {
    meas::read_wrdata [writeFile disagree.txt " 0 1 0 2\n 1e-12 1 2e-12 3\n"] 2 1e-12
} -returnCodes error -match glob -result {*time columns disagree*}

test garbled-6.16 {wrdata with one row fails} -body {
    meas::read_wrdata [writeFile onerow.txt " 0 1 0 2\n"] 2 0
} -returnCodes error -match glob -result {*at least 2*}

test garbled-6.17 {unknown layout fails} -body {
    meas::read_wrdata [writeFile layout.txt " 0 1 0 2\n 1e-12 1 1e-12 3\n"] 2 1e-12 pairs
} -returnCodes error -match glob -result {*paired or single*}

test garbled-6.18 {lists of unequal length fail} -body {
    meas::average {0 1 2} {1 2} 0 1
} -returnCodes error -match glob -result {*3 times but 2 values*}

test garbled-6.19 {a figure that is not a number is not printed} -body {
    meas::print loss NaN
} -returnCodes error -match glob -result {*finite number*}

test print-6.20 {figures print as name = number} -body {
    meas::print loss 6.0000022
    meas::print code 5
} -output "loss = 6.000002\ncode = 5\n"

# PEER CHECK
proc figures {file name args} {
    global root
    set output [exec [info nameofexecutable] [file join $root meas s2p_figures.tcl] $file {*}$args]
    writeFile $name "$output\n"
}

proc peer {file figures args} {
    global root python
    exec $python [file join $root tests peer skrf_peer.py] $file $figures {*}$args 2>@1
}

test peer-1.10 {scikit-rf agrees on the pad} -body {
    peer [padFile] [figures [padFile] pad_figures.txt -grid {24e9 30e9 61}]
} -match glob -result {*peer: 4 agree, 0 disagree}

test peer-2.10 {scikit-rf agrees on the non-reciprocal file, port 2 to 1} -body {
    set file [file join $cases meas_oneway_db.s2p]
    peer $file [figures $file oneway_figures.txt -grid {24e9 30e9 7} -in 2 -out 1 -freq 27.3e9] \
        --in 2 --out 1 --freq 27.3e9
} -match glob -result {*peer: 4 agree, 0 disagree}

test peer-2.11 {scikit-rf agrees on the pad and series resistor} -body {
    set file [file join [simulate pad_series.sp] pad_series.s2p]
    peer $file [figures $file series_figures.txt -grid {24e9 30e9 61}]
} -match glob -result {*peer: 4 agree, 0 disagree}

test peer-6.21 {peer check fails on a figure 0.05 dB off} -body {
    set text [readText [figures [padFile] off_figures.txt -grid {24e9 30e9 61}]]
    regexp {worst_loss = (\S+)} $text -> value
    set text [regsub {worst_loss = \S+} $text "worst_loss = [expr {$value + 0.05}]"]
    peer [padFile] [writeFile off_figures.txt $text]
} -returnCodes error -match glob -result {*worst_loss*MISMATCH*}

test peer-6.22 {peer check fails on a missing figure} -body {
    peer [padFile] [writeFile few_figures.txt "worst_loss = 6.0\n"]
} -returnCodes error -match glob -result {*loss_at_freq: missing from*}

file delete -force $scratch
cleanupTests
