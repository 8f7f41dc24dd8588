namespace eval ::meas {}

# READ
# Output of ngspice wrdata holding the given number of vectors. The layout
# is paired (a time column before every vector, the default) or single (one
# time column first, from "set wr_singlescale"). A header row from
# "set wr_vecnames" is accepted. A record cut at a row boundary still parses,
# so the last time must reach the stop time that the deck asked for. Returns
# a dict with time, vectors (one value list per vector) and names (empty
# without a header).
proc ::meas::read_wrdata {path vectors stop {layout paired}} {
    set vectors [Count $vectors "number of vectors"]
    set stop [Real $stop "stop time"]
    switch -- $layout {
        paired {
            set columns [expr {2 * $vectors}]
            set timeColumns {}
            for {set k 0} {$k < $columns} {incr k 2} {
                lappend timeColumns $k
            }
        }
        single {
            set columns [expr {$vectors + 1}]
            set timeColumns 0
        }
        default {
            Fail "layout must be paired or single, got \"$layout\""
        }
    }

    set text [ReadText $path "wrdata file"]

    set lines [split [string range $text 0 end-1] \n]
    set names {}
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lindex $first 0]] eq "time"} {
        if {[llength $first] != $columns} {
            Fail "$path line 1: header has [llength $first] names, expected $columns"
        }
        for {set k 0} {$k < $columns} {incr k} {
            if {$k ni $timeColumns} {
                lappend names [lindex $first $k]
            }
        }
        set lines [lrange $lines 1 end]
        set number 1
    } else {
        set number 0
    }

    for {set k 0} {$k < $vectors} {incr k} {
        set data($k) {}
    }
    set times {}
    set previous {}
    foreach line $lines {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            Fail "$where: [llength $fields] columns, expected $columns"
        }
        set values {}
        foreach field $fields {
            lappend values [Field $field $where]
        }

        set time [lindex $values 0]
        foreach k $timeColumns {
            set other [lindex $values $k]
            if {abs($other - $time) > 1e-9 * abs($time)} {
                Fail "$where: time columns disagree ($time and $other)"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            Fail "$where: time $time does not increase (previous $previous)"
        }
        set previous $time
        lappend times $time

        set k 0
        for {set column 0} {$column < $columns} {incr column} {
            if {$column ni $timeColumns} {
                lappend data($k) [lindex $values $column]
                incr k
            }
        }
    }
    if {[llength $times] < 2} {
        Fail "$path holds [llength $times] time points, at least 2 are needed"
    }
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        Fail "$path is truncated: the record ends at [lindex $times end] s, before the stop time $stop s"
    }

    set result {}
    for {set k 0} {$k < $vectors} {incr k} {
        lappend result $data($k)
    }
    dict create time $times vectors $result names $names
}

# SERIES AND WINDOWS
proc ::meas::Series {times values} {
    set times [Reals $times "times" 2]
    set values [Reals $values "values" 2]
    if {[llength $times] != [llength $values]} {
        Fail "[llength $times] times but [llength $values] values"
    }
    set previous {}
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            Fail "time $time does not increase (previous $previous)"
        }
        set previous $time
    }
    list $times $values
}

