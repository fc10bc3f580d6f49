source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set small [file join $cases table_small.tsv]

# The small table stands in for the NMOS at tt and, relabelled, at ss_hot
proc small_tables {} {
    set table [sakit::table::read $::small]
    set copy [sakit::table::read [makeFile [string map {"corner tt" "corner ss_hot"} [readfile $::small]] small_hot.tsv]]
    set ::sakit::size::tables [dict create nmos [dict create tt $table ss_hot $copy]]
}

proc nmos {l fingers finger current} {
    sakit::size::device nmos $l $fingers $finger $current [expr {$current / ($fingers * $finger)}] test test
}

# Rules on the branch currents

test size-steer-1 {a branch just under the steering floor fails} -body {
    # 0.64 mA tail: the floor puts the branch at 0.4 mA at least
    list [sakit_error {sakit::size::check_currents 0.64e-3 0.399e-3 0.5}] \
        [sakit_error {sakit::size::check_currents 0.64e-3 0.4e-3 0.5}]
} -result {{branch_a = 0.000399: under full steering the cascode keeps 7.9e-05 A, less than 20% of its branch (tail 0.00064 A)} {no error}}

test size-share-1 {less than half the sink current under VCMFB fails} -body {
    list [sakit_error {sakit::size::check_currents 0.64e-3 0.42e-3 0.49}] \
        [sakit_error {sakit::size::check_currents 0.64e-3 0.42e-3 0.5}]
} -result {{cmfb_share = 0.49: at least 0.5 of the sink current must be under VCMFB} {no error}}

# Rules on the sized devices, on a set that passes them all, one changed at a time

proc passing_set {} {
    small_tables
    # density 3 uA/um is gm/ID 17.5 at l 0.13, vds 0.3, where vdsat_eff is 0.095 V
    set devices {}
    foreach name {sink_bias sink_cmfb ncas} current {0.37e-3 0.37e-3 0.42e-3} {
        set fingers [expr {int(round($current / 3e-6 / 5.0))}]
        set device [nmos 0.13 $fingers 5.0 [expr {$fingers * 5.0 * 3e-6}]]
        dict set devices $name $device
    }
    dict set devices sink_bias current_a 0.37e-3
    dict set devices sink_cmfb current_a 0.37e-3
    dict set devices tail [dict create w_um 100 l_um 1.0 current_a 0.64e-3]
    dict set devices psrc [dict create w_um 100 l_um 1.0 current_a 0.42e-3]
    foreach name {rep_cmfb rep_bias rep_tail rep_src} {
        dict set devices $name [dict create w_um 40 l_um 0.5 current_a 1e-5]
    }
    return $devices
}

proc margins {value} {
    dict create ncas [dict create corner ss_hot vds_v 0.3 margin_v $value]
}

proc supply {total} {
    dict create total_a $total
}

set roomy {corner ss_hot swing_vpp 1.1}

test size-rules-1 {the passing set passes} -body {
    sakit_error {sakit::size::check_devices [passing_set] [margins 0.05] [supply 2.0e-3] $roomy}
} -result {no error}

test size-rules-2 {a sink whose vdsat_eff at ss_hot is just above 0.11 V fails} -body {
    # at l 0.13 and vds 0.3, 20 uA/um sits on the row of vdsat_eff 0.11 V
    # and 23 uA/um a tenth of the way to the next row, at 0.111 V
    set devices [passing_set]
    dict set devices sink_cmfb density_a_per_um 2e-5
    set at [sakit_error {sakit::size::check_devices $devices [margins 0.05] [supply 2.0e-3] $roomy}]
    dict set devices sink_cmfb density_a_per_um 2.3e-5
    list $at [sakit_error {sakit::size::check_devices $devices [margins 0.05] [supply 2.0e-3] $roomy}]
} -result {{no error} {device = sink_cmfb: vdsat_eff 0.1110 V at ss_hot, above 0.11 V below the outputs}}

test size-rules-3 {a margin of 49.9 mV between vds and the saturation voltage fails} -body {
    sakit_error {sakit::size::check_devices [passing_set] [margins 0.0499] [supply 2.0e-3] $roomy}
} -result {device = ncas: 49.9 mV between vds and vdsat_eff at ss_hot, less than 50 mV}

