proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    # Continuation lines join the line before them.
    split [regsub -all {\n\+} $text { }] \n
}

if {[llength $argv] != 3} {
    fail "usage: tclsh layout/merge_fingers.tcl SCHEMATIC EXTRACTED OUTPUT"
}
lassign $argv schematic extracted output

# Magic's extraction lists every finger of an RF MOS device as a device of
# its own, and the RF card's non-quasi-static model makes a transient of the
# whole switch several times slower that way. The netlist written here keeps
# the schematic's devices (fingers merged by ng, as the kit models them),
# gives each MOS device the drawn diffusion areas of its fingers, and adds
# every wiring capacitor of the extraction between the same nets. Without
# the drawn areas the kit computes every finger of an ng=1 device as a lone
# one, which doubles the shared junctions of the transmit stack.

proc si {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number suffix]} {
        fail "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower [string range $suffix 0 0]]
    if {![dict exists $scale $suffix]} {
        fail "unknown suffix in $text"
    }
    expr {$number * [dict get $scale $suffix]}
}

proc params {tokens} {
    set result [dict create]
    foreach token $tokens {
        if {[regexp {^([a-z_]+)=(\S+)$} $token -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# SCHEMATIC DEVICES
set header ""
set devices {}
foreach line [read_lines $schematic] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
        set header $line
    } elseif {[regexp -nocase {^\.ends} $line]} {
        break
    } elseif {$header ne ""} {
        lappend devices $line
    }
}
if {$header eq "" || ![llength $devices]} {
    fail "$schematic holds no subcircuit with devices"
}

# EXTRACTED WIRING
set wiring {}
set fingers {}
set ports ""
foreach line [read_lines $extracted] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        if {$name ne $cell} {
            fail "$extracted holds $name, not $cell"
        }
    } elseif {[regexp {^(Cw|Rfloat)\S*\s} $line]} {
        lappend wiring $line
    } elseif {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_\S+_[np]mos)\s+(.*)$} $line -> d g s model rest]} {
        lappend fingers [list $d $g $s $model [params $rest]]
    }
}
if {$ports eq ""} {
    fail "$extracted holds no subcircuit"
}
if {[lrange $header 2 end] ne $ports} {
    fail "ports differ: schematic [lrange $header 2 end], extraction $ports"
}
if {![llength $wiring]} {
    fail "$extracted holds no wiring capacitance"
}

# DRAWN DIFFUSION
# Every finger joins the schematic device with its gate and its pair of
# diffusion nets, its drain and source taken in the schematic's order.
set merged {}
foreach device $devices {
    set tokens [regexp -all -inline {\S+} $device]
    if {![regexp {^sg13_\S+_[np]mos$} [lindex $tokens 5]]} {
        lappend merged $device
        continue
    }
    lassign [lrange $tokens 1 5] d g s b model
    set values [params [lrange $tokens 6 end]]
    set count [si [dict get $values m]]
    set width [expr {[si [dict get $values w]] * $count}]
    set sum [dict create w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
    set found 0
    foreach finger $fingers {
        lassign $finger fd fg fs fmodel fvalues
        if {$fg ne $g || $fmodel ne $model} {
            continue
        }
        if {$fd eq $d && $fs eq $s} {
            set map {as as ad ad ps ps pd pd}
        } elseif {$fd eq $s && $fs eq $d} {
            set map {as ad ad as ps pd pd ps}
        } else {
            continue
        }
        incr found
        dict set sum w [expr {[dict get $sum w] + [si [dict get $fvalues w]]}]
        foreach {from to} $map {
            dict set sum $to [expr {[dict get $sum $to] + [si [dict get $fvalues $from]]}]
        }
    }
    if {!$found || abs([dict get $sum w] - $width) > 0.01 * $width} {
        fail "[lindex $tokens 0]: drawn fingers give [dict get $sum w] m of width, the schematic $width m"
    }
    set line $device
    foreach name {as ad} {
        append line [format " %s=%.4gp" $name [expr {[dict get $sum $name] / $count * 1e12}]]
    }
    foreach name {ps pd} {
        append line [format " %s=%.4gu" $name [expr {[dict get $sum $name] / $count * 1e6}]]
    }
    lappend merged $line
}

# OUTPUT
set channel [open $output w]
puts $channel "* $cell: schematic devices with the wiring capacitance of its layout"
puts $channel "* written by layout/merge_fingers.tcl from $schematic and $extracted"
puts $channel $header
puts $channel [join $merged \n]
puts $channel [join $wiring \n]
puts $channel ".ends"
close $channel
puts "$cell: [llength $devices] devices, [llength $wiring] wiring elements"
