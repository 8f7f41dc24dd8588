# SHEET AND VIA RESISTANCE
# Typical corner of ihp-sg13g2-extract.tech: ohm per square, ohm per cut.
array set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018}
array set cut {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2}
array set cut_size {via1 {0.19 0.22 0.005} via2 {0.19 0.22 0.005} via3 {0.19 0.22 0.005} via4 {0.19 0.22 0.005} via5 {0.42 0.42 0.1}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Painted wire that adds its squares to a net, with current along x or y.
# A bar that feeds fingers along its length counts a third.
proc wire {net layer x1 y1 x2 y2 {along x} {share 1.0}} {
    global sheet wire_r
    rect $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set squares [expr {$along eq "x" ? $dx / $dy : $dy / $dx}]
    if {$net ne ""} {
        set wire_r($net) [expr {$wire_r($net) + $share * $squares * $sheet($layer)}]
    }
}

proc via {net type x1 y1 x2 y2 {parallel 1}} {
    rect $type $x1 $y1 $x2 $y2
    via_r $net $type $x1 $y1 $x2 $y2 $parallel
}

# Cuts in a via area, from the cut size, space and border of the CIF output
proc cuts {type x1 y1 x2 y2} {
    global cut_size
    lassign $cut_size($type) size space border
    set nx [expr {int(($x2 - $x1 - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    set ny [expr {int(($y2 - $y1 - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    return [expr {$nx * $ny}]
}

proc via_r {net type x1 y1 x2 y2 parallel} {
    global cut wire_r
    if {$net ne ""} {
        set count [expr {[cuts $type $x1 $y1 $x2 $y2] * $parallel}]
        set wire_r($net) [expr {$wire_r($net) + $cut($type) / $count}]
    }
}

# Squares of a path that is already drawn
proc run {net layer length width {share 1.0}} {
    global sheet wire_r
    set wire_r($net) [expr {$wire_r($net) + $share * $length / $width * $sheet($layer)}]
}

proc device {generator name x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# Source and drain strips of a generated MOS: the first strip centre sits
# 1.23 um inside the guard ring box, one strip per l + 0.38 um.
proc strip_x {bbox l index} {
    return [expr {[lindex $bbox 0] + 1.23 + $index * ($l + 0.38)}]
}