test size-rules-4 {a replica of 19.9 um2 fails} -body {
    set devices [passing_set]
    dict set devices rep_bias w_um 39.8
    sakit_error {sakit::size::check_devices $devices [margins 0.05] [supply 2.0e-3] $roomy}
} -result {device = rep_bias: gate area 19.90 um2, less than 20 um2 for a replica}

test size-rules-5 {VDD, DVDD and IBIAS together just above 2.0 mA fails} -body {
    sakit_error {sakit::size::check_devices [passing_set] [margins 0.05] [supply 2.0001e-3] $roomy}
} -result {supply = 2.0001 mA: VDD, DVDD and IBIAS together above 2.0 mA at 1.2 V}

test size-rules-6 {sinks that do not carry half the tail and the branch fail} -body {
    set devices [passing_set]
    dict set devices sink_bias current_a 0.3e-3
    sakit_error {sakit::size::check_devices $devices [margins 0.05] [supply 2.0e-3] $roomy}
} -match glob -result {device = sink_cmfb: the sinks carry 0.00067 A, not half the tail and the branch (0.00074 A)}

test size-rules-7 {a sink under VCMFB smaller than the one on VBN fails} -body {
    set devices [passing_set]
    dict set devices sink_bias current_a 0.38e-3
    dict set devices sink_cmfb current_a 0.36e-3
    sakit_error {sakit::size::check_devices $devices [margins 0.05] [supply 2.0e-3] $roomy}
} -match glob -result {cmfb_share = 0.486*: at least 0.5 of the sink current must be under VCMFB}

# Worst corners

test size-worst-1 {the worst corner of a quantity is found in both orders} -body {
    small_tables
    set slow [sakit::table::read [makeFile [string map {"corner tt" "corner ss_hot" "\t5e-06\t15\t" "\t4e-06\t15\t"} [readfile $::small]] slower.tsv]]
    dict set ::sakit::size::tables nmos ss_hot $slow
    # at 4.5 uA/um the slow copy gives the lower gm/ID
    list [sakit::size::worst_corner nmos 0.13 0.3 4.5e-6 gm_id above {tt ss_hot}] \
        [sakit::size::worst_corner nmos 0.13 0.3 4.5e-6 gm_id above {ss_hot tt}] \
        [sakit::size::worst_corner nmos 0.13 0.3 4.5e-6 gm_id below {tt ss_hot}] \
        [sakit::size::worst_corner nmos 0.13 0.3 4.5e-6 gm_id below {ss_hot tt}]
} -result {ss_hot ss_hot tt tt}

test size-densest-1 {the densest device that keeps gm/ID 17.5 sits at the hand-interpolated density} -body {
    small_tables
    lassign [sakit::size::densest test nmos 0.13 0.3 gm_id above 17.5 {tt}] density corner
    list [format %.3g $density] $corner
} -result {3e-06 tt}

test size-densest-2 {a gm/ID that no density reaches names the device} -body {
    small_tables
    sakit_error {sakit::size::densest pair nmos 0.13 0.3 gm_id above 26 {tt}}
} -result {device = pair: no density at l = 0.13 um keeps gm_id above 26 at every corner}

# Predictions against hand calculations

proc figures {args} {
    set fig {}
    foreach {name values} $args {
        dict set small $name $values
    }
    return $small
}

test size-gain-1 {the gain of the boosted stack matches a hand calculation} -body {
    # rx = 1/(2e-5) = 50 kohm, down = 100 rx = 5 Mohm, up = 100 / 1e-5 = 10 Mohm;
    # each booster: 1e-4 x (1 Mohm || 100 x 1 Mohm) = 99.01, so R = 500.05 and
    # 1000.1 Mohm, Rout = 333.37 Mohm and the gain 1e-3 Rout, 110.46 dB
    set booster {gm 1e-4 gds 1e-6}
    set fig [figures pair {gm 1e-3 gds 0} sink_bias {gds 1e-5} sink_cmfb {gds 1e-5} ncas {gm 1e-3 gds 1e-5} \
        nb_sink {gds 1e-6} nb_pair {gm 1e-4 gds 0} nb_cas $booster nb_load {gds 1e-6} \
        pcas {gm 1e-3 gds 1e-5} psrc {gds 1e-5} \
        pb_src {gds 1e-6} pb_pair {gm 1e-4 gds 0} pb_cas $booster pb_load {gds 1e-6}]
    set gain [sakit::size::gain $fig]
    list [format %.2f [dict get $gain gain_db]] [format %.2f [dict get $gain nbooster_db]] \
        [format %.4g [dict get $gain down_unboosted_ohm]] [format %.4g [dict get $gain up_unboosted_ohm]]
} -result {110.46 39.91 5e+06 1e+07}

