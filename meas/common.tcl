namespace eval ::meas {
    namespace export {[a-z]*}
}

# ERRORS
proc ::meas::Fail {message} {
    return -code error -level 2 -errorcode {MEAS FAIL} "meas: $message"
}

# NUMBERS
proc ::meas::Finite {value} {
    expr {$value == $value && abs($value) <= 1.7976931348623157e308}
}

# Field from a data file. Decimal only, so that NaN, Inf, hex and octal
# spellings are refused rather than read with a surprising value.
proc ::meas::Field {text what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
            || [scan $text %lf value] != 1 || ![Finite $value]} {
        Fail "$what is not a number: \"$text\""
    }
    return $value
}

# Argument given by a caller
proc ::meas::Real {value what} {
    if {![string is double -strict $value] || ![Finite $value]} {
        Fail "$what must be a finite number, got \"$value\""
    }
    return [expr {double($value)}]
}

proc ::meas::Count {value what {least 1}} {
    if {![regexp {^[+]?[0-9]+$} $value] || [scan $value %d number] != 1 || $number < $least} {
        Fail "$what must be an integer of at least $least, got \"$value\""
    }
    return $number
}

proc ::meas::Reals {values what {least 1}} {
    if {[catch {llength $values} length] || $length < $least} {
        Fail "$what needs at least $least values"
    }
    set result {}
    foreach value $values {
        lappend result [Real $value "each of $what"]
    }
    return $result
}

# Returns the last index i with xs(i) <= x, with xs sorted and xs(0) <= x.
proc ::meas::Bisect {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc ::meas::Interp {xs ys x} {
    set i [Bisect $xs $x]
    if {$i >= [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

proc ::meas::Mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# REPORT
proc ::meas::print {name value {channel stdout}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        Fail "figure name \"$name\" is not a plain identifier"
    }
    set value [Real $value "figure $name"]
    puts $channel "$name = [format %.7g $value]"
}

# Whole text of an output file. ngspice ends every row with a newline, so a
# missing one means the last row was cut and its last field may still read as
# a shorter number.
proc ::meas::ReadText {path what} {
    if {[catch {open $path r} channel]} {
        Fail "cannot open $what \"$path\": $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {$text eq ""} {
        Fail "$path is empty"
    }
    if {[string index $text end] ne "\n"} {
        Fail "$path: last line has no line end (truncated file)"
    }
    return $text
}

