#!/usr/bin/env tclsh

lappend auto_path [file dirname [file normalize [info script]]]
package require zaptrel::meas

proc usage {} {
    puts stderr "usage: tclsh s2p_figures.tcl FILE.s2p -grid \"START STOP POINTS\"\
        ?-in 1? ?-out 2? ?-band \"24e9 30e9\"? ?-freq 27e9?"
    exit 2
}

# ARGUMENTS
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    usage
}
set options [dict create -grid {} -in 1 -out 2 -band {24e9 30e9} -freq 27e9]
set file [lindex $argv 0]
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $options $name]} {
        puts stderr "unknown option $name"
        usage
    }
    dict set options $name $value
}
dict with options {}
if {[llength ${-grid}] != 3 || [llength ${-band}] != 2} {
    usage
}

# FIGURES
try {
    set data [meas::read_s2p $file {*}${-grid}]
    set figures [list \
        worst_loss [meas::worst_loss $data ${-in} ${-out} {*}${-band}] \
        loss_at_freq [meas::loss_at $data ${-in} ${-out} ${-freq}] \
        return_loss_in [meas::return_loss $data ${-in} {*}${-band}] \
        return_loss_out [meas::return_loss $data ${-out} {*}${-band}]]
} on error message {
    puts stderr $message
    exit 1
}
foreach {name value} $figures {
    meas::print $name $value
}
