source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

# These runs read the device tables, the mismatch file and the system
# result that make builds ahead of the unit tests; without them they fail.
set gmid [file join $root build gmid]
set built [file join $root build system reference.tcl]
set ota [file join $root specs reference_ota.tcl]
set limits [file join $root signoff int1.limits.toml]

proc sized_run {name args} {
    set out [makeDirectory $name]
    file mkdir [file join $out system]
    file copy -force $::built [file join $out system reference.tcl]
    set options [dict create --system [file join $out system reference.tcl] --ota $::ota --limits $::limits --gmid $::gmid --out $out]
    foreach {key value} $args {
        dict set options $key $value
    }
    lassign [run_sakit size {*}$options] code output
    list $code $output $out
}

lassign [sized_run reference] reference_code reference_output reference_out

test sizing-1 {the reference sizing runs and writes its four files} -body {
    list $reference_code [lmap file {size/int1.tcl size/int1.txt size/int1_loads.spice system/reference.tcl} {
        file exists [file join $reference_out $file]}]
} -result {0 {1 1 1 1}}

test sizing-2 {the sizes file reads as sizes, with the pair in units of eight fingers} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    list [sakit::sizes::cells $sizes {}] [expr {[dict get $sizes int1_pair fingers] % 8}] \
        [dict get $sizes int1_pair finger_w] [dict get $sizes int1_pair l]
} -result {{int1_pair int1_caparray} 0 5.00 0.13}

test sizing-3 {every device keeps 50 mV over its saturation voltage at its worst corner} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    set short {}
    dict for {name device} [dict get $sizes int1_ota devices] {
        if {[dict get $device margin_v] < 0.05} {
            lappend short $name
        }
    }
    list [dict size [dict get $sizes int1_ota devices]] $short
} -result {36 {}}

test sizing-4 {the sized currents hold the steering floor, the CMFB share and the supply limit} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    set devices [dict get $sizes int1_ota devices]
    set tail [dict get $devices tail current_a]
    set branch [dict get $devices psrc current_a]
    set cmfb [dict get $devices sink_cmfb current_a]
    set sink [expr {$cmfb + [dict get $devices sink_bias current_a]}]
    list [expr {$branch - $tail / 2.0 >= 0.2 * $branch}] [expr {$cmfb >= 0.5 * $sink}] \
        [expr {abs($sink - $tail / 2.0 - $branch) <= 0.02 * $sink}] \
        [expr {[dict get $sizes int1_ota predictions supply_ma] <= 2.0}]
} -result {1 1 1 1}

test sizing-5 {every VBCM replica device has at least 20 um2 of gate area} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    lmap name {rep_cmfb rep_bias rep_tail rep_src} {
        set device [dict get $sizes int1_ota devices $name]
        expr {[dict get $device w_um] * [dict get $device l_um] >= 20}
    }
} -result {1 1 1 1}

test sizing-6 {the rounds end when gm moves by less than 1%} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    set history [dict get $sizes int1_ota gm_history]
    set last [lindex $history end]
    set before [lindex $history end-1]
    list [expr {[llength $history] <= 10}] [expr {abs($last - $before) < 0.01 * $before}]
} -result {1 1}

test sizing-7 {the sized table is what the system result and the loads file now hold} -body {
    set result [sakit::loads::read [file join $reference_out system reference.tcl]]
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    set loads [readfile [file join $reference_out size int1_loads.spice]]
    list [dict exists $result sized rounds] \
        [expr {abs([dict get $result circuit int1 ota_in_f] / [dict get $sizes int1_ota capacitors ota_in_f] - 1.0) < 1e-3}] \
        [string match "*int1_ota_loads_lightest*" $loads]
} -result {1 1 1}

test sizing-8 {each prediction that the next issue holds against ngspice is written} -body {
    set sizes [sakit::sizes::read [file join $reference_out size int1.tcl]]
    set predictions [dict get $sizes int1_ota predictions]
    lmap key {dc_gain_db gm_s tau_ns t_settle_ns supply_ma vdd_ma dvdd_ma vcm_offset_mv room_below_v room_above_v
        swing_vpp cm_error_3sigma_mv noise_1mhz_nv phase_margin_deg} {dict exists $predictions $key}
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-9 {a sizing that cannot converge in its rounds fails and leaves earlier results} -body {
    set out [makeDirectory unconverged]
    file mkdir [file join $out size] [file join $out system]
    set written [variant $::built {sized start gm_s} 8e-3 system]
    file copy -force $written [file join $out system reference.tcl]
    set before [readfile [file join $out system reference.tcl]]
    set channel [open [file join $out size int1.tcl] w]
    puts -nonewline $channel "earlier result"
    close $channel
    # one round cannot bring gm within 1% of a start at 8 mS, so the run must stop
    set script [makeFile [string map [list @ROOT@ $::root @OUT@ $out @GMID@ $::gmid @OTA@ $::ota @LIMITS@ $::limits] {
        lappend auto_path [file join {@ROOT@} sakit]
        package require sakit
        dict set ::sakit::size::rules rounds 1
        exit [sakit::main {@ROOT@} [list size --system [file join {@OUT@} system reference.tcl] --ota {@OTA@} \
            --limits {@LIMITS@} --gmid {@GMID@} --out {@OUT@}]]
    }] one_round.tcl]
    set status [catch {exec -ignorestderr [info nameofexecutable] $script 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [llength [split [string trim $output] \n]] [string match "*did not converge to 1% in 1 rounds*" $output] \
        [readfile [file join $out size int1.tcl]] [expr {[readfile [file join $out system reference.tcl]] eq $before}]
} -result {1 1 1 {earlier result} 1}

test sizing-10 {a pair gm/ID that no density reaches names the device and the requirement} -body {
    set path [variant $ota {int1_ota pair_gm_id} 29.9 ota]
    lassign [sized_run pair_too_weak --ota $path] code output
    list $code [llength [split $output \n]] [string match "*device = pair: no density at l = 0.13 um keeps gm_id above 29.9 at every corner*" $output]
} -result {1 1 1}

test sizing-11 {a corner of the limits file without its table names the table} -body {
    set path [makeFile "[readfile $limits]\n\[\[corner\]\]\nname = \"nokit_corner\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n" limits_extra.toml]
    lassign [sized_run missing_table --limits $path] code output
    list $code [llength [split $output \n]] [string match "*table = *nokit_corner-sg13_lv_nmos.tsv: cannot be read (run sakit gmid)*" $output]
} -result {1 1 1}

test sizing-12 {a missing mismatch file names it} -body {
    set folder [makeDirectory tables_only]
    foreach path [glob -directory $gmid *.tsv] {
        file link -symbolic [file join $folder [file tail $path]] $path
    }
    lassign [sized_run no_mismatch --gmid $folder] code output
    list $code [llength [split $output \n]] [string match "*mismatch = *mismatch.tcl: cannot be read*" $output]
} -result {1 1 1}

cleanupTests
