package ifneeded sakit 0.1 [list apply {dir {
    foreach file {sakit output kit sizes caparray layout views spec circuit bounds loop spectrum scaling integrator ktc requirements system loads ngspice table size mismatch tablecheck corners gmid} {
        source [file join $dir $file.tcl]
    }
    package provide sakit 0.1
}} $dir]
