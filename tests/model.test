package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root meas]
source [file join $root model extract.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    zaptrel_model_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected number $actual {
        if {![string is double -strict $number] || abs($number - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Relative match of a dict of named figures: {name value ...}, 1e-9 apart
proc figures {expected actual} {
    foreach {name value} $expected {
        if {![dict exists $actual $name]} {
            return 0
        }
        set number [dict get $actual $name]
        if {abs($number - $value) > 1e-9 * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch figures figures

proc writeFile {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set omega [expr {2.0 * acos(-1.0) * 27e9}]

# Switch impedance, on (R) or off (C with R in parallel)
proc switchImpedance {switch} {
    global omega
    if {[dict exists $switch ron]} {
        return [list [dict get $switch ron] 0.0]
    }
    model::cinv [list [expr {1.0 / [dict get $switch roff]}] \
        [expr {$omega * [dict get $switch coff]}]]
}

# Voltage of a branch's switch node per volt at rf, and the branch current
proc branchNode {c esr switch} {
    global omega
    set zcap [list $esr [expr {-1.0 / ($omega * $c)}]]
    set zswitch [switchImpedance $switch]
    model::cdiv $zswitch [model::cadd $zcap $zswitch]
}

proc branchCurrent {c esr switch} {
    global omega
    set zcap [list $esr [expr {-1.0 / ($omega * $c)}]]
    model::cinv [model::cadd $zcap [switchImpedance $switch]]
}

# COMPLEX ARITHMETIC
test complex-1.1 {sum, difference and product} -body {
    list {*}[model::cadd {1 2} {3 -5}] {*}[model::csub {1 2} {3 -5}] {*}[model::cmul {1 2} {3 -5}]
} -result {4 -3 -2 7 13 1}

test complex-1.2 {quotient and inverse} -body {
    list {*}[model::cdiv {13 1} {3 -5}] {*}[model::cinv {0 2}]
} -match near -result {1 1e-12 2 1e-12 0 1e-15 -0.5 1e-15}

test complex-1.3 {division by zero fails} -body {
    model::cdiv {1 1} {0.0 0}
} -returnCodes error -result {meas: division by a complex zero}

test complex-1.4 {a lone number is not a complex value} -body {
    model::Complex 1.5 "Y11"
} -returnCodes error -match glob -result {meas: Y11 must be a complex pair*}

test complex-1.5 {a word in a pair fails} -body {
    model::Complex {1e-3 abc} "Y21"
} -returnCodes error -match glob -result {meas: imaginary part of Y21 must be a finite number*}

test complex-1.6 {an infinite part fails} -body {
    model::Complex {inf 0} "Y22"
} -returnCodes error -match glob -result {meas: real part of Y22 must be a finite number*}

test complex-1.7 {an unbalanced list fails} -body {
    model::Complex "\{1 2" "step"
} -returnCodes error -match glob -result {meas: step must be a complex pair*}

# ELEMENTS
test element-2.1 {parallel capacitance and resistance of 1 mS and 100 fF} -body {
    model::parallel_rc [list 1e-3 [expr {$omega * 100e-15}]] $omega "test"
} -match figures -result {c 100e-15 r 1000.0}

test element-2.2 {no parallel resistance without a positive conductance} -body {
    model::parallel_rc [list -1e-4 1e-2] $omega "off switch"
} -returnCodes error -match glob -result {meas: off switch has conductance -0.0001 S*}

test element-2.3 {series capacitance and resistance of 3 pF and 0.05 ohm} -body {
    model::series_rc [model::cinv [list 0.05 [expr {-1.0 / ($omega * 3e-12)}]]] $omega "acg"
} -match figures -result {c 3e-12 r 0.05}

test element-2.4 {an inductive admittance has no series capacitance} -body {
    model::series_rc {0.01 -0.02} $omega "bank capacitor"
} -returnCodes error -match glob -result {meas: bank capacitor is not capacitive*}

test element-2.5 {branch of 29 fF and an 8 ohm switch, on} -body {
    model::branch_admittance 29e-15 {ron 8.0} $omega
} -match near -result [list \
    [lindex [branchCurrent 29e-15 0.0 {ron 8.0}] 0] 1e-12 \
    [lindex [branchCurrent 29e-15 0.0 {ron 8.0}] 1] 1e-12]

test element-2.6 {branch of 29 fF and a 30 fF, 4 kohm switch, off} -body {
    model::branch_admittance 29e-15 {coff 30e-15 roff 4000.0} $omega
} -match near -result [list \
    [lindex [branchCurrent 29e-15 0.0 {coff 30e-15 roff 4000.0}] 0] 1e-12 \
    [lindex [branchCurrent 29e-15 0.0 {coff 30e-15 roff 4000.0}] 1] 1e-12]

# SHUNT
# A cell of Coff 74 fF, 1.7 kohm off loss, 3.8 ohm on, 14 fF rf to vss and
# a bank admittance of 2e-4 + 9e-3j S at code 0
set shuntBranches {2e-4 9e-3}
set shuntY11 [list [expr {1.0 / 1700.0 + 2e-4}] [expr {$omega * (74e-15 + 14e-15) + 9e-3}]]
set shuntY21 [list 0.0 [expr {-$omega * 74e-15}]]

test shunt-3.1 {shunt from typed-in admittances} -body {
    model::shunt $shuntY11 $shuntY21 [list [expr {-1.0 / 3.8}] 0.0] $shuntBranches $omega
} -match figures -result {coff 74e-15 roff 1700.0 ron 3.8 cpar 14e-15}

test shunt-3.2 {a positive Im(Y21) gives no off capacitance} -body {
    model::shunt $shuntY11 {0.0 1e-3} {-0.26 0.0} $shuntBranches $omega
} -returnCodes error -match glob -result {meas: off shunt capacitance * is not positive}

test shunt-3.3 {a bank lossier than the cell fails} -body {
    model::shunt $shuntY11 $shuntY21 {-0.26 0.0} {1e-3 9e-3} $omega
} -returnCodes error -match glob -result {meas: off cell conductance less the bank is * S, so no off-state loss resistance}

test shunt-3.4 {an on shunt without conductance fails} -body {
    model::shunt $shuntY11 $shuntY21 {0.0 -0.1} $shuntBranches $omega
} -returnCodes error -match glob -result {meas: on shunt admittance has conductance * S}

test shunt-3.5 {acg branch beside the shunt's Coff} -body {
    set shunt [dict create coff 74e-15]
    set branch [model::cinv [list 0.06 [expr {-1.0 / ($omega * 3e-12)}]]]
    set y22 [model::cadd $branch [list 0.0 [expr {$omega * 74e-15}]]]
    model::acg_branch $y22 $shunt $omega
} -match figures -result {cacg 3e-12 racg 0.06}

# BANK BIT
# A 29 fF capacitor to the switch node, switch 8 ohm on and 30 fF with
# 4 kohm off
proc bankCase {esr} {
    global omega
    set on {ron 8.0}
    set off {coff 30e-15 roff 4000.0}
    set step [model::csub [branchCurrent 29e-15 $esr $on] [branchCurrent 29e-15 $esr $off]]
    model::bank_bit $step [branchNode 29e-15 $esr $off] [branchNode 29e-15 $esr $on] $omega
}

test bank-4.1 {bank bit from typed-in step and node voltages} -body {
    bankCase 0.0
} -match figures -result {c 29e-15 ron 8.0 coff 30e-15 roff 4000.0}

test bank-4.2 {the capacitor's series resistance goes to the on switch} -body {
    bankCase 0.5
} -match figures -result {c 29e-15 ron 8.5}

set bankStep [model::csub [branchCurrent 29e-15 0.0 {ron 8.0}] \
    [branchCurrent 29e-15 0.0 {coff 30e-15 roff 4000.0}]]

test bank-4.3 {the model branch gives back the step} -body {
    set bit [bankCase 0.0]
    set on [model::branch_admittance [dict get $bit c] [dict create ron [dict get $bit ron]] $omega]
    set off [model::branch_admittance [dict get $bit c] [dict filter $bit key coff roff] $omega]
    model::csub $on $off
} -match near -result [list [lindex $bankStep 0] 1e-12 [lindex $bankStep 1] 1e-12]

test bank-4.4 {a switch node that does not move fails} -body {
    model::bank_bit {1e-4 2e-3} {0.3 0.02} {0.3 0.02} $omega
} -returnCodes error -result {meas: the switch node does not move when the bit turns on}

# RECORDS
set record "2.65e10 1 2 3 4\n2.70e10 5 6 7 8\n2.75e10 9 10 11 12\n"

test read-5.1 {pairs at 27 GHz} -body {
    model::read_pairs [writeFile pairs.dat $record] 4 2.75e10 27e9
} -result {{5.0 6.0} {7.0 8.0}}

test read-5.2 {a record without the frequency fails} -body {
    model::read_pairs [writeFile pairs.dat $record] 4 2.75e10 27.2e9
} -returnCodes error -match glob -result {meas: * holds no point at 27.2e9 Hz}

test read-5.3 {a record cut before its stop fails} -body {
    model::read_pairs [writeFile cut.dat "2.65e10 1 2 3 4\n2.70e10 5 6 7 8\n"] 4 2.75e10 27e9
} -returnCodes error -match glob -result {meas: *}

test read-5.4 {a short row fails} -body {
    model::read_pairs [writeFile short.dat "2.65e10 1 2 3 4\n2.70e10 5 6 7\n2.75e10 9 10 11 12\n"] 4 2.75e10 27e9
} -returnCodes error -match glob -result {meas: *line 2: 4 columns, expected 5}

test read-5.5 {a missing file fails} -body {
    model::read_pairs [file join $scratch none.dat] 4 2.75e10 27e9
} -returnCodes error -match glob -result {meas: cannot open wrdata file*}

test read-5.6 {an odd column count fails} -body {
    model::read_pairs [writeFile pairs.dat $record] 3 2.75e10 27e9
} -returnCodes error -match glob -result {meas: * 3 columns do not make complex pairs}

test read-5.7 {a field that is no number fails} -body {
    model::read_pairs [writeFile word.dat "2.65e10 1 2 3 4\n2.70e10 5 x 7 8\n2.75e10 9 10 11 12\n"] 4 2.75e10 27e9
} -returnCodes error -match glob -result {meas: *}

file delete -force $scratch
cleanupTests