# Samples of [t0, t1] with values at both ends interpolated
proc ::meas::Window {times values t0 t1} {
    set t0 [Real $t0 "window start"]
    set t1 [Real $t1 "window end"]
    if {$t1 <= $t0} {
        Fail "window end $t1 is not after window start $t0"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set tolerance [expr {1e-9 * ($last - $first)}]
    if {$t0 < $first - $tolerance || $t1 > $last + $tolerance} {
        Fail "window $t0 to $t1 s is not within the record $first to $last s"
    }
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    set start [expr {[Bisect $times $t0] + 1}]
    set end [Bisect $times $t1]
    if {[lindex $times $end] == $t1} {
        incr end -1
    }
    set windowTimes [list $t0 {*}[lrange $times $start $end] $t1]
    set windowValues [list [Interp $times $values $t0] {*}[lrange $values $start $end] \
        [Interp $times $values $t1]]
    list $windowTimes $windowValues
}

proc ::meas::Trapz {times values} {
    set sum 0.0
    set previousTime {}
    foreach time $times value $values {
        if {$previousTime ne ""} {
            set sum [expr {$sum + 0.5 * ($time - $previousTime) * ($value + $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $sum
}

# TONE
# Amplitude and phase (degrees) of v = A cos(2 pi f t + phase), with t the
# absolute time, by correlation over a whole number of periods
proc ::meas::tone {times values freq t0 t1} {
    lassign [Series $times $values] times values
    set freq [Real $freq "frequency"]
    if {$freq <= 0.0} {
        Fail "frequency must be positive, got $freq"
    }
    set periods [expr {([Real $t1 "window end"] - [Real $t0 "window start"]) * $freq}]
    if {round($periods) < 1 || abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        Fail "window $t0 to $t1 s holds $periods periods of $freq Hz, not a whole number"
    }
    Tone $times $values $freq $t0 $t1
}

proc ::meas::Tone {times values freq t0 t1} {
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set inPhase 0.0
    set quadrature 0.0
    set previousTime {}
    foreach time $windowTimes value $windowValues {
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {$value * sin($omega * $time)}]
        if {$previousTime ne ""} {
            set half [expr {0.5 * ($time - $previousTime)}]
            set inPhase [expr {$inPhase + $half * ($c + $previousC)}]
            set quadrature [expr {$quadrature + $half * ($s + $previousS)}]
        }
        set previousTime $time
        set previousC $c
        set previousS $s
    }
    set span [expr {$t1 - $t0}]
    set amplitude [expr {2.0 * hypot($inPhase, $quadrature) / $span}]
    set phase [expr {atan2(-$quadrature, $inPhase) * 180.0 / acos(-1.0)}]
    list $amplitude $phase
}

# ENVELOPE
# Tone amplitude in consecutive windows of the given number of periods from
# start (default the first sample). Returns a list of {window_centre amplitude}.
proc ::meas::envelope {times values freq {periods 1} {start {}}} {
    lassign [Series $times $values] times values
    set freq [Real $freq "frequency"]
    if {$freq <= 0.0} {
        Fail "frequency must be positive, got $freq"
    }
    set periods [Count $periods "periods per window"]
    if {$start eq ""} {
        set start [lindex $times 0]
    }
    set start [Real $start "envelope start"]
    set length [expr {$periods / $freq}]
    set last [lindex $times end]
    set tolerance [expr {1e-9 * ($last - [lindex $times 0])}]

    set result {}
    for {set k 0} {1} {incr k} {
        set t0 [expr {$start + $k * $length}]
        set t1 [expr {$t0 + $length}]
        if {$t1 > $last + $tolerance} {
            break
        }
        lappend result [list [expr {$t0 + 0.5 * $length}] \
            [lindex [Tone $times $values $freq $t0 $t1] 0]]
    }
    if {![llength $result]} {
        Fail "record from $start to $last s is shorter than one window of $periods periods"
    }
    return $result
}

# SETTLING
# Time from the edge to the last exit of the envelope from +/- db around its
# final value (mean of the last count windows), interpolated to the band edge.
proc ::meas::settling {envelope tedge db count} {
    set tedge [Real $tedge "edge time"]
    set db [Real $db "band"]
    set count [Count $count "final windows"]
    if {$db <= 0.0} {
        Fail "band must be positive, got $db dB"
    }
    set times {}
    set amplitudes {}
    foreach point $envelope {
        if {[llength $point] != 2} {
            Fail "envelope point \"$point\" is not {time amplitude}"
        }
        lappend times [Real [lindex $point 0] "envelope time"]
        lappend amplitudes [Real [lindex $point 1] "envelope amplitude"]
    }
    set size [llength $amplitudes]
    if {$size < $count + 1} {
        Fail "envelope has $size windows, at least [expr {$count + 1}] are needed"
    }

    set final [Mean [lrange $amplitudes end-[expr {$count - 1}] end]]
    if {$final <= 0.0} {
        Fail "final envelope value is $final, a dB band needs a positive value"
    }

    # Drift check: a record cut off while the envelope still creeps would
    # otherwise take a moving value as final. The count windows before the
    # last count must agree with them to a quarter of the band.
    if {$size >= 2 * $count} {
        set before [Mean [lrange $amplitudes end-[expr {2 * $count - 1}] end-$count]]
        if {$before <= 0.0 || abs(20.0 * log10($before / $final)) > $db / 4.0} {
            Fail "record ends while the envelope still drifts ([format %.3g $before] then [format %.3g $final]), it has not settled"
        }
    } else {
        Fail "envelope has $size windows, [expr {2 * $count}] are needed to check that it has settled"
    }
    set low [expr {$final * pow(10.0, -$db / 20.0)}]
    set high [expr {$final * pow(10.0, $db / 20.0)}]

    set after 0
    set exit -1
    for {set i 0} {$i < $size} {incr i} {
        if {[lindex $times $i] < $tedge} {
            continue
        }
        incr after
        set amplitude [lindex $amplitudes $i]
        if {$amplitude < $low || $amplitude > $high} {
            set exit $i
        }
    }
    if {!$after} {
        Fail "no envelope window after the edge at $tedge s"
    }
    if {$exit < 0} {
        Fail "envelope stays within +/- $db dB of $final from the edge at $tedge s on, nothing settles"
    }
    set inside [expr {$size - 1 - $exit}]
    if {$inside < $count} {
        Fail "record ends $inside windows after the envelope last left the +/- $db dB band, $count are needed"
    }

    set outside [lindex $amplitudes $exit]
    set edge [expr {$outside > $high ? $high : $low}]
    set t0 [lindex $times $exit]
    set t1 [lindex $times $exit+1]
    set a1 [lindex $amplitudes $exit+1]
    set crossing [expr {$t0 + ($outside - $edge) * ($t1 - $t0) / ($outside - $a1)}]
    expr {$crossing - $tedge}
}

# COMPRESSION
# Input-referred 1 dB compression point. The small-signal gain is the mean
# over the lowest count steps.
proc ::meas::p1db {pin pout {count 3}} {
    set count [Count $count "small-signal steps"]
    set pin [Reals $pin "input powers" [expr {$count + 1}]]
    set pout [Reals $pout "output powers" [expr {$count + 1}]]
    if {[llength $pin] != [llength $pout]} {
        Fail "[llength $pin] input powers but [llength $pout] output powers"
    }
    set gains {}
    set previous {}
    foreach in $pin out $pout {
        if {$previous ne "" && $in <= $previous} {
            Fail "input power $in dBm does not increase (previous $previous dBm)"
        }
        set previous $in
        lappend gains [expr {$out - $in}]
    }
    set target [expr {[Mean [lrange $gains 0 $count-1]] - 1.0}]

    for {set i 1} {$i < [llength $gains]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain > $target} {
            continue
        }
        if {$i < $count} {
            Fail "gain drops 1 dB within the lowest $count steps, start the sweep lower"
        }
        set before [lindex $gains $i-1]
        set p0 [lindex $pin $i-1]
        set p1 [lindex $pin $i]
        return [expr {$p0 + ($before - $target) * ($p1 - $p0) / ($before - $gain)}]
    }
    Fail "gain never drops 1 dB up to [lindex $pin end] dBm input"
}

# POWER
# Peak amplitude (V) into a resistance, in dBm
proc ::meas::dbm {amplitude resistance} {
    set amplitude [Real $amplitude "amplitude"]
    set resistance [Real $resistance "resistance"]
    if {$amplitude <= 0.0 || $resistance <= 0.0} {
        Fail "amplitude ($amplitude) and resistance ($resistance) must be positive"
    }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}
}

# STRESS AND SUPPLY
proc ::meas::peak_diff {times a b t0 t1} {
    lassign [Series $times $a] times a
    lassign [Series $times $b] times b
    lassign [Window $times $a $t0 $t1] windowTimes windowA
    lassign [Window $times $b $t0 $t1] windowTimes windowB
    set peak 0.0
    foreach x $windowA y $windowB {
        set peak [expr {max($peak, abs($x - $y))}]
    }
    return $peak
}

proc ::meas::average {times values t0 t1} {
    lassign [Series $times $values] times values
    lassign [Window $times $values $t0 $t1] windowTimes windowValues
    expr {[Trapz $windowTimes $windowValues] / ([lindex $windowTimes end] - [lindex $windowTimes 0])}
}
