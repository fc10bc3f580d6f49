source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

# One cap_cmim unit of the given sides in the kit's model, by an AC run at 1 MHz
proc unit_capacitance {width length corner} {
    set folder [makeDirectory unitcap_$corner]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [makeFile [string map [list @W@ $width @L@ $length @CORNER@ $corner] {unit capacitance of cap_cmim
.lib cornerCAP.lib @CORNER@
X1 top 0 cap_cmim w=@W@u l=@L@u m=1
V1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit = -imag(i(V1)) / (2 * pi * 1e6)
print unit
.endc
.end
}] unitcap.sp $folder]
    set output [exec -ignorestderr env PDK=ihp-sg13g2 sh -c {cd "$1" && ngspice -b unitcap.sp 2>&1} sh $folder]
    if {![regexp -line {^unit\s*=\s*(\S+)} $output -> farads]} {
        error "ngspice printed no unit capacitance"
    }
    return [expr {$farads * 1e15}]
}

test unitcap-1 {the first-cut unit is 54 fF within 1% at typical} -body {
    set sizes [sakit::sizes::read [file join $cases int1_first_cut.tcl]]
    set femto [unit_capacitance [dict get $sizes int1_caparray unit_w] [dict get $sizes int1_caparray unit_l] cap_typ]
    list [expr {abs($femto - 54.0) <= 0.54}] [format %.1f $femto]
} -result {1 54.1}

test unitcap-2 {the unit follows the capacitor corners at 0.9 and 1.1 times} -body {
    set sizes [sakit::sizes::read [file join $cases int1_first_cut.tcl]]
    set side [dict get $sizes int1_caparray unit_w]
    set typical [unit_capacitance $side $side cap_typ]
    set low [unit_capacitance $side $side cap_bcs]
    set high [unit_capacitance $side $side cap_wcs]
    list [format %.2f [expr {$low / $typical}]] [format %.2f [expr {$high / $typical}]]
} -result {0.90 1.10}

test unitcap-3 {Sakit's cap_cmim formula agrees with the kit's model at the sides it picks} -body {
    lmap side {2.0 6.1} {
        set simulated [unit_capacitance $side $side cap_typ]
        expr {abs([sakit::kit::mim $side $side] * 1e15 / $simulated - 1.0) < 1e-3}
    }
} -result {1 1}

cleanupTests