test size-pm-1 {the phase margin matches a hand calculation} -body {
    # unity 0.5 x 5e-3 / 1 pF = 2.5e9 rad/s against 5e-3 / 1 pF: 90 - atan(0.5)
    format %.2f [sakit::size::phase_margin 5e-3 5e-3 1e-12 0.5 1e-12]
} -result {63.43}

test size-pm-2 {a heavier folding node lowers the margin and a heavier load raises it} -body {
    set base [sakit::size::phase_margin 5e-3 5e-3 1e-12 0.5 1e-12]
    list [expr {[sakit::size::phase_margin 5e-3 5e-3 1e-12 0.5 2e-12] < $base}] \
        [expr {[sakit::size::phase_margin 5e-3 5e-3 2e-12 0.5 1e-12] > $base}]
} -result {1 1}

test size-noise-1 {the input-referred noise matches a hand calculation} -body {
    # each side 6e-24 A2/Hz from pair, sinks and top source, plus each
    # booster's 6e-18 V2/Hz through its node: sqrt(2 x 6.003e-24 / (4e-3)^2)
    set booster {gm 1e-4 sid 1e-26}
    set fig [figures pair {gm 4e-3 gds 0 sid 1e-24} sink_bias {gds 1e-5 sid 2e-24} sink_cmfb {gds 1e-5 sid 2e-24} \
        psrc {gds 1e-5 sid 1e-24} nb_pair $booster nb_sink {sid 1e-26} nb_load {sid 1e-26} \
        pb_pair $booster pb_src {sid 1e-26} pb_load {sid 1e-26}]
    format %.4f [expr {[sakit::size::noise $fig {x_f 1e-12} 1e6] * 1e9}]
} -result {0.8663}

test size-cm-1 {the three-sigma common-mode error matches a hand calculation} -body {
    # sigma(VT) = A_VT / sqrt(W L) and sigma(beta) = A_beta / sqrt(W L) for
    # every current source, referred through the sinks' gm; 5.959 mV by a
    # separate calculation of the same sums
    set mismatch {sg13_lv_nmos {avt_mv_um 4.0 abeta_pct_um 0.5 vt_floor_mv 0 beta_floor_pct 0 dw_nm 0 dl_nm 0}
        sg13_lv_pmos {avt_mv_um 2.0 abeta_pct_um 0.3 vt_floor_mv 0 beta_floor_pct 0 dw_nm 0 dl_nm 0}}
    set devices {}
    set fig {}
    foreach {name type w l current gm} {
        tail pmos 100 1 400e-6 4e-3  psrc pmos 400 0.5 300e-6 6e-3
        sink_bias nmos 200 0.5 250e-6 5e-3  sink_cmfb nmos 200 0.5 250e-6 5e-3
        rep_tail pmos 10 1 40e-6 4e-4  rep_src pmos 40 0.5 30e-6 6e-4
        rep_bias nmos 20 0.5 25e-6 5e-4  rep_cmfb nmos 20 0.5 25e-6 5e-4
    } {
        dict set devices $name [dict create type $type w_um $w l_um $l current_a $current]
        dict set fig $name [dict create gm $gm]
    }
    format %.3f [expr {[sakit::size::cm_sigma $devices $fig $mismatch] * 1e3}]
} -result {5.959}

test size-cm-2 {width and length drawn once an instance add to the gain-factor spread} -body {
    # 2 nm of length on 0.5 um is 0.4% of beta, against 0.5/sqrt(100) =
    # 0.05% from the area term: sqrt(0.0005^2 + 0.004^2) = 0.4031%
    set mismatch {sg13_lv_nmos {avt_mv_um 4.0 abeta_pct_um 0.5 vt_floor_mv 0 beta_floor_pct 0 dw_nm 0 dl_nm 2.0}}
    set spread [sakit::size::spread {type nmos w_um 200 l_um 0.5 current_a 250e-6} {gm 5e-3} $mismatch]
    format %.4f [expr {[dict get $spread beta] * 100}]
} -result {0.4031}

