package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root meas]
package require zaptrel::meas

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    zaptrel_switch_[pid]]
file delete -force $scratch
file mkdir $scratch
set python [expr {[info exists env(ZAPTREL_PYTHON)] ? $env(ZAPTREL_PYTHON) : "python3"}]

# SWITCH .SP AT TT
# The receive state at code 2 from the built netlists, written to Touchstone
# by ngspice, so that scikit-rf reads the very file the Tcl figures come from.
proc switchFile {} {
    global root scratch env
    set file [file join $scratch switch.s2p]
    if {[file exists $file]} {
        return $file
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $scratch .spiceinit] w]
    foreach library {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
        puts $channel "osdi '[file join $osdi $library]'"
    }
    close $channel

    set deck "* switch, receive state, code 2\n"
    foreach {library corner} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt
        cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append deck ".lib [file join $models $library] $corner\n"
    }
    foreach cell {rx_cell tx_cell lshift bankrail rxdrv detector strongarm} {
        set netlist [file join $root build xschem $cell.spice]
        if {![file exists $netlist]} {
            error "netlist $netlist is missing (make netlists)"
        }
        append deck ".include $netlist\n"
    }
    append deck ".include [file join $root spice zaptrel.spice]\n"
    append deck {
vdd vdd 0 1.2
vddh vddh 0 3.3
vlo lo 0 0
vhi hi 0 1.2
xdut ant rx tx lo lo hi lo lo hi lo lo lo lo lo lo lo lo hi lo lo vthr det vdd vddh 0 zaptrel
rthr vthr 0 1k
vp1 ant 0 dc 0 ac 1 portnum 1 z0 50
vp2 rx 0 dc 0 ac 0 portnum 2 z0 50
rtx tx 0 50
.csparam Rbase=50
.control
sp lin 25 24g 30g 0
wrs2p switch.s2p
.endc
.end
}
    set channel [open [file join $scratch switch.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $scratch
    try {
        exec ngspice -b switch.sp > switch.log 2>@1
    } finally {
        cd $here
    }
    if {![file exists $file]} {
        error "ngspice wrote no $file (see [file join $scratch switch.log])"
    }
    return $file
}

test switch-1.1 {the switch's receive path reads as a switch} -body {
    set data [meas::read_s2p [switchFile] 24e9 30e9 25]
    set loss [meas::worst_loss $data 1 2 24e9 30e9]
    expr {$loss > 1.0 && $loss < 5.0}
} -result 1

test switch-1.2 {scikit-rf agrees with the Tcl figures on the switch} -body {
    set figures [exec [info nameofexecutable] [file join $root meas s2p_figures.tcl] \
        [switchFile] -grid {24e9 30e9 25}]
    set path [file join $scratch switch_figures.txt]
    set channel [open $path w]
    puts $channel $figures
    close $channel
    exec $python [file join $root tests peer skrf_peer.py] [switchFile] $path 2>@1
} -match glob -result {*peer: 4 agree, 0 disagree}

file delete -force $scratch
cleanupTests
