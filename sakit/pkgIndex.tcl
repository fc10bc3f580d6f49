package ifneeded sakit 0.1 [list apply {dir {
    foreach file {sakit kit sizes layout views spec bounds loop spectrum system} {
        source [file join $dir $file.tcl]
    }
    package provide sakit 0.1
}} $dir]
