source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set limits [file join $root signoff int1.limits.toml]

# Linear-region sweep of a smooth long-channel law with mobility reduction
proc curve {vt factor} {
    set gates {}
    set currents {}
    for {set index 0} {$index <= 240} {incr index} {
        set gate [expr {$index * 0.005}]
        set overdrive [expr {0.07 * log(1.0 + exp(($gate - $vt) / 0.07))}]
        lappend gates $gate
        lappend currents [expr {$factor * 1e-3 * 0.05 * $overdrive / (1.0 + 1.5 * $overdrive)}]
    }
    return [list $gates $currents]
}

proc sweep_of {vt factor} {
    lassign [curve $vt $factor] gates currents
    sakit::mismatch::extract $gates $currents 0.05
}

# Measured against the kit within the band of the sample count: the
# spread of N normal draws has a relative standard deviation of
# 1/sqrt(2(N-1)), and the band is three of those (15% at 200 samples)
proc agrees {measured kit samples} {
    set band [expr {3.0 / sqrt(2.0 * ($samples - 1))}]
    expr {abs($measured / $kit - 1.0) <= $band}
}

test mismatch-1 {the area law comes back from exact points, in either order} -body {
    set points [list [list 1.0 [expr {sqrt(16.0 + 0.25)}]] [list 20.0 [expr {sqrt(16.0 / 20 + 0.25)}]]]
    list [lmap value [sakit::mismatch::fit $points vt] {format %.6f $value}] \
        [lmap value [sakit::mismatch::fit [lreverse $points] vt] {format %.6f $value}]
} -result {{4.000000 0.500000} {4.000000 0.500000}}

test mismatch-2 {a negative floor squared gives a zero floor and A through the origin} -body {
    # slope (16 - 0.7225)/0.95 = 16.08 leaves 16 - 16.08 < 0 at the small area
    lmap value [sakit::mismatch::fit {{1.0 4.0} {20.0 0.85}} vt] {format %.4f $value}
} -result {3.9995 0.0000}

test mismatch-3 {one area, equal areas and a spread that grows with area fail} -body {
    lmap points {{{1.0 4.0}} {{2.0 4.0} {2.0 3.0}} {{1.0 1.0} {20.0 2.0}}} {
        catch {sakit::mismatch::fit $points sg13_lv_nmos.sigma_vt_mv} message
        set message
    }
} -result {{sg13_lv_nmos.sigma_vt_mv = 1 gate areas: the area law needs two different areas} {sg13_lv_nmos.sigma_vt_mv = 1 gate areas: the area law needs two different areas} {sg13_lv_nmos.sigma_vt_mv = 1, 2: the spread does not fall with the gate area}}

test mismatch-4 {a threshold shift moves only VT and a mobility factor only beta} -body {
    set base [sweep_of 0.4 1.0]
    set shifted [sweep_of 0.407 1.0]
    set scaled [sweep_of 0.4 1.01]
    list [format %.2f [expr {([dict get $shifted vt] - [dict get $base vt]) * 1e3}]] \
        [expr {abs([dict get $shifted beta] / [dict get $base beta] - 1) < 1e-4}] \
        [expr {abs([dict get $scaled vt] - [dict get $base vt]) < 1e-5}] \
        [format %.2f [expr {([dict get $scaled beta] / [dict get $base beta] - 1) * 100}]]
} -result {7.00 1 1 1.00}

test mismatch-5 {a sweep whose gm peaks at its edge, or that is too short, fails} -body {
    set gates {}
    set currents {}
    for {set index 0} {$index < 20} {incr index} {
        lappend gates [expr {$index * 0.01}]
        lappend currents [expr {($index * 0.01) ** 2}]
    }
    list [catch {sakit::mismatch::extract $gates $currents 0.05} message] $message \
        [catch {sakit::mismatch::extract {0 0.1 0.2} {0 1 2} 0.05} message] $message
} -result {1 {sweep = 0.0 to 0.19 V: gm peaks at the edge of the sweep} 1 {sweep = 3 gate voltages: too short to find the peak of gm}}

test mismatch-6 {the kit's mismatch library holds the coefficients of the hand calculation} -body {
    set kit [sakit::kit::find ihp-sg13g2]
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        lmap value [sakit::mismatch::kit_coefficients $kit $device] {format %.3g $value}
    }
} -result {{3.9 0.5} {2.2 0.33}}