test size-settle-1 {without doublets the settling prediction is eq. 3.19 with the switch delay} -body {
    set plain [sakit::integrator::settle_time 0.39 2e8 1.3e-9 1e-3 0.4e-9]
    set here [sakit::size::settle 0.39 2e8 1.3e-9 0.4e-9 {} 1e-3]
    expr {abs($plain - $here) < 1e-12}
} -result {1}

test size-settle-2 {a doublet adds its share, decaying with its own time constant} -body {
    # a small step settles linearly: e^-10 + 0.01 e^-10 at 10 ns
    format %.5g [sakit::size::residue 1e-3 1e9 1e-9 0 {0.01 1e-9} 10e-9]
} -result {4.5854e-05}

test size-settle-3 {a slower doublet makes the settling longer} -body {
    set fast [sakit::size::settle 0.39 2e8 1.3e-9 0.4e-9 {0.02 1e-9} 1e-3]
    set slow [sakit::size::settle 0.39 2e8 1.3e-9 0.4e-9 {0.02 2e-9} 1e-3]
    expr {$slow > $fast}
} -result {1}

test size-fringe-1 {a table's capacitance moves to another finger count by the model's fringe share} -body {
    # two edges of 0.2 fF/um for the NMOS gate: from two fingers to four
    # takes off 0.4 x (1/2 - 1/4) = 0.1 fF/um, the drain's one edge 0.05
    list [format %.3g [sakit::kit::per_finger sg13_lv_nmos cgg_per_um 1.34e-15 2 4]] \
        [format %.3g [sakit::kit::per_finger sg13_lv_nmos cdd_per_um 0.5e-15 2 4]] \
        [format %.3g [sakit::kit::per_finger sg13_lv_pmos cgg_per_um 1.24e-15 2 1]] \
        [sakit_error {sakit::kit::per_finger nokit_nmos cgg_per_um 1e-15 2 4}]
} -result {1.24e-15 4.5e-16 1.34e-15 {device = nokit_nmos: no fringe capacitance known}}

# Inputs

proc ota_with {key value} {
    variant [file join $::root specs reference_ota.tcl] [list int1_ota {*}$key] $value ota
}

test size-input-1 {the reference budgets read} -body {
    dict get [sakit::size::read_inputs [file join $root specs reference_ota.tcl]] finger_um
} -result {5.0}

test size-input-2 {a missing budget names its key} -body {
    sakit_error {sakit::size::read_inputs [ota_with pair_gm_id <missing>]}
} -match glob -result {int1_ota.pair_gm_id = (missing): every budget of int1_ota is needed*}

test size-input-3 {a garbled budget names its key and value} -body {
    sakit_error {sakit::size::read_inputs [ota_with branch_share much]}
} -result {int1_ota.branch_share = much: not a number of kind real}

test size-input-4 {a job without lengths fails} -body {
    sakit_error {sakit::size::read_inputs [ota_with {lengths sink} {}]}
} -match glob -result {int1_ota.lengths.sink = (empty): *}

test size-input-8 {a width bound for a job that has none fails} -body {
    sakit_error {sakit::size::read_inputs [ota_with {widest_um pair} 500]}
} -result {int1_ota.widest_um.pair = 500: unknown job (tail, sink, psrc)}

test size-input-5 {a system result without its requirements fails naming the key} -body {
    set text [readfile [file join $cases system_small.tcl]]
    set path [makeFile [string map {"loop \{" "lost \{"} $text] system_noloop.tcl]
    sakit_error {sakit::size::read_system $path}
} -match glob -result {system = *: * is missing (rerun sakit system)}

test size-input-6 {a missing table names the corner and the step that writes it} -body {
    sakit_error {sakit::size::load_tables [file join [temporaryDirectory] none] {nokit_corner {process tt vdd 1.2 temp 27 cap typ}}}
} -match glob -result {table = *none/nokit_corner-sg13_lv_nmos.tsv: cannot be read (run sakit gmid)}

test size-input-7 {a table swept at another corner than the limits file names fails} -body {
    set folder [makeDirectory swept]
    file copy -force $small [file join $folder ss_hot-sg13_lv_nmos.tsv]
    sakit_error {sakit::size::load_tables $folder {ss_hot {process ss vdd 1.08 temp 85 cap wcs}}}
} -match glob -result {table = *ss_hot-sg13_lv_nmos.tsv: holds sg13_lv_nmos at tt, not sg13_lv_nmos at ss_hot}

cleanupTests
