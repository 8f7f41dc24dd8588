namespace eval ::model {
    namespace export {[a-z]*}
}
package require zaptrel::meas

# COMPLEX NUMBERS
# A complex value is a list {re im}.
proc ::model::Complex {value what} {
    if {[catch {llength $value} length] || $length != 2} {
        meas::Fail "$what must be a complex pair {re im}, got \"$value\""
    }
    lassign $value re im
    list [meas::Real $re "real part of $what"] [meas::Real $im "imaginary part of $what"]
}

proc ::model::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        meas::Fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::model::cinv {a} {
    cdiv {1.0 0.0} $a
}

# RECORDS
# Complex pairs at one frequency from a wrdata record with a single scale,
# each pair taken from two neighbouring columns (real, imaginary).
proc ::model::read_pairs {path columns stop freq} {
    set columns [meas::Count $columns "number of columns"]
    if {$columns % 2} {
        meas::Fail "$path: $columns columns do not make complex pairs"
    }
    set record [meas::read_wrdata $path $columns $stop single]
    set row -1
    foreach point [dict get $record time] {
        incr row
        if {abs($point - $freq) <= 1e-6 * abs($freq)} {
            set pairs {}
            foreach {re im} [lmap vector [dict get $record vectors] {lindex $vector $row}] {
                lappend pairs [list $re $im]
            }
            return $pairs
        }
    }
    meas::Fail "$path holds no point at $freq Hz"
}

# ELEMENTS
# Capacitance and parallel resistance of an admittance. A conductance that
# is not positive has no resistance and fails.
proc ::model::parallel_rc {y omega what} {
    lassign [Complex $y $what] g b
    if {$g <= 0.0} {
        meas::Fail "$what has conductance $g S, so no parallel loss resistance"
    }
    dict create c [expr {$b / $omega}] r [expr {1.0 / $g}]
}

# Capacitance and series resistance of an admittance
proc ::model::series_rc {y omega what} {
    lassign [cinv [Complex $y $what]] r x
    if {$x >= 0.0} {
        meas::Fail "$what is not capacitive (reactance $x ohm)"
    }
    dict create c [expr {-1.0 / ($omega * $x)}] r $r
}

# SHUNT
# Two-port admittances of a cell between rf (1) and acg (2), both against
# vss, with the bank's branches at code 0 already known. The capacitance
# between the ports, -Y21, is Coff. The RF card puts the off device's loss
# through its gate and substrate, which gives -Y21 a small negative
# conductance, so the loss is taken from Y11 instead, with acg held, and
# given to the shunt as a resistance from rf to the body. Y11 less the
# shunt and the bank branches leaves cpar, rf to vss. On, Ron is the
# inverse of the conductance of -Y21.
proc ::model::shunt {y11_off y21_off y21_on branches omega} {
    set y11_off [Complex $y11_off "Y11 off"]
    set y21_off [Complex $y21_off "Y21 off"]
    set branches [Complex $branches "bank branch admittance"]
    set coff [expr {-[lindex $y21_off 1] / $omega}]
    if {$coff <= 0.0} {
        meas::Fail "off shunt capacitance $coff F is not positive"
    }
    set g [expr {[lindex $y11_off 0] - [lindex $branches 0]}]
    if {$g <= 0.0} {
        meas::Fail "off cell conductance less the bank is $g S, so no off-state loss resistance"
    }
    set cpar [expr {([lindex $y11_off 1] - [lindex $branches 1]) / $omega - $coff}]
    lassign [cmul {-1.0 0.0} [Complex $y21_on "Y21 on"]] g_on b_on
    if {$g_on <= 0.0} {
        meas::Fail "on shunt admittance has conductance $g_on S"
    }
    dict create coff $coff roff [expr {1.0 / $g}] ron [expr {1.0 / $g_on}] cpar $cpar
}

# ACG CAPACITOR
# The branch from acg to vss is what Y22 leaves beside the shunt's Coff.
proc ::model::acg_branch {y22 shunt omega} {
    set yshunt [list 0.0 [expr {$omega * [dict get $shunt coff]}]]
    set branch [series_rc [csub [Complex $y22 "Y22"] $yshunt] $omega "acg branch"]
    dict create cacg [dict get $branch c] racg [dict get $branch r]
}

# BANK BIT
# step: the change of Y11 when the bit turns on; off and on: the voltage of
# the bit's switch node (x0..x2) per volt at rf, bit off and on. The current
# into the branch is Ycap (1 - v) = Yswitch v, which gives the branch
# capacitor (with any direct coupling from rf to the switch node) and the
# switch in both states. The capacitor's series resistance goes to the
# switch, which leaves an ideal capacitor as the model's.
proc ::model::bank_bit {step off on omega} {
    set step [Complex $step "bank step"]
    set off [Complex $off "switch node voltage, bit off"]
    set on [Complex $on "switch node voltage, bit on"]
    set swing [csub $off $on]
    if {hypot([lindex $swing 0], [lindex $swing 1]) < 1e-6} {
        meas::Fail "the switch node does not move when the bit turns on"
    }
    set ycap [cdiv $step $swing]
    set capacitor [series_rc $ycap $omega "bank capacitor"]
    set esr [dict get $capacitor r]
    set zcap [cinv $ycap]
    set zon [cdiv [cmul $zcap $on] [csub {1.0 0.0} $on]]
    set zoff [cdiv [cmul $zcap $off] [csub {1.0 0.0} $off]]
    set ron [expr {[lindex $zon 0] + $esr}]
    if {$ron <= 0.0} {
        meas::Fail "bank switch on resistance $ron ohm is not positive"
    }
    set switch_off [parallel_rc [cinv [cadd $zoff [list $esr 0.0]]] $omega "off bank switch"]
    dict create c [dict get $capacitor c] ron $ron \
        coff [dict get $switch_off c] roff [dict get $switch_off r]
}

# Admittance of one model branch: capacitor c in series with a switch, on
# (Ron) or off (Coff with roff in parallel)
proc ::model::branch_admittance {c switch omega} {
    set zcap [list 0.0 [expr {-1.0 / ($omega * $c)}]]
    if {[dict exists $switch ron]} {
        set zswitch [list [dict get $switch ron] 0.0]
    } else {
        set zswitch [cinv [list [expr {1.0 / [dict get $switch roff]}] \
            [expr {$omega * [dict get $switch coff]}]]]
    }
    cinv [cadd $zcap $zswitch]
}