# The extraction on the kit's model: explicit delvto and factuo on two of
# three nominal instances
test mismatch-7 {in the kit's model a 7 mV delvto moves only VT and factuo 1.01 mostly beta} -body {
    set kit [sakit::kit::find ihp-sg13g2]
    set corner [sakit::mismatch::corner $limits tt]
    set out [makeDirectory separation]
    set found {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set text [sakit::mismatch::deck $device $corner 2.0 0.5 3 1]
        set text [string map [list _mismatch "" ".control\n" \
            ".control\nalter @n.x2.n$device\[delvto\]=0.007\nalter @n.x3.n$device\[factuo\]=1.01\n"] $text]
        set folder [sakit::ngspice::folder $kit $out separation]
        sakit::ngspice::run $kit $folder separation $text
        lassign [sakit::mismatch::sweep [file join $folder sweep.txt] 3] gates columns
        lassign [lmap column $columns {sakit::mismatch::extract $gates $column 0.05}] base shifted scaled
        set vt [expr {([dict get $shifted vt] - [dict get $base vt]) * 1e3}]
        set beta [expr {([dict get $shifted beta] / [dict get $base beta] - 1) * 100}]
        set coupled [expr {([dict get $scaled vt] - [dict get $base vt]) * 1e3}]
        set gain [expr {([dict get $scaled beta] / [dict get $base beta] - 1) * 100}]
        lappend found [expr {abs($vt - 7.0) < 0.05}] [expr {abs($beta) < 0.02}] \
            [expr {abs($coupled) < 0.15}] [expr {$gain > 0.85 && $gain < 1.0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test mismatch-8 {the same seed gives the same samples and another seed others} -body {
    set kit [sakit::kit::find ihp-sg13g2]
    set corner [sakit::mismatch::corner $limits tt]
    set out [makeDirectory seeds]
    set first [sakit::mismatch::samples $kit $corner sg13_lv_nmos 2.0 0.5 20 1 $out]
    set again [sakit::mismatch::samples $kit $corner sg13_lv_nmos 2.0 0.5 20 1 $out]
    set other [sakit::mismatch::samples $kit $corner sg13_lv_nmos 2.0 0.5 20 2 $out]
    list [llength $first] [expr {$first eq $again}] [expr {$first ne $other}] \
        [llength [lsort -unique [lmap sample $first {lindex $sample 0}]]]
} -result {20 1 1 20}

# The product run: 200 samples a device and area, seed 1
set out [makeDirectory product]
lassign [run_sakit mismatch --limits $limits --out $out] code output
set written [file join $out gmid mismatch.tcl]

test mismatch-9 {sakit mismatch writes a dict with every key, headed by its generator} -body {
    set text [readfile $written]
    set data [sakit::readdict mismatch $written "a mismatch result"]
    list $code [lindex [split $text \n] 0] [dict keys $data] \
        [dict keys [dict get $data sg13_lv_nmos]] \
        [lmap point [dict get $data sg13_lv_pmos points] {list [dict get $point w_um] [dict get $point l_um] [dict get $point area_um2]}] \
        [dict get $data sg13_lv_pmos corner] [dict get $data sg13_lv_pmos samples] [dict get $data sg13_lv_pmos seed]
} -result [list 0 "# Written by sakit mismatch from $limits; rerun it rather than edit" {sg13_lv_nmos sg13_lv_pmos} \
    {avt_mv_um abeta_pct_um vt_floor_mv beta_floor_pct dw_nm dl_nm corner samples seed points} \
    {{2.0 0.5 1.0} {10.0 2.0 20.0}} tt 200 1]

# Kit: delvto_mm 3.9 mV um and factuo_mm 0.5 % um for the NMOS, 2.2 and 0.33
# for the PMOS, as one-sigma area coefficients
test mismatch-10 {measured A_VT and A_beta agree with the kit's within 15%, and a factor 2 or a swapped device does not} -body {
    set data [sakit::readdict mismatch $written "a mismatch result"]
    set kit {sg13_lv_nmos {3.9 0.5} sg13_lv_pmos {2.2 0.33}}
    set other {sg13_lv_nmos sg13_lv_pmos sg13_lv_pmos sg13_lv_nmos}
    set found {}
    dict for {device coefficients} $kit {
        lassign $coefficients vt beta
        set avt [dict get $data $device avt_mv_um]
        set abeta [dict get $data $device abeta_pct_um]
        lassign [dict get $kit [dict get $other $device]] swappedvt swappedbeta
        lappend found [agrees $avt $vt 200] [agrees $abeta $beta 200] \
            [agrees [expr {2 * $avt}] $vt 200] [agrees [expr {$avt / 2}] $vt 200] \
            [agrees [expr {2 * $abeta}] $beta 200] [agrees [expr {$abeta / 2}] $beta 200] \
            [agrees $avt $swappedvt 200] [agrees $abeta $swappedbeta 200]
    }
    set found
} -result {1 1 0 0 0 0 0 0 1 1 0 0 0 0 0 0}

test mismatch-11 {the geometry draws of the kit come out as 4 nm and 2 nm, and the floors are small} -body {
    set data [sakit::readdict mismatch $written "a mismatch result"]
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        list [agrees [dict get $data $device dw_nm] 4.0 200] [agrees [dict get $data $device dl_nm] 2.0 200] \
            [expr {[dict get $data $device vt_floor_mv] < 0.2 * [dict get $data $device avt_mv_um]}] \
            [expr {[dict get $data $device beta_floor_pct] < 0.2 * [dict get $data $device abeta_pct_um]}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

test mismatch-12 {without the geometry draws taken out, beta spreads more than the kit's mobility term} -body {
    set data [sakit::readdict mismatch $written "a mismatch result"]
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        set point [lindex [dict get $data $device points] 0]
        expr {[dict get $point sigma_beta_total_pct] > 1.2 * [dict get $point sigma_beta_pct]}
    }
} -result {1 1}

test mismatch-13 {bad limits fail in one line and leave the earlier result untouched} -body {
    set before [readfile $written]
    set results {}
    foreach {path expected} [list \
        [file join $cases mismatch_limits_no_tt.toml] {sakit: corner = tt: not a corner of *mismatch_limits_no_tt.toml (ss_hot, typical)} \
        [file join $cases mismatch_limits_garbled.toml] {sakit: limits = *mismatch_limits_garbled.toml: line 7 'vdd 1.2' is not a comment, a table or key = value} \
        [file join $cases no_such_limits.toml] {sakit: limits = *no_such_limits.toml: cannot be read}] {
        lassign [failing mismatch --limits $path --out $out] code lines message
        lappend results [list $code $lines [string match $expected $message]]
    }
    list $results [expr {[readfile $written] eq $before}]
} -result {{{1 1 1} {1 1 1} {1 1 1}} 1}

cleanupTests
