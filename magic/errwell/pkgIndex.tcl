package ifneeded errwell 0.1 [list apply {{dir} {
    foreach file {common.tcl ring.tcl nstack.tcl mirror.tcl pnparray.tcl route.tcl} {
        source [file join $dir $file]
    }
    package provide errwell 0.1
}} $dir]
