package ifneeded sakit 0.1 [list apply {dir {
    foreach file {sakit kit sizes layout views} {
        source [file join $dir $file.tcl]
    }
    package provide sakit 0.1
}} $dir]
