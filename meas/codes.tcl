namespace eval ::meas {}

# Decimal integer, so that 010 is ten and not eight
proc ::meas::Code {text} {
    if {![regexp {^[-+]?[0-9]+$} $text] || [scan $text %d number] != 1} {
        Fail "code \"$text\" is not an integer"
    }
    return $number
}

# Checks a dict of code -> loss (dB) and returns it with integer keys
proc ::meas::Codes {losses} {
    if {[catch {dict size $losses} size] || $size == 0} {
        Fail "no codes given (expected a dict of code -> loss)"
    }
    set result {}
    dict for {code loss} $losses {
        set number [Code $code]
        if {[dict exists $result $number]} {
            Fail "code $number is given twice"
        }
        dict set result $number [Real $loss "loss of code $code"]
    }
    return $result
}

# Code of least loss. Equal losses go to the lower code.
proc ::meas::best_code {losses} {
    set losses [Codes $losses]
    set best {}
    foreach code [lsort -integer [dict keys $losses]] {
        if {$best eq "" || [dict get $losses $code] < [dict get $losses $best]} {
            set best $code
        }
    }
    return $best
}

# Smaller of the loss increases at best - step and best + step, over the
# neighbours that exist
proc ::meas::code_contrast {losses {step 3}} {
    set losses [Codes $losses]
    set step [Count $step "code step"]
    set best [best_code $losses]
    set increases {}
    foreach code [list [expr {$best - $step}] [expr {$best + $step}]] {
        if {[dict exists $losses $code]} {
            lappend increases [expr {[dict get $losses $code] - [dict get $losses $best]}]
        }
    }
    if {![llength $increases]} {
        Fail "neither code [expr {$best - $step}] nor [expr {$best + $step}] exists around best code $best"
    }
    tcl::mathfunc::min {*}$increases
}

proc ::meas::code_error {a b} {
    expr {abs([Code $a] - [Code $b])}
}
