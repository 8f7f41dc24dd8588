package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root bench p1db_post.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] p1db-test-[pid]]
set pi 3.14159265358979

# SYNTHETIC RECORDS
# The p1db deck's steps: 0 to 28 dBm available, 2 dB apart, 2 ns each,
# sampled every 4 ps. The output at ant is the input's open-circuit peak
# times a gain of -7 dB, compressed as x / sqrt(1 + (x / saturation)^2).
# One terminal, t1, swings as the open-circuit peak times stress_gain, so the
# gate-drain voltage of t1.M1 reaches 3.63 V where that product does.
proc writeRecords {dir saturation stress_gain {cut 0}} {
    global pi
    file mkdir $dir
    set ports [open [file join $dir p1db_ports.dat] w]
    set stress [open [file join $dir p1db_stress.dat] w]
    set stop [expr {$cut ? 24e-9 : 30e-9}]
    set gain [expr {pow(10.0, -7.0 / 20.0)}]
    for {set i 0} {$i <= round($stop / 4e-12)} {incr i} {
        set t [expr {$i * 4e-12}]
        set level [expr {min(14, int($t / 2e-9)) * 2}]
        set open [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
        set linear [expr {$gain * $open / 2.0}]
        set out [expr {$saturation > 0 ? $linear / sqrt(1.0 + pow($linear / $saturation, 2)) : $linear}]
        set phase [expr {sin(2.0 * $pi * 27e9 * $t)}]
        set row [format " %.6e %.6e %.6e %.6e" $t $open $t [expr {$out * $phase}]]
        puts $ports $row
        set values [lrepeat 19 0.0]
        lset values 0 [expr {$stress_gain * $open * $phase}]
        set row ""
        foreach value $values {
            append row [format " %.6e %.6e" $t $value]
        }
        puts $stress $row
    }
    close $ports
    close $stress
}

proc runPost {dir} {
    global post env
    set env(SIGNOFF_DIR) $dir
    set status [catch {exec [info nameofexecutable] $post 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    format %.2f $value
}

# COMPRESSION
# With the saturation at 0.7 V the gain is 1 dB below its small-signal mean
# between the 8 and 10 dBm steps, far below the top step.
test p1db-1.1 {a record that compresses at low power prints its own P1dB} -body {
    writeRecords [file join $scratch early] 0.7 0.1
    lassign [runPost [file join $scratch early]] status output
    set p1db [figure $output tx_p1db_dbm]
    list $status [expr {$p1db > 8.5 && $p1db < 10.0}] [figure $output tx_p1db_above_dbm]
} -result {0 1 none}

test p1db-1.2 {a record that never compresses prints only the bound} -body {
    writeRecords [file join $scratch linear] 0 0.1
    lassign [runPost [file join $scratch linear]] status output
    list $status [figure $output tx_p1db_dbm] [figure $output tx_p1db_above_dbm]
} -result {0 none 28.00}

# STRESS
# The stress gain of 0.574 puts t1 at 3.63 V at the 20 dBm step (6.325 V
# open-circuit peak) and at 1.82 V at 14 dBm.
test p1db-2.1 {the power rating is where the first device reaches 3.63 V} -body {
    writeRecords [file join $scratch rating] 0.7 0.574
    lassign [runPost [file join $scratch rating]] status output
    list $status [figure $output tx_power_rating_dbm] [figure $output hv_vgd_peak_v] \
        [figure $output hv_stress_v]
} -result {0 20.00 1.82 1.82}

test p1db-2.2 {stress below the rating over the whole sweep prints the bound} -body {
    writeRecords [file join $scratch low] 0.7 0.05
    lassign [runPost [file join $scratch low]] status output
    list $status [figure $output tx_power_rating_dbm] [figure $output tx_power_rating_above_dbm]
} -result {0 none 28.00}

# TRUNCATION
test p1db-3.1 {records cut at a row boundary fail} -body {
    writeRecords [file join $scratch cut] 0.7 0.1 1
    lassign [runPost [file join $scratch cut]] status output
    list $status [string match "*truncated*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
