set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
set skipped 0
set problems {}

if {![llength $files]} {
    lappend problems "no test files in $here"
    incr failed
}

# RUN EACH FILE
# Every file runs in its own tclsh, with this script's arguments (-match,
# -verbose and so on) passed through.
foreach file $files {
    set name [file tail $file]
    puts "---- $name"
    set command [list [info nameofexecutable] $file {*}$argv]
    if {[catch {open |[list {*}$command 2>@1] r} pipe]} {
        lappend problems "$name: cannot start ($pipe)"
        incr failed
        continue
    }

    set summary {}
    set constraintSkips 0
    set inSkipList 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> \
                total filePassed fileSkipped fileFailed]} {
            set summary [list $total $filePassed $fileSkipped $fileFailed]
        }
        if {[string match "Number of tests skipped for each constraint:*" $line]} {
            set inSkipList 1
        } elseif {$inSkipList && [regexp {^\s+(\d+)\s+(\S+)\s*$} $line -> number constraint]} {
            if {$constraint ni {userSpecifiedNonMatch userSpecifiedSkip}} {
                incr constraintSkips $number
            }
        } else {
            set inSkipList 0
        }
    }
    set status [catch {close $pipe} message]

    # A file that stops before its summary, or exits non-zero, counts as
    # one failure on top of whatever it reported.
    if {$summary eq ""} {
        lappend problems "$name: no tcltest summary"
        incr failed
        continue
    }
    lassign $summary total filePassed fileSkipped fileFailed
    incr passed $filePassed
    incr failed $fileFailed
    incr skipped $fileSkipped
    if {$status} {
        lappend problems "$name: exited with an error ($message)"
        incr failed
    }
    if {$total == 0} {
        lappend problems "$name: ran no test"
        incr failed
    }

    # Tests skipped for an unmet constraint could not run, so they fail.
    if {$constraintSkips} {
        lappend problems "$name: $constraintSkips tests skipped for an unmet constraint"
        incr skipped -$constraintSkips
        incr failed $constraintSkips
    }
}

# SUMMARY
foreach problem $problems {
    puts "FAILED $problem"
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
