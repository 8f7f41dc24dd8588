if {![package vsatisfies [package provide Tcl] 8.6]} {return}

package ifneeded zaptrel::meas 1.0 [list apply {{dir} {
    foreach name {common touchstone codes wave} {
        source [file join $dir $name.tcl]
    }
    package provide zaptrel::meas 1.0
}} $dir]
