namespace eval sakit::size {
    # Rules that every sizing holds; they are not inputs
    variable rules {
        steer_floor 0.2
        cmfb_share_min 0.5
        replica_area_um2 20
        vdsat_nmos_max_v 0.11
        vdsat_corner ss_hot
        margin_v 0.05
        supply_max_a 2.0e-3
        supply_v 1.2
        swing_offset_v 0.02
        pm_min_deg 60
        rounds 10
        converged 0.01
    }
    # key {kind least greatest} of the OTA inputs
    variable schema {
        finger_um {real 1.0 10.0}
        branch_share {real 0.0 2.0}
        pair_gm_id {real 5 30}
        cmfb_share {real 0.0 1.0}
        ibias_a {real 1e-6 100e-6}
        vcmi_v {real 0.1 0.6}
        drive_a {real 0.0 1e-3}
        feed_a {real 1e-6 100e-6}
        booster_tail_a {real 1e-6 1e-3}
        booster_fold_a {real 1e-6 1e-3}
        booster_gm_id {real 5 30}
        replica_divider {int 1 100}
        gm_margin {real 1.0 2.0}
        cascode_gm_gds {real 1 1000}
        top_gm_id {real 5 30}
        nmos_vdsat_v {real 0.05 0.11}
        follower_gm_id {real 5 30}
    }
    variable jobs {pair tail sink ncas psrc pcas booster}
    variable types {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable tables {}
    # finger count of the sweep, for the fringe share of the capacitances
    variable swept 1
    # lengths that the first round picked, kept by the later rounds, because a
    # length that flips between rounds makes the rounds swing between two sizings
    variable pinned {}
}

# A device's lengths, or the one that the first round picked for it
proc sakit::size::lengths {name lengths} {
    variable pinned
    if {[dict exists $pinned $name]} {
        return [list [dict get $pinned $name]]
    }
    return $lengths
}

# Inputs

proc sakit::size::read_inputs {path} {
    variable schema
    variable jobs
    set data [sakit::readdict ota $path "a dict of OTA budgets"]
    if {![dict exists $data int1_ota]} {
        sakit::fail "ota = $path: has no int1_ota section"
    }
    set inputs [dict get $data int1_ota]
    if {[catch {dict size $inputs}]} {
        sakit::fail "int1_ota = [sakit::short $inputs]: not a dict ($path)"
    }
    set plain [dict remove $inputs lengths widest_um]
    sakit::checkkeys int1_ota. $plain $schema "every budget of int1_ota is needed ($path)"
    foreach key {lengths widest_um} {
        if {![dict exists $inputs $key] || [catch {dict size [dict get $inputs $key]}]} {
            sakit::fail "int1_ota.$key = (missing): a dict is needed ($path)"
        }
    }
    foreach job $jobs {
        if {![dict exists $inputs lengths $job]} {
            sakit::fail "int1_ota.lengths.$job = (missing): every job needs its lengths ($path)"
        }
        set list [dict get $inputs lengths $job]
        if {[llength $list] == 0} {
            sakit::fail "int1_ota.lengths.$job = (empty): at least one length is needed ($path)"
        }
        foreach l $list {
            sakit::checkvalue int1_ota.lengths.$job $l {real 0.13 10.0}
        }
    }
    dict for {job l} [dict get $inputs lengths] {
        if {$job ni $jobs} {
            sakit::fail "int1_ota.lengths.$job = $l: unknown job ([join $jobs {, }])"
        }
    }
    dict for {job width} [dict get $inputs widest_um] {
        if {$job ni {tail sink psrc}} {
            sakit::fail "int1_ota.widest_um.$job = $width: unknown job (tail, sink, psrc)"
        }
    }
    foreach job {tail sink psrc} {
        if {![dict exists $inputs widest_um $job]} {
            sakit::fail "int1_ota.widest_um.$job = (missing): needed ($path)"
        }
        sakit::checkvalue int1_ota.widest_um.$job [dict get $inputs widest_um $job] {real 1 100000}
    }
    return $inputs
}

# A system result with the requirements that sizing reads
proc sakit::size::read_system {path} {
    set result [sakit::loads::read $path]
    foreach keys {
        {spec supply_min_v} {spec supply_v} {spec full_scale_v} {spec settle_ns} {spec settle_error}
        {circuit int1 tail_a} {circuit int1 gm_id} {quantized counts} {quantized coefficients}
        {requirements int1 loop tau_s} {requirements int1 gain db} {requirements int1 gm_s}
    } {
        if {![dict exists $result {*}$keys]} {
            sakit::fail "system = $path: [join $keys .] is missing (rerun sakit system)"
        }
    }
    return $result
}

proc sakit::size::load_tables {folder corners} {
    variable tables
    variable types
    variable swept
    set tables {}
    set swept ""
    dict for {type device} $types {
        dict for {corner values} $corners {
            set table [sakit::table::load $folder $corner $device]
            set sweep [dict get $table sweep]
            if {[dict get $sweep corner] ne $corner || [dict get $sweep device] ne $device} {
                sakit::fail "table = [dict get $table path]: holds [dict get $sweep device] at [dict get $sweep corner], not $device at $corner"
            }
            if {abs([dict get $sweep temp] - [dict get $values temp]) > 1e-9 || [dict get $sweep process] ne [dict get $values process]} {
                sakit::fail "table = [dict get $table path]: swept at [dict get $sweep process], [dict get $sweep temp] C, not as the limits file's $corner"
            }
            if {$swept eq ""} {
                set swept [dict get $sweep fingers]
            } elseif {[dict get $sweep fingers] != $swept} {
                sakit::fail "table = [dict get $table path]: swept at [dict get $sweep fingers] fingers, the others at $swept"
            }
            dict set tables $type $corner $table
        }
    }
}

proc sakit::size::read_mismatch {path} {
    variable types
    set data [sakit::readdict mismatch $path "a mismatch result"]
    dict for {type device} $types {
        foreach key {avt_mv_um abeta_pct_um vt_floor_mv beta_floor_pct dw_nm dl_nm} {
            if {![dict exists $data $device $key]} {
                sakit::fail "mismatch = $path: $device.$key is missing (rerun sakit mismatch)"
            }
            sakit::checkvalue $device.$key [dict get $data $device $key] {real 0 1000}
        }
    }
    return $data
}

# Table lookups

proc sakit::size::clamp {vds} {
    expr {min(0.6, max(0.05, $vds))}
}

# The saturation voltage of the margins is the lesser of the model's and the
# effective one: a PMOS keeps so much gm/gds at 0.3 V that its gm/gds halves
# at 0.15 to 0.2 V while the model puts it in saturation near 0.13 V. The
# effective one means nothing for a device that is not saturated at 0.3 V
# itself, so above 0.25 V the model's stands alone.
proc sakit::size::look {type corner l vds density quantity} {
    variable tables
    set table [dict get $tables $type $corner]
    set vds [sakit::size::clamp $vds]
    if {$quantity eq "saturation"} {
        set model [sakit::table::along $table $l $vds id_per_um $density vdsat_v]
        if {$model > 0.25} {
            return $model
        }
        return [expr {min($model, [sakit::table::along $table $l $vds id_per_um $density vdsat_eff_v])}]
    }
    sakit::table::along $table $l $vds id_per_um $density $quantity
}

proc sakit::size::span {type l vds corners} {
    variable tables
    set low 0.0
    set high Inf
    foreach corner $corners {
        lassign [sakit::table::range [dict get $tables $type $corner] $l [sakit::size::clamp $vds] id_per_um] a b
        set low [expr {max($low, $a)}]
        set high [expr {min($high, $b)}]
    }
    if {!($high > $low)} {
        sakit::fail "l = $l: the $type tables share no current density at vds = $vds V"
    }
    return [list $low $high]
}

# Highest current density (least width) at which QUANTITY stays below (or
# above) LIMIT at every corner; returns {density worst-corner}
proc sakit::size::densest {name type l vds quantity sense limit corners} {
    lassign [sakit::size::span $type $l $vds $corners] low high
    set low [expr {$low * 1.0001}]
    set high [expr {$high * 0.9999}]
    set passes [list apply {{type l vds quantity sense limit corners density} {
        foreach corner $corners {
            set value [sakit::size::look $type $corner $l $vds $density $quantity]
            if {($sense eq "below" && $value > $limit) || ($sense eq "above" && $value < $limit)} {
                return 0
            }
        }
        return 1
    }} $type $l $vds $quantity $sense $limit $corners]
    if {![{*}$passes $low]} {
        sakit::fail "device = $name: no density at l = $l um keeps $quantity $sense [format %.4g $limit] at every corner"
    }
    if {[{*}$passes $high]} {
        set density $high
    } else {
        lassign [sakit::integrator::bisect "$name density" $passes $high $low 1e-4 1] density
    }
    return [list $density [sakit::size::worst_corner $type $l $vds $density $quantity $sense $corners]]
}

# Corner where QUANTITY comes closest to its limit: the greatest for a
# ceiling, the least for a floor; the first wins a tie
proc sakit::size::worst_corner {type l vds density quantity sense corners} {
    set best ""
    foreach corner $corners {
        set value [sakit::size::look $type $corner $l $vds $density $quantity]
        if {$best eq "" || ($sense eq "below" && $value > $held) || ($sense eq "above" && $value < $held)} {
            set best $corner
            set held $value
        }
    }
    return $best
}

# Whole fingers of the input's finger width
proc sakit::size::fingers {width finger} {
    expr {max(1, int(ceil($width / $finger - 1e-9)))}
}

proc sakit::size::device {type l fingers finger current density job limit {vds 0.3}} {
    dict create type $type l_um $l finger_um $finger fingers $fingers m 1 \
        w_um [expr {$fingers * $finger}] current_a $current density_a_per_um $density job $job limit $limit vds_pick $vds
}

# A mirror of MASTER: same length and finger width, so the same density
proc sakit::size::mirror {master current job} {
    set density [dict get $master density_a_per_um]
    set finger [dict get $master finger_um]
    set fingers [expr {max(1, round($current / ($density * $finger)))}]
    set copied [expr {$fingers * $finger * $density}]
    sakit::size::device [dict get $master type] [dict get $master l_um] $fingers $finger $copied $density $job "mirror of [dict get $master job]"
}

# Device picking

# Current source: the longest of its lengths whose width stays within the
# widest allowed, at the highest density that keeps vdsat_eff within limit
proc sakit::size::source {name type lengths vds quantity limit current widest finger corners job} {
    set lengths [sakit::size::lengths $name $lengths]
    set chosen ""
    foreach l $lengths {
        if {[catch {sakit::size::densest $name $type $l $vds $quantity [sakit::size::sense $quantity] $limit $corners} found]} {
            continue
        }
        lassign $found density corner
        set width [expr {$current / $density}]
        if {$chosen eq "" || $width <= $widest} {
            set chosen [list $l $density $corner]
        }
    }
    if {$chosen eq ""} {
        sakit::fail "device = $name: no length of [join $lengths {, }] um keeps $quantity [sakit::size::sense $quantity] $limit at every corner"
    }
    lassign $chosen l density corner
    set fingers [sakit::size::fingers [expr {$current / $density}] $finger]
    set density [expr {$current / ($fingers * $finger)}]
    sakit::size::device $type $l $fingers $finger $current $density $job "[sakit::size::said $quantity $limit] at $corner" $vds
}

# Cascode: the shortest length whose gm/gds holds at every corner, at the
# highest density that keeps vdsat_eff within limit
proc sakit::size::cascode {name type lengths vds quantity limit least current finger corners job} {
    set lengths [sakit::size::lengths $name $lengths]
    foreach l $lengths {
        if {[catch {sakit::size::densest $name $type $l $vds $quantity [sakit::size::sense $quantity] $limit $corners} found]} {
            continue
        }
        lassign $found density corner
        set weakest [sakit::size::worst_corner $type $l $vds $density gm_gds above $corners]
        if {[sakit::size::look $type $weakest $l $vds $density gm_gds] >= $least || $l == [lindex $lengths end]} {
            set fingers [sakit::size::fingers [expr {$current / $density}] $finger]
            set density [expr {$current / ($fingers * $finger)}]
            return [sakit::size::device $type $l $fingers $finger $current $density $job \
                "[sakit::size::said $quantity $limit] at $corner, gm/gds at $weakest" $vds]
        }
    }
    sakit::fail "device = $name: no length of [join $lengths {, }] um keeps $quantity [sakit::size::sense $quantity] $limit at every corner"
}

proc sakit::size::said {quantity limit} {
    set label [dict get {gm_id gm/ID vdsat_eff_v vdsat_eff saturation {saturation voltage}} $quantity]
    expr {$quantity eq "gm_id" ? "$label [format %.2f $limit]" : "$label [format %.3f $limit] V"}
}

proc sakit::size::sense {quantity} {
    expr {$quantity eq "gm_id" ? "above" : "below"}
}

# Transconductor: the highest density at which gm/ID reaches TARGET at
# every corner, so the least width and gate capacitance
proc sakit::size::transconductor {name type l vds target current finger corners job {multiple 1}} {
    lassign [sakit::size::densest $name $type $l $vds gm_id above $target $corners] density corner
    set fingers [sakit::size::fingers [expr {$current / $density}] $finger]
    set fingers [expr {int(ceil($fingers / double($multiple))) * $multiple}]
    set density [expr {$current / ($fingers * $finger)}]
    sakit::size::device $type $l $fingers $finger $current $density $job "gm/ID [format %.2f $target] at $corner"
}

# Gate-source voltage of a device at a corner; a diode's drain sits at its gate
proc sakit::size::vgs {device corner vds} {
    sakit::size::look [dict get $device type] $corner [dict get $device l_um] $vds [dict get $device density_a_per_um] vgs_v
}

proc sakit::size::diode_vgs {device corner} {
    set vds 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set vds [sakit::size::vgs $device $corner $vds]
    }
    return $vds
}

proc sakit::size::at {device corner vds quantity} {
    sakit::size::look [dict get $device type] $corner [dict get $device l_um] $vds [dict get $device density_a_per_um] $quantity
}

# Diode whose density sets a bias voltage: bisection on the density for
# the least of a margin over the corners to equal a target
proc sakit::size::bias_density {name type l corners margin target} {
    lassign [sakit::size::span $type $l 0.6 $corners] low high
    lassign [sakit::size::span $type $l 0.3 $corners] low2 high2
    set low [expr {max($low, $low2) * 1.001}]
    set high [expr {min($high, $high2) * 0.999}]
    set predicate [list apply {{margin target density} {
        expr {[{*}$margin $density] >= $target}
    }} $margin $target]
    if {![{*}$predicate $high]} {
        sakit::fail "device = $name: no density of its diode reaches the margin of [format %.3f $target] V at every corner"
    }
    if {[{*}$predicate $low]} {
        return $low
    }
    lindex [sakit::integrator::bisect "$name density" $predicate $low $high 1e-4 1] 0
}

# A mirror group: a diode and every device at its gate voltage share length
# and finger width. The finger width is chosen so that the diode carries
# its current in whole fingers at the density that the group's job picked.
proc sakit::size::group {type l density diode_a finger} {
    set count [expr {max(1, int(ceil($diode_a / ($density * $finger) - 1e-9)))}]
    set width [expr {floor($diode_a / ($count * $density) * 100.0) / 100.0}]
    set width [expr {max($width, 0.15)}]
    set density [expr {$diode_a / ($count * $width)}]
    sakit::size::device $type $l $count $width $diode_a $density diode ""
}

proc sakit::size::member {group current job} {
    set device [sakit::size::mirror $group $current $job]
    dict set device limit "mirror of its diode"
    return $device
}

# Node voltages of one corner. X and Y are the folding and top-source
# nodes, which the boosters hold at their replicas' XR and YR.
proc sakit::size::nodes {devices corner vdd offset vcmi} {
    set get [list apply {{devices name} {dict get $devices $name}} $devices]
    set x [expr {[sakit::size::diode_vgs [{*}$get bias_cn] $corner] - [sakit::size::vgs [{*}$get rep_ncas] $corner 0.3]}]
    set ydrop [expr {[sakit::size::diode_vgs [{*}$get bias_cp] $corner] - [sakit::size::vgs [{*}$get rep_pcas] $corner 0.3]}]
    set y [expr {$vdd - $ydrop}]
    set vcm [expr {$vdd / 2.0 + $offset}]
    set vsg_pair [sakit::size::vgs [{*}$get pair] $corner 0.6]
    set tail [expr {$vcmi + $vsg_pair}]
    set vbcm [sakit::size::vgs [{*}$get rep_cmfb] $corner $x]
    set reptop [expr {$vbcm + [sakit::size::vgs [{*}$get rep_follow] $corner [expr {$vdd - $vbcm}]]}]
    set gate_ncas [expr {$x + [sakit::size::vgs [{*}$get ncas] $corner [expr {$vcm - $x}]]}]
    set gate_pcas [expr {$y - [sakit::size::vgs [{*}$get pcas] $corner [expr {$y - $vcm}]]}]
    set nb_source [expr {$x + [sakit::size::vgs [{*}$get nb_pair] $corner 0.5]}]
    set pb_source [expr {$y - [sakit::size::vgs [{*}$get pb_pair] $corner 0.45]}]
    set pdiode [sakit::size::diode_vgs [{*}$get rep_pdiode] $corner]
    dict create vdd $vdd vcm $vcm x $x y $y tail $tail vbcm $vbcm gate_ncas $gate_ncas gate_pcas $gate_pcas \
        nb_source $nb_source pb_source $pb_source rep_pdrain $pdiode rep_top $reptop \
        vbp_tail [expr {$vdd - [sakit::size::diode_vgs [{*}$get bias_pt] $corner]}] \
        vbp_source [expr {$vdd - [sakit::size::diode_vgs [{*}$get bias_ps] $corner]}] \
        vcn [sakit::size::diode_vgs [{*}$get bias_cn] $corner] \
        vcp [expr {$vdd - [sakit::size::diode_vgs [{*}$get bias_cp] $corner]}] \
        vbn [sakit::size::diode_vgs [{*}$get bias_in] $corner]
}

# Drain-source voltage (magnitude) of each device at a corner. Booster
# loads and cascodes are taken on the output side, where the room is less.
proc sakit::size::drains {nodes} {
    dict with nodes {}
    dict create \
        pair [expr {$tail - $x}] tail [expr {$vdd - $tail}] \
        sink_bias $x sink_cmfb $x ncas [expr {$vcm - $x}] pcas [expr {$y - $vcm}] psrc [expr {$vdd - $y}] \
        nb_pair [expr {$nb_source - $x}] nb_tail [expr {$vdd - $nb_source}] nb_sink $x \
        nb_cas [expr {$gate_ncas - $x}] nb_load [expr {$vdd - $gate_ncas}] \
        pb_pair [expr {$y - $pb_source}] pb_tail $pb_source pb_src [expr {$vdd - $y}] \
        pb_cas [expr {$y - $gate_pcas}] pb_load $gate_pcas \
        bias_in $vbn bias_pt [expr {$vdd - $vbp_tail}] bias_ps [expr {$vdd - $vbp_source}] \
        bias_cn $vcn bias_cp [expr {$vdd - $vcp}] \
        feed_pt $vbp_tail feed_ps $vbp_source feed_cn [expr {$vdd - $vcn}] feed_cp $vcp \
        rep_src [expr {$vdd - $rep_top}] rep_ncas [expr {$rep_top - $x}] rep_tail [expr {$vdd - $x}] \
        rep_follow [expr {$vdd - $vbcm}] rep_fsink $vbcm \
        rep_bias $x rep_cmfb $x rep_psrc [expr {$vdd - $y}] rep_pcas [expr {$y - $rep_pdrain}] rep_pdiode $rep_pdrain
}

# Rules on the branch currents, checked before any device is picked
proc sakit::size::check_currents {tail branch share} {
    variable rules
    set floor [dict get $rules steer_floor]
    set kept [expr {$branch - $tail / 2.0}]
    if {$kept < $floor * $branch - 1e-12} {
        sakit::fail "branch_a = [format %.4g $branch]: under full steering the cascode keeps [format %.4g $kept] A, less than [expr {round($floor * 100)}]% of its branch (tail [format %.4g $tail] A)"
    }
    if {$share < [dict get $rules cmfb_share_min]} {
        sakit::fail "cmfb_share = $share: at least [dict get $rules cmfb_share_min] of the sink current must be under VCMFB"
    }
}

# Every device of the OTA for a needed pair gm. Each job picks its length
# and density at the worst corner for that job.
proc sakit::size::design {inputs system corners gm_needed} {
    variable rules
    set names [dict keys $corners]
    set finger [dict get $inputs finger_um]
    set lengths [dict get $inputs lengths]
    set widest [dict get $inputs widest_um]
    set pair_gmid [dict get $inputs pair_gm_id]
    set tail_a [expr {2.0 * $gm_needed * [dict get $inputs gm_margin] / $pair_gmid}]
    set branch [expr {[dict get $inputs branch_share] * $tail_a}]
    set share [dict get $inputs cmfb_share]
    set vcmi [dict get $inputs vcmi_v]
    set feed [dict get $inputs feed_a]
    set margin [dict get $rules margin_v]
    # at most a little under the rule, because whole fingers of a mirror
    # group move its density by up to a few per cent
    set target [expr {min([dict get $inputs nmos_vdsat_v], [dict get $rules vdsat_nmos_max_v] - 0.002)}]
    set slow [list [dict get $rules vdsat_corner]]
    sakit::size::check_currents $tail_a $branch $share
    set sink_a [expr {$tail_a / 2.0 + $branch}]
    set devices {}

    # input pair: its gm/ID at its worst corner sets the tail, and the
    # fingers come in units of eight for ABBA
    dict set devices pair [sakit::size::transconductor pair pmos [lindex [dict get $lengths pair] 0] 0.6 \
        $pair_gmid [expr {$tail_a / 2.0}] $finger $names "gm per current and input capacitance" 8]

    dict set devices ncas [sakit::size::cascode ncas nmos [dict get $lengths ncas] 0.4 vdsat_eff_v $target \
        [dict get $inputs cascode_gm_gds] $branch $finger $slow "NMOS cascode"]

    # folding sinks and the NMOS mirror group
    set sinks [sakit::size::source sink nmos [dict get $lengths sink] 0.15 vdsat_eff_v $target $sink_a \
        [dict get $widest sink] $finger $slow "folding sink"]
    set vbn [sakit::size::group nmos [dict get $sinks l_um] [dict get $sinks density_a_per_um] [dict get $inputs ibias_a] $finger]
    dict set vbn job "IBIAS diode"
    dict set vbn limit "density of the sinks"
    dict set devices bias_in $vbn
    set cmfb [sakit::size::member $vbn [expr {$share * $sink_a}] "folding sink under VCMFB"]
    set bias [sakit::size::member $vbn [expr {$sink_a - [dict get $cmfb current_a]}] "folding sink on VBN"]
    if {[dict get $cmfb fingers] < [dict get $bias fingers]} {
        dict set cmfb fingers [dict get $bias fingers]
        dict set cmfb w_um [expr {[dict get $cmfb fingers] * [dict get $cmfb finger_um]}]
        dict set cmfb current_a [expr {[dict get $cmfb w_um] * [dict get $cmfb density_a_per_um]}]
    }
    dict set bias vds_pick 0.15
    dict set cmfb vds_pick 0.15
    dict set devices sink_bias $bias
    dict set devices sink_cmfb $cmfb

    # cascodes below and above the outputs
    set top [dict get $inputs top_gm_id]
    set psrc [sakit::size::source psrc pmos [dict get $lengths psrc] 0.2 gm_id $top $branch \
        [dict get $widest psrc] $finger $names "PMOS top source"]
    dict set devices pcas [sakit::size::cascode pcas pmos [dict get $lengths pcas] 0.35 gm_id $top \
        [dict get $inputs cascode_gm_gds] $branch $finger $names "PMOS cascode"]

    # tail: its room is what the slowest pair leaves at the lowest supply
    set room Inf
    foreach corner $names {
        set vsg [sakit::size::vgs [dict get $devices pair] $corner 0.6]
        set room [expr {min($room, [dict get $corners $corner vdd] - $vcmi - $vsg - $margin)}]
    }
    set tail [sakit::size::source tail pmos [dict get $lengths tail] [expr {max(0.05, $room)}] saturation $room $tail_a \
        [dict get $widest tail] $finger $names "tail"]

    # PMOS mirror groups of the tail and of the top sources
    set vbpt [sakit::size::group pmos [dict get $tail l_um] [dict get $tail density_a_per_um] $feed $finger]
    dict set vbpt job "tail bias diode"
    dict set vbpt limit "density of the tail"
    dict set devices bias_pt $vbpt
    dict set devices tail [sakit::size::member $vbpt $tail_a "tail"]
    set vbps [sakit::size::group pmos [dict get $psrc l_um] [dict get $psrc density_a_per_um] $feed $finger]
    dict set vbps job "top-source bias diode"
    dict set vbps limit "density of the top sources"
    dict set devices bias_ps $vbps
    dict set devices psrc [sakit::size::member $vbps $branch "PMOS top source"]
    dict set devices feed_pt [sakit::size::member $vbn $feed "feed of the tail bias"]
    dict set devices feed_ps [sakit::size::member $vbn $feed "feed of the top-source bias"]

    # replica of one folding node, which makes VBCM and the NMOS booster's reference XR
    set divider [sakit::size::divider $inputs $devices]

    # the copied devices take whole multiples of the divider, so that the
    # replica's fingers divide theirs exactly
    foreach {name multiple} [list tail [expr {2 * $divider}] psrc $divider sink_bias $divider sink_cmfb $divider] {
        set device [dict get $devices $name]
        set fingers [expr {max($multiple, round([dict get $device fingers] / double($multiple)) * $multiple)}]
        dict set device fingers $fingers
        dict set device w_um [expr {$fingers * [dict get $device finger_um]}]
        dict set device current_a [expr {[dict get $device w_um] * [dict get $device density_a_per_um]}]
        dict set devices $name $device
    }
    set ncas [dict get $devices ncas]
    dict set devices rep_ncas [sakit::size::scaled $ncas $divider "replica cascode"]
    dict set devices rep_src [sakit::size::member $vbps [expr {[dict get $devices psrc current_a] / $divider}] "replica top source"]
    dict set devices rep_tail [sakit::size::member $vbpt [expr {[dict get $devices tail current_a] / (2.0 * $divider)}] "replica tail half"]
    dict set devices rep_bias [sakit::size::member $vbn [expr {[dict get $devices sink_bias current_a] / $divider}] "replica sink on VBN"]
    dict set devices rep_cmfb [sakit::size::member $vbn [expr {[dict get $devices sink_cmfb current_a] / $divider}] "VBCM replica sink"]
    # the replica's top node drives VBCM through a source follower, because
    # a sink's gate at 85 C sits too low to carry the folding node and the
    # replica cascode's saturation, and VBCM must drive the CMFB capacitors
    dict set devices rep_follow [sakit::size::transconductor rep_follow nmos [dict get $devices sink_bias l_um] 0.6 \
        [dict get $inputs follower_gm_id] $feed $finger $names "VBCM follower"]
    dict set devices rep_fsink [sakit::size::member $vbn $feed "VBCM follower's sink"]

    # replica of one top-source node for the PMOS booster's reference YR
    # its mismatch only moves Y, so it takes the input's divider whatever the area
    set pcas [dict get $devices pcas]
    set thin [dict get $inputs replica_divider]
    dict set devices rep_pcas [sakit::size::scaled $pcas $thin "replica PMOS cascode"]
    dict set devices rep_psrc [sakit::size::member $vbps [expr {[dict get $devices psrc current_a] / $thin}] "replica top source of YR"]
    dict set devices rep_pdiode [sakit::size::member $vbn [expr {[dict get $devices psrc current_a] / $thin}] "YR replica's load"]
    dict set devices rep_pdiode limit "density of the NMOS group"

    # cascode bias diodes, set so that X and Y keep the saturation margin
    # of the sinks and top sources at every corner
    dict set devices bias_cn [sakit::size::cascode_bias bias_cn nmos [dict get $ncas l_um] [dict get $devices rep_ncas] \
        [dict get $devices sink_cmfb] $names $feed $finger $margin \
        "NMOS cascode bias diode (VCN)" "sinks' margin at every corner"]
    dict set devices feed_cn [sakit::size::member $vbps $feed "feed of VCN"]
    dict set devices bias_cp [sakit::size::cascode_bias bias_cp pmos [dict get $pcas l_um] [dict get $devices rep_pcas] \
        [dict get $devices psrc] $names $feed $finger $margin \
        "PMOS cascode bias diode (VCP)" "top sources' margin at every corner"]
    dict set devices feed_cp [sakit::size::member $vbn $feed "feed of VCP"]

    # boosters: a folded cascode each, PMOS input for the NMOS cascode
    set bl [dict get $lengths booster]
    set btail [dict get $inputs booster_tail_a]
    set bfold [dict get $inputs booster_fold_a]
    set bgmid [dict get $inputs booster_gm_id]
    dict set devices nb_pair [sakit::size::booster_pair nb_pair pmos $bl 0.5 $bgmid [expr {$btail / 2.0}] \
        [dict get $inputs cascode_gm_gds] $finger $names "NMOS booster input pair"]
    dict set devices nb_tail [sakit::size::member $vbpt $btail "NMOS booster tail"]
    dict set devices nb_sink [sakit::size::member $vbn [expr {$btail / 2.0 + $bfold}] "NMOS booster folding sink"]
    dict set devices nb_cas [sakit::size::scaled_to $ncas $bfold "NMOS booster cascode"]
    dict set devices nb_load [sakit::size::transconductor nb_load pmos [lindex $bl end] 0.5 $bgmid $bfold $finger $names "NMOS booster mirror load"]
    dict set devices pb_pair [sakit::size::booster_pair pb_pair nmos $bl 0.45 $bgmid [expr {$btail / 2.0}] \
        [dict get $inputs cascode_gm_gds] $finger $names "PMOS booster input pair"]
    dict set devices pb_tail [sakit::size::member $vbn $btail "PMOS booster tail"]
    dict set devices pb_src [sakit::size::member $vbps [expr {$btail / 2.0 + $bfold}] "PMOS booster folding source"]
    dict set devices pb_cas [sakit::size::scaled_to $pcas $bfold "PMOS booster cascode"]
    dict set devices pb_load [sakit::size::transconductor pb_load nmos [lindex $bl end] 0.3 $bgmid $bfold $finger $names "PMOS booster mirror load"]
    return $devices
}

# Diode of a cascode bias: the node under the replica cascode sits its gate
# voltage less the cascode's own from the rail, and the density is the one
# at which the device under that node keeps MARGIN over its saturation
# voltage at its worst corner
proc sakit::size::cascode_bias {name type l replica guarded names feed finger margin job limit} {
    set room [list apply {{type l replica guarded names feed finger density} {
        set diode [sakit::size::group $type $l $density $feed $finger]
        set least Inf
        foreach corner $names {
            set drop [expr {[sakit::size::diode_vgs $diode $corner] - [sakit::size::vgs $replica $corner 0.3]}]
            set least [expr {min($least, $drop - [sakit::size::at $guarded $corner $drop saturation])}]
        }
        return $least
    }} $type $l $replica $guarded $names $feed $finger]
    set diode [sakit::size::group $type $l [sakit::size::bias_density $name $type $l $names $room $margin] $feed $finger]
    dict set diode job $job
    dict set diode limit $limit
    return $diode
}

# Booster input pair: the shortest length whose gm/gds holds, at the
# booster's gm/ID at every corner
proc sakit::size::booster_pair {name type lengths vds gmid current least finger corners job} {
    set lengths [sakit::size::lengths $name $lengths]
    foreach l $lengths {
        set device [sakit::size::transconductor $name $type $l $vds $gmid $current $finger $corners $job]
        set weakest [sakit::size::worst_corner $type $l $vds [dict get $device density_a_per_um] gm_gds above $corners]
        if {[sakit::size::at $device $weakest $vds gm_gds] >= $least || $l == [lindex $lengths end]} {
            dict set device limit "[dict get $device limit], gm/gds at $weakest"
            return $device
        }
    }
}

# A copy of DEVICE with a 1/DIVIDER share of its fingers, at its density
proc sakit::size::scaled {device divider job} {
    set fingers [expr {max(1, round([dict get $device fingers] / double($divider)))}]
    set current [expr {[dict get $device current_a] * $fingers / double([dict get $device fingers])}]
    sakit::size::device [dict get $device type] [dict get $device l_um] $fingers [dict get $device finger_um] \
        $current [dict get $device density_a_per_um] $job "replica of [dict get $device job]"
}

# A device at DEVICE's length, finger width and density for another current
proc sakit::size::scaled_to {device current job} {
    set density [dict get $device density_a_per_um]
    set fingers [expr {max(1, round($current / ($density * [dict get $device finger_um])))}]
    set density [expr {$current / ($fingers * [dict get $device finger_um])}]
    sakit::size::device [dict get $device type] [dict get $device l_um] $fingers [dict get $device finger_um] \
        $current $density $job "density of [dict get $device job]"
}

# The largest divider, up to the input's, that keeps every VBCM replica
# device at its least gate area
proc sakit::size::divider {inputs devices} {
    variable rules
    set least [dict get $rules replica_area_um2]
    set divider [dict get $inputs replica_divider]
    foreach {name share} {sink_cmfb 1.0 sink_bias 1.0 psrc 1.0 tail 0.5} {
        set device [dict get $devices $name]
        set area [expr {$share * [dict get $device w_um] * [dict get $device l_um]}]
        set divider [expr {min($divider, int(floor($area / $least + 1e-9)))}]
    }
    if {$divider < 1} {
        sakit::fail "replica_divider = [dict get $inputs replica_divider]: the sinks are smaller than one replica of $least um2"
    }

    return $divider
}

# Checks and predictions

# The output stack at the slow corner: the gain of one output against its
# voltage, with the cascodes' gm/gds read at their own drain voltages.
# Floor and ceiling are where the gain falls 6 dB below its peak, as the
# swing bench reads it, and VCM is their centre.
proc sakit::size::offset {devices corners vcmi} {
    variable rules
    set corner [dict get $rules vdsat_corner]
    set vdd [dict get $corners $corner vdd]
    set nodes [sakit::size::nodes $devices $corner $vdd 0.0 $vcmi]
    set small [sakit::size::smalls $devices $nodes $corner]
    set x [dict get $nodes x]
    set y [dict get $nodes y]
    set profile {}
    set peak 0.0
    for {set millivolt [expr {int(ceil(($x + 0.05) * 1000))}]} {$millivolt <= int(floor(($y - 0.05) * 1000))} {incr millivolt} {
        set out [expr {$millivolt / 1000.0}]
        dict set small ncas [sakit::size::small [dict get $devices ncas] $corner [expr {$out - $x}]]
        dict set small pcas [sakit::size::small [dict get $devices pcas] $corner [expr {$y - $out}]]
        set gain [expr {pow(10.0, [dict get [sakit::size::gain $small] gain_db] / 20.0)}]
        lappend profile $out $gain
        set peak [expr {max($peak, $gain)}]
    }
    if {[llength $profile] == 0} {
        sakit::fail "swing = 0 Vpp: X at [format %.3f $x] V and Y at [format %.3f $y] V leave no room for the outputs at $corner"
    }
    set floor ""
    set ceiling ""
    foreach {out gain} $profile {
        if {$gain >= $peak / 2.0} {
            if {$floor eq ""} {
                set floor $out
            }
            set ceiling $out
        }
    }
    set vcm [expr {($floor + $ceiling) / 2.0}]
    set shift [dict get $rules swing_offset_v]
    set below [expr {$vcm - $shift - $floor}]
    set above [expr {$ceiling - $vcm - $shift}]
    dict create corner $corner vdd_v $vdd vcm_v $vcm vcm_offset_v [expr {$vcm - $vdd / 2.0}] \
        floor_v $floor ceiling_v $ceiling room_below_v $below room_above_v $above \
        swing_vpp [expr {4.0 * min($below, $above)}] peak_gain_db [expr {20.0 * log10($peak)}]
}

# Drain-source voltage less vdsat_eff for every device at every corner;
# each device keeps its least margin and the corner of it
proc sakit::size::margins {devices corners offset vcmi} {
    set result {}
    dict for {corner values} $corners {
        set nodes [sakit::size::nodes $devices $corner [dict get $values vdd] $offset $vcmi]
        dict for {name vds} [sakit::size::drains $nodes] {
            set margin [expr {$vds - [sakit::size::at [dict get $devices $name] $corner $vds saturation]}]
            if {![dict exists $result $name] || $margin < [dict get $result $name margin_v]} {
                dict set result $name [dict create corner $corner vds_v $vds margin_v $margin]
            }
        }
    }
    return $result
}

# Small-signal figures of one device at a corner
proc sakit::size::small {device corner vds} {
    variable types
    variable swept
    set width [dict get $device w_um]
    set name [dict get $types [dict get $device type]]
    set fingers [dict get $device fingers]
    set capacitance {}
    foreach quantity {cgg_per_um cdd_per_um} {
        dict set capacitance $quantity [sakit::kit::per_finger $name $quantity \
            [sakit::size::at $device $corner $vds $quantity] $swept $fingers]
    }
    dict create \
        gm [expr {[sakit::size::at $device $corner $vds gm_per_um] * $width}] \
        gds [expr {[sakit::size::at $device $corner $vds gds_per_um] * $width}] \
        cgg [expr {[dict get $capacitance cgg_per_um] * $width}] \
        cdd [expr {[dict get $capacitance cdd_per_um] * $width}] \
        sid [expr {[sakit::size::at $device $corner $vds sid_per_um] * $width}]
}

# Every device's small-signal figures at one corner, at its own drain voltage
proc sakit::size::smalls {devices nodes corner} {
    set result {}
    dict for {name vds} [sakit::size::drains $nodes] {
        dict set result $name [sakit::size::small [dict get $devices $name] $corner $vds]
    }
    return $result
}

# DC gain with both boosters, and the resistances without them
proc sakit::size::gain {small} {
    set get [list apply {{small name key} {dict get $small $name $key}} $small]
    set rx [expr {1.0 / ([{*}$get sink_bias gds] + [{*}$get sink_cmfb gds] + [{*}$get pair gds])}]
    set down [expr {[{*}$get ncas gm] / [{*}$get ncas gds] * $rx}]
    set nfold [expr {1.0 / ([{*}$get nb_sink gds] + [{*}$get nb_pair gds])}]
    set nout [expr {1.0 / ([{*}$get nb_load gds] + 1.0 / ([{*}$get nb_cas gm] / [{*}$get nb_cas gds] * $nfold))}]
    set nboost [expr {[{*}$get nb_pair gm] * $nout}]
    set up [expr {[{*}$get pcas gm] / [{*}$get pcas gds] / [{*}$get psrc gds]}]
    set pfold [expr {1.0 / ([{*}$get pb_src gds] + [{*}$get pb_pair gds])}]
    set pout [expr {1.0 / ([{*}$get pb_load gds] + 1.0 / ([{*}$get pb_cas gm] / [{*}$get pb_cas gds] * $pfold))}]
    set pboost [expr {[{*}$get pb_pair gm] * $pout}]
    set rdown [expr {$down * (1.0 + $nboost)}]
    set rup [expr {$up * (1.0 + $pboost)}]
    set rout [expr {$rdown * $rup / ($rdown + $rup)}]
    set gain [expr {[{*}$get pair gm] * $rout}]
    dict create gain_db [expr {20.0 * log10($gain)}] down_unboosted_ohm $down up_unboosted_ohm $up \
        nbooster_db [expr {20.0 * log10($nboost)}] pbooster_db [expr {20.0 * log10($pboost)}]
}

# Capacitance on a folding node and on each cascode gate
proc sakit::size::node_caps {small} {
    set get [list apply {{small name key} {dict get $small $name $key}} $small]
    dict create \
        x_f [expr {[{*}$get sink_bias cdd] + [{*}$get sink_cmfb cdd] + [{*}$get pair cdd] + [{*}$get ncas cgg] + [{*}$get nb_pair cgg]}] \
        ngate_f [expr {[{*}$get ncas cgg] + [{*}$get nb_cas cdd] + [{*}$get nb_load cdd]}] \
        pgate_f [expr {[{*}$get pcas cgg] + [{*}$get pb_cas cdd] + [{*}$get pb_load cdd]}] \
        out_f [expr {[{*}$get ncas cdd] + [{*}$get pcas cdd]}] \
        in_f [{*}$get pair cgg]
}

# Error left at time T of a step: eq. 3.19 behind the switch delay, plus
# the two boosters' doublets, each a share 1/(beta gm R_unboosted) of the
# step that decays with the booster's own time constant
proc sakit::size::residue {step slew tau switch doublets time} {
    set delay [expr {$tau * log($tau / ($tau - $switch))}]
    set moved [expr {max(0.0, $time - $delay)}]
    set error [expr {abs($step - [sakit::integrator::settled $slew $tau $moved $step]) / abs($step)}]
    foreach {share constant} $doublets {
        set error [expr {$error + $share * exp(-$time / $constant)}]
    }
    return $error
}

proc sakit::size::settle {step slew tau switch doublets error} {
    if {!($tau > $switch)} {
        return Inf
    }
    set predicate [list apply {{step slew tau switch doublets error time} {
        expr {[sakit::size::residue $step $slew $tau $switch $doublets $time] <= $error}
    }} $step $slew $tau $switch $doublets $error]
    if {![{*}$predicate 1e-6]} {
        return Inf
    }
    lindex [sakit::integrator::bisect "settling prediction" $predicate 0.0 1e-6 1e-13] 0
}

# Row of the table for a configuration at a capacitor factor
proc sakit::size::row {rows configuration factor} {
    foreach row $rows {
        if {[dict get $row configuration] eq $configuration && abs([dict get $row corner] - $factor) < 1e-9} {
            return $row
        }
    }
    sakit::fail "table = (sized): no row for $configuration at [format %.2f $factor]"
}

proc sakit::size::phase_margin {gm gm_cas load beta cx} {
    set unity [expr {$beta * $gm / $load}]
    set second [expr {$gm_cas / $cx}]
    expr {90.0 - atan($unity / $second) * 180.0 / acos(-1)}
}

# Current of a mirror member at its own drain voltage, at the gate voltage
# of its diode
proc sakit::size::copied {device diode corner vds} {
    set vgs [sakit::size::diode_vgs $diode $corner]
    expr {[dict get $device w_um] * [sakit::size::look_vgs $device $corner $vds $vgs]}
}

proc sakit::size::look_vgs {device corner vds vgs} {
    variable tables
    sakit::table::along [dict get $tables [dict get $device type] $corner] [dict get $device l_um] \
        [sakit::size::clamp $vds] vgs_v $vgs id_per_um
}

# Gate voltage that a device needs to carry CURRENT at a drain voltage
proc sakit::size::needs {device corner vds current} {
    sakit::size::look [dict get $device type] $corner [dict get $device l_um] $vds \
        [expr {$current / [dict get $device w_um]}] vgs_v
}

# Output common-mode error without mismatch: VCMFB that the sinks need
# less the VBCM that the replica makes, with every mirror at its own
# drain voltage
proc sakit::size::cm_offset {devices nodes corner} {
    set drains [sakit::size::drains $nodes]
    set get [list apply {{devices drains diode name corner} {
        sakit::size::copied [dict get $devices $name] [dict get $devices $diode] $corner [dict get $drains $name]
    }} $devices $drains]
    set main [expr {[{*}$get bias_pt tail $corner] + 2.0 * [{*}$get bias_ps psrc $corner] - 2.0 * [{*}$get bias_in sink_bias $corner]}]
    set replica [expr {[{*}$get bias_pt rep_tail $corner] + [{*}$get bias_ps rep_src $corner] - [{*}$get bias_in rep_bias $corner]}]
    set x [dict get $nodes x]
    set vcmfb [sakit::size::needs [dict get $devices sink_cmfb] $corner $x [expr {$main / 2.0}]]
    set vbcm [sakit::size::needs [dict get $devices rep_cmfb] $corner $x $replica]
    expr {$vcmfb - $vbcm}
}

# Sigma of a device's current from mismatch, relative to its current
proc sakit::size::spread {device small mismatch} {
    variable types
    set entry [dict get $mismatch [dict get $types [dict get $device type]]]
    set area [expr {[dict get $device w_um] * [dict get $device l_um]}]
    set vt [expr {hypot([dict get $entry avt_mv_um] / sqrt($area), [dict get $entry vt_floor_mv]) * 1e-3}]
    # the kit draws width and length once an instance, so many fingers
    # do not average them away
    set beta [expr {sqrt(pow([dict get $entry abeta_pct_um] * 1e-2, 2) / $area + pow([dict get $entry beta_floor_pct] * 1e-2, 2)
        + pow([dict get $entry dw_nm] * 1e-3 / [dict get $device w_um], 2) + pow([dict get $entry dl_nm] * 1e-3 / [dict get $device l_um], 2))}]
    set gmid [expr {[dict get $small gm] / [dict get $device current_a]}]
    dict create vt_v $vt beta $beta current [expr {hypot($gmid * $vt, $beta)}] gm_id $gmid
}

# Three sigma of the output common-mode error from mismatch: the VCMFB
# that the two sinks need moves with the current sources that feed them,
# and VBCM moves with the replica's own
proc sakit::size::cm_sigma {devices small mismatch} {
    set part [list apply {{devices small mismatch name} {
        sakit::size::spread [dict get $devices $name] [dict get $small $name] $mismatch
    }} $devices $small $mismatch]
    set current [list apply {{devices name} {dict get $devices $name current_a}} $devices]

    set cmfb [{*}$part sink_cmfb]
    set gm_main [expr {2.0 * [dict get $small sink_cmfb gm]}]
    set main [expr {pow([{*}$current tail] * [dict get [{*}$part tail] current], 2)
        + 2.0 * pow([{*}$current psrc] * [dict get [{*}$part psrc] current], 2)
        + 2.0 * pow([{*}$current sink_bias] * [dict get [{*}$part sink_bias] current], 2)}]
    set main [expr {$main / pow($gm_main, 2) + pow([dict get $cmfb vt_v], 2) / 2.0
        + pow([dict get $cmfb beta] / [dict get $cmfb gm_id], 2) / 2.0}]

    set rcmfb [{*}$part rep_cmfb]
    set gm_rep [dict get $small rep_cmfb gm]
    set replica [expr {pow([{*}$current rep_tail] * [dict get [{*}$part rep_tail] current], 2)
        + pow([{*}$current rep_src] * [dict get [{*}$part rep_src] current], 2)
        + pow([{*}$current rep_bias] * [dict get [{*}$part rep_bias] current], 2)}]
    set replica [expr {$replica / pow($gm_rep, 2) + pow([dict get $rcmfb vt_v], 2)
        + pow([dict get $rcmfb beta] / [dict get $rcmfb gm_id], 2)}]
    expr {3.0 * sqrt($main + $replica)}
}

# Input-referred noise density at a frequency: the pair, the sinks and the
# top sources of both sides, and each booster's input noise through the
# capacitance of the node it holds
proc sakit::size::noise {small caps frequency} {
    set get [list apply {{small name key} {dict get $small $name $key}} $small]
    set gm [{*}$get pair gm]
    set side [expr {[{*}$get pair sid] + [{*}$get sink_bias sid] + [{*}$get sink_cmfb sid] + [{*}$get psrc sid]}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set nbooster [expr {2.0 * ([{*}$get nb_pair sid] + [{*}$get nb_sink sid] + [{*}$get nb_load sid]) / pow([{*}$get nb_pair gm], 2)}]
    set pbooster [expr {2.0 * ([{*}$get pb_pair sid] + [{*}$get pb_src sid] + [{*}$get pb_load sid]) / pow([{*}$get pb_pair gm], 2)}]
    set xload [expr {pow($omega * [dict get $caps x_f], 2) + pow([{*}$get sink_bias gds] + [{*}$get sink_cmfb gds] + [{*}$get pair gds], 2)}]
    set yload [expr {pow([{*}$get psrc gds], 2)}]
    set side [expr {$side + $nbooster * $xload + $pbooster * $yload}]
    expr {sqrt(2.0 * $side / pow($gm, 2))}
}

proc sakit::size::supply {devices inputs} {
    set get [list apply {{devices name} {dict get $devices $name current_a}} $devices]
    set vdd [expr {[{*}$get tail] + 2.0 * [{*}$get psrc]
        + 2.0 * ([{*}$get nb_tail] + 2.0 * [{*}$get nb_load]) + 4.0 * [{*}$get pb_src]
        + [{*}$get feed_pt] + [{*}$get feed_ps] + [{*}$get feed_cn] + [{*}$get feed_cp]
        + [{*}$get rep_tail] + [{*}$get rep_src] + [{*}$get rep_psrc] + [{*}$get rep_fsink]}]
    set dvdd [dict get $inputs drive_a]
    set ibias [dict get $inputs ibias_a]
    dict create vdd_a $vdd dvdd_a $dvdd ibias_a $ibias total_a [expr {$vdd + $dvdd + $ibias}]
}

# Rules on the sized devices; the first broken one fails the step
proc sakit::size::check_devices {devices margins supply offset} {
    variable rules
    set corner [dict get $rules vdsat_corner]
    set limit [dict get $rules vdsat_nmos_max_v]
    foreach name {sink_bias sink_cmfb ncas} {
        set device [dict get $devices $name]
        set value [sakit::size::at $device $corner [dict get $device vds_pick] vdsat_eff_v]
        if {$value > $limit} {
            sakit::fail "device = $name: vdsat_eff [format %.4f $value] V at $corner, above [format %.2f $limit] V below the outputs"
        }
    }
    set least [dict get $rules margin_v]
    dict for {name entry} $margins {
        if {[dict get $entry margin_v] < $least - 1e-9} {
            sakit::fail "device = $name: [format %.1f [expr {[dict get $entry margin_v] * 1e3}]] mV between vds and vdsat_eff at [dict get $entry corner], less than [format %.0f [expr {$least * 1e3}]] mV"
        }
    }
    set area [dict get $rules replica_area_um2]
    foreach name {rep_cmfb rep_bias rep_tail rep_src} {
        set device [dict get $devices $name]
        set value [expr {[dict get $device w_um] * [dict get $device l_um]}]
        if {$value < $area - 1e-9} {
            sakit::fail "device = $name: gate area [format %.2f $value] um2, less than $area um2 for a replica"
        }
    }
    set tail [dict get $devices tail current_a]
    set branch [dict get $devices psrc current_a]
    set sink [expr {[dict get $devices sink_bias current_a] + [dict get $devices sink_cmfb current_a]}]
    if {abs($sink - ($tail / 2.0 + $branch)) > 0.02 * $sink} {
        sakit::fail "device = sink_cmfb: the sinks carry [format %.4g $sink] A, not half the tail and the branch ([format %.4g [expr {$tail / 2.0 + $branch}]] A)"
    }
    sakit::size::check_currents $tail $branch \
        [expr {[dict get $devices sink_cmfb current_a] / $sink}]
    if {[dict get $supply total_a] > [dict get $rules supply_max_a]} {
        sakit::fail "supply = [format %.4f [expr {[dict get $supply total_a] * 1e3}]] mA: VDD, DVDD and IBIAS together above [format %.1f [expr {[dict get $rules supply_max_a] * 1e3}]] mA at [dict get $rules supply_v] V"
    }
    if {[dict get $offset swing_vpp] <= 0} {
        sakit::fail "swing = [format %.3f [dict get $offset swing_vpp]] Vpp: the output stack leaves no room at [dict get $offset corner]"
    }
}

# Least compensation capacitor, in 10 fF steps, that holds the phase margin
# in the lightest configuration at the fast corner
proc sakit::size::compensation {small caps row comp factor} {
    variable rules
    set base [expr {[dict get $row cl_f] - $comp * $factor}]
    set gm [dict get $small pair gm]
    set cascode [dict get $small ncas gm]
    for {set step 0} {$step <= 500} {incr step} {
        set value [expr {$step * 10e-15}]
        set load [expr {$base + $value * $factor}]
        set margin [sakit::size::phase_margin $gm $cascode $load [dict get $row beta] [dict get $caps x_f]]
        if {$margin >= [dict get $rules pm_min_deg]} {
            return [list $value $margin]
        }
    }
    sakit::fail "comp = 5 pF: still under [dict get $rules pm_min_deg] degrees in the lightest configuration"
}

# Iteration with the configuration table

proc sakit::size::factor {values} {
    set word [dict get $values cap]
    if {![dict exists $::sakit::corners::capfactor $word]} {
        sakit::fail "cap = $word: not a capacitor corner ([join [dict keys $::sakit::corners::capfactor] {, }])"
    }
    dict get $::sakit::corners::capfactor $word
}

proc sakit::size::table_for {system circuit} {
    set capacitors [sakit::integrator::capacitors [dict get $system spec] $circuit \
        [dict get $system quantized counts] [dict get $system units]]
    list $capacitors [sakit::integrator::table $capacitors $circuit]
}

# Row and loop requirements of int1 on a table: the loop keeps the tau of
# its SQNR search, and both are turned into gm through the largest C_L/beta
proc sakit::size::requirements {system circuit capacitors table gmid} {
    set spec [dict get $system spec]
    set old [dict get $system requirements int1]
    set worst [dict get $table int1 cl_over_beta_max]
    set beta [dict get $worst beta]
    set ratio [dict get $worst cl_over_beta_f]
    set window [expr {[dict get $spec settle_ns] * 1e-9}]
    set step [expr {[lindex [dict get $system quantized coefficients c] 0] * [dict get $spec full_scale_v]}]
    set switch [sakit::requirements::switch_tau $circuit [dict get $capacitors int1] [dict get $worst corner]]
    set row [sakit::requirements::row $step $beta $gmid [dict get $spec settle_error] $switch $window]
    dict set row gm_s [expr {$ratio / [dict get $row tau_s]}]

    set loop [dict get $old loop]
    set tau [dict get $loop tau_s]
    dict set loop gm_s [expr {$ratio / $tau}]
    dict set loop slew_v_per_s [sakit::integrator::slew $tau $beta $gmid]
    dict set loop probe_settled_v [sakit::integrator::settled [dict get $loop slew_v_per_s] $tau $window [dict get $loop probe_step_v]]

    set records [dict create row $row loop $loop]
    set governs [sakit::requirements::stricter $records]
    set governing [dict get $records $governs]
    set gm [dict get $governing gm_s]
    dict create gm_id $gmid beta $beta cl_f [dict get $worst cl_f] cl_over_beta_f $ratio \
        row $row gain [dict get $old gain] loop $loop governs $governs tau_s [dict get $governing tau_s] \
        gm_s $gm slew_v_per_s [dict get $governing slew_v_per_s] tail_a [expr {2.0 * $gm / $gmid}] \
        spec_gain_db [dict get $old spec_gain_db]
}

# One sizing of the OTA and the table that its capacitances give
proc sakit::size::round {inputs system corners circuit gm} {
    set vcmi [dict get $inputs vcmi_v]
    set devices [sakit::size::design $inputs $system $corners $gm]
    set offset [sakit::size::offset $devices $corners $vcmi]
    set shift [dict get $offset vcm_offset_v]

    # the heaviest capacitances over the corners go into the table
    set input 0.0
    set output 0.0
    set figures {}
    dict for {corner values} $corners {
        set nodes [sakit::size::nodes $devices $corner [dict get $values vdd] $shift $vcmi]
        set small [sakit::size::smalls $devices $nodes $corner]
        set caps [sakit::size::node_caps $small]
        set input [expr {max($input, [dict get $caps in_f])}]
        set output [expr {max($output, [dict get $caps out_f])}]
        dict set figures $corner [dict create nodes $nodes small $small caps $caps]
    }
    dict set circuit int1 ota_in_f $input
    dict set circuit int1 ota_out_f $output

    # compensation in the lightest configuration at the fast corner
    set fast ff_cold
    if {![dict exists $corners $fast]} {
        sakit::fail "corner = $fast: the limits file has no $fast, where the compensation is sized"
    }
    lassign [sakit::size::table_for $system $circuit] capacitors table
    set lightest [dict get $table int1 cl_min]
    set factor [dict get $lightest corner]
    lassign [sakit::size::compensation [dict get $figures $fast small] [dict get $figures $fast caps] \
        $lightest [dict get $circuit int1 comp_f] $factor] comp margin
    dict set circuit int1 comp_f $comp
    lassign [sakit::size::table_for $system $circuit] capacitors table

    set tail [dict get $devices tail current_a]
    set gmid [expr {2.0 * $gm / $tail}]
    dict set circuit int1 gm_id $gmid
    dict set circuit int1 tail_a $tail
    set requirements [sakit::size::requirements $system $circuit $capacitors $table $gmid]
    dict create devices $devices offset $offset figures $figures circuit $circuit capacitors $capacitors \
        table $table requirements $requirements comp_f $comp phase_margin_deg $margin
}

proc sakit::size::iterate {inputs system corners} {
    variable rules
    variable pinned
    set pinned {}
    set circuit [dict get $system circuit]
    set gm [dict get $system requirements int1 gm_s]
    set history {}
    for {set count 1} {$count <= [dict get $rules rounds]} {incr count} {
        set state [sakit::size::round $inputs $system $corners $circuit $gm]
        set circuit [dict get $state circuit]
        set next [dict get $state requirements gm_s]
        if {$count == 1} {
            foreach {name job} {sink_bias sink ncas ncas psrc psrc pcas pcas tail tail nb_pair nb_pair pb_pair pb_pair} {
                dict set pinned $job [dict get $state devices $name l_um]
            }
        }
        lappend history [format %.5g $next]
        if {abs($next - $gm) < [dict get $rules converged] * $gm} {
            dict set state rounds $count
            dict set state history $history
            dict set state gm_designed_s $gm
            return $state
        }
        set gm $next
    }
    sakit::fail "gm = [join $history {, }]: the sizing and the table did not converge to 1% in [dict get $rules rounds] rounds"
}

# Predictions

proc sakit::size::predict {state inputs system corners mismatch} {
    variable rules
    set devices [dict get $state devices]
    set circuit [dict get $state circuit]
    set capacitors [dict get $state capacitors]
    set table [dict get $state table]
    set spec [dict get $system spec]
    set rows [dict get $table int1 rows]
    set integrate [dict get $circuit int1 integrate]
    set step [expr {[lindex [dict get $system quantized coefficients c] 0] * [dict get $spec full_scale_v]}]
    set tail [dict get $devices tail current_a]
    set error [dict get $spec settle_error]

    set corner_figures {}
    dict for {corner values} $corners {
        set figures [dict get $state figures $corner]
        set small [dict get $figures small]
        set caps [dict get $figures caps]
        set gain [sakit::size::gain $small]
        set gm [dict get $small pair gm]
        set factor [sakit::size::factor $values]
        set row [sakit::size::row $rows $integrate $factor]
        set beta [dict get $row beta]
        set tau [expr {[dict get $row cl_over_beta_f] / $gm}]
        set slew [expr {$tail / [dict get $row cl_f]}]
        set switch [sakit::requirements::switch_tau $circuit [dict get $capacitors int1] $factor]
        set doublets [list \
            [expr {1.0 / ($beta * $gm * [dict get $gain down_unboosted_ohm])}] [expr {[dict get $caps ngate_f] / [dict get $small nb_pair gm]}] \
            [expr {1.0 / ($beta * $gm * [dict get $gain up_unboosted_ohm])}] [expr {[dict get $caps pgate_f] / [dict get $small pb_pair gm]}]]
        set time [sakit::size::settle $step $slew $tau $switch $doublets $error]
        set window [expr {[dict get $spec settle_ns] * 1e-9}]
        set nodes [dict get $figures nodes]
        dict set corner_figures $corner [dict create \
            dc_gain_db [format %.2f [dict get $gain gain_db]] \
            nbooster_db [format %.1f [dict get $gain nbooster_db]] pbooster_db [format %.1f [dict get $gain pbooster_db]] \
            gm_s [format %.5g $gm] tau_ns [format %.4f [expr {$tau * 1e9}]] beta [format %.4f $beta] \
            cl_pf [format %.4f [expr {[dict get $row cl_f] * 1e12}]] slew_v_per_us [format %.1f [expr {$slew * 1e-6}]] \
            doublet_n_share [format %.4g [lindex $doublets 0]] doublet_n_ns [format %.4f [expr {[lindex $doublets 1] * 1e9}]] \
            doublet_p_share [format %.4g [lindex $doublets 2]] doublet_p_ns [format %.4f [expr {[lindex $doublets 3] * 1e9}]] \
            residue_at_window [format %.3g [sakit::size::residue $step $slew $tau $switch $doublets $window]] \
            t_settle_ns [format %.3f [expr {$time * 1e9}]] \
            x_v [format %.4f [dict get $nodes x]] y_v [format %.4f [dict get $nodes y]] vcm_v [format %.4f [dict get $nodes vcm]] \
            vbcm_v [format %.4f [dict get $nodes vbcm]] \
            cm_offset_mv [format %.2f [expr {[sakit::size::cm_offset $devices $nodes $corner] * 1e3}]]]
    }

    set typical tt
    if {![dict exists $corners $typical]} {
        sakit::fail "corner = $typical: the limits file has no $typical, where noise and mismatch are predicted"
    }
    set small [dict get $state figures $typical small]
    set caps [dict get $state figures $typical caps]
    set supply [sakit::size::supply $devices $inputs]
    set offset [dict get $state offset]
    set slow [dict get $rules vdsat_corner]
    set worst_gain ""
    set worst_settle ""
    dict for {corner figure} $corner_figures {
        if {$worst_gain eq "" || [dict get $figure dc_gain_db] < [dict get $corner_figures $worst_gain dc_gain_db]} {
            set worst_gain $corner
        }
        if {$worst_settle eq "" || [dict get $figure t_settle_ns] > [dict get $corner_figures $worst_settle t_settle_ns]} {
            set worst_settle $corner
        }
    }
    dict create \
        dc_gain_db [dict get $corner_figures $worst_gain dc_gain_db] dc_gain_corner $worst_gain \
        gm_s [dict get $corner_figures $slow gm_s] tau_ns [dict get $corner_figures $slow tau_ns] \
        t_settle_ns [dict get $corner_figures $slow t_settle_ns] t_settle_corner $slow \
        t_settle_worst_ns [dict get $corner_figures $worst_settle t_settle_ns] t_settle_worst_corner $worst_settle \
        supply_ma [format %.4f [expr {[dict get $supply total_a] * 1e3}]] \
        vdd_ma [format %.4f [expr {[dict get $supply vdd_a] * 1e3}]] \
        dvdd_ma [format %.4f [expr {[dict get $supply dvdd_a] * 1e3}]] \
        ibias_ma [format %.4f [expr {[dict get $supply ibias_a] * 1e3}]] \
        vcm_v [format %.4f [dict get $offset vcm_v]] vcm_offset_mv [format %.1f [expr {[dict get $offset vcm_offset_v] * 1e3}]] \
        vcm_at [list [dict get $offset corner] [dict get $offset vdd_v]] \
        floor_v [format %.4f [dict get $offset floor_v]] ceiling_v [format %.4f [dict get $offset ceiling_v]] \
        room_below_v [format %.4f [dict get $offset room_below_v]] room_above_v [format %.4f [dict get $offset room_above_v]] \
        swing_vpp [format %.3f [dict get $offset swing_vpp]] \
        cm_error_3sigma_mv [format %.2f [expr {[sakit::size::cm_sigma $devices $small $mismatch] * 1e3}]] \
        noise_1mhz_nv [format %.3f [expr {[sakit::size::noise $small $caps 1e6] * 1e9}]] \
        phase_margin_deg [format %.1f [dict get $state phase_margin_deg]] phase_margin_at \
        [list ff_cold [dict get $state table int1 cl_min configuration] [dict get $state table int1 cl_min corner]] \
        corners $corner_figures
}

# Output

proc sakit::size::sizes_text {header devices state system inputs predictions divider} {
    set lines [list $header]
    set pair [dict get $devices pair]
    lappend lines "int1_pair \{" "    finger_w [format %.2f [dict get $pair finger_um]]" "    l [dict get $pair l_um]" \
        "    fingers [dict get $pair fingers]" "    dummy_fingers 2" "\}"
    set counts [dict get $system quantized counts int1]
    set side [dict get $system units int1 side_um]
    lappend lines "int1_caparray \{" "    unit_w [format %.2f $side]" "    unit_l [format %.2f $side]" \
        "    cs [dict get $counts cs]" "    dac [dict get $counts dac]" "    ci [dict get $counts ci]" "\}"
    lappend lines "int1_ota \{" "    devices \{"
    dict for {name device} $devices {
        set entry [list type [dict get $device type] l_um [dict get $device l_um] \
            w_um [format %.2f [dict get $device w_um]] finger_um [format %.2f [dict get $device finger_um]] \
            fingers [dict get $device fingers] m [dict get $device m] \
            current_a [format %.4g [dict get $device current_a]] \
            density_a_per_um [format %.4g [dict get $device density_a_per_um]] \
            job [dict get $device job] limit [dict get $device limit] \
            margin_v [format %.4f [dict get $device margin margin_v]] margin_corner [dict get $device margin corner]]
        lappend lines "        $name [list $entry]"
    }
    lappend lines "    \}"
    lappend lines "    capacitors [list [list comp_f [format %.4g [dict get $state comp_f]] \
        ota_in_f [format %.4g [dict get $state circuit int1 ota_in_f]] ota_out_f [format %.4g [dict get $state circuit int1 ota_out_f]]]]"
    lappend lines "    bias [list [list vcmi_v [dict get $inputs vcmi_v] vcm_offset_v [format %.4f [expr {[dict get $predictions vcm_offset_mv] / 1e3}]] \
        replica_divider $divider ibias_a [dict get $inputs ibias_a]]]"
    lappend lines "    predictions \{"
    dict for {key value} $predictions {
        if {$key eq "corners"} {
            lappend lines "        corners \{"
            dict for {corner figure} $value {
                lappend lines "            $corner [list $figure]"
            }
            lappend lines "        \}"
        } else {
            lappend lines "        [list $key $value]"
        }
    }
    lappend lines "    \}" "    rounds [dict get $state rounds]" "    gm_history [list [dict get $state history]]" "\}"
    return "[join $lines \n]\n"
}

proc sakit::size::report {devices state predictions} {
    set lines [list "Sized OTA of int1 in [dict get $state rounds] rounds (required gm [join [dict get $state history] {, }] S)" ""]
    lappend lines [format "%-10s %-4s %6s %9s %6s %9s %7s  %s" device type l_um w_um nf current gm_id_tt limit]
    dict for {name device} $devices {
        set gmid [expr {[dict get $state figures tt small $name gm] / [dict get $device current_a]}]
        lappend lines [format "%-10s %-4s %6.2f %9.2f %6d %9.4g %7.2f  %s" $name [dict get $device type] \
            [dict get $device l_um] [dict get $device w_um] [dict get $device fingers] [dict get $device current_a] \
            $gmid [dict get $device limit]]
    }
    lappend lines "" "Predictions"
    dict for {key value} $predictions {
        if {$key ne "corners"} {
            lappend lines [format "  %-22s %s" $key $value]
        }
    }
    lappend lines "" "By corner"
    dict for {corner figure} [dict get $predictions corners] {
        lappend lines "  $corner: gain [dict get $figure dc_gain_db] dB, gm [dict get $figure gm_s] S, settling [dict get $figure t_settle_ns] ns, cm offset [dict get $figure cm_offset_mv] mV, X [dict get $figure x_v] V, Y [dict get $figure y_v] V"
    }
    return "[join $lines \n]\n"
}

proc sakit::size::run {settings} {
    set systempath [dict get $settings system]
    set otapath [dict get $settings ota]
    set limits [dict get $settings limits]
    set build [dict get $settings gmid]
    set out [dict get $settings out]
    set inputs [sakit::size::read_inputs $otapath]
    set system [sakit::size::read_system $systempath]
    set files {int1_loads.spice int1.txt int1.tcl}
    set targets [list system $systempath]
    foreach file $files {
        lappend targets out [file join $out size $file]
    }
    sakit::output::distinct [list system $systempath ota $otapath limits $limits \
        mismatch [file join $build mismatch.tcl]] $targets system
    set scratch [sakit::output::start $out size {size}]

    # a result that was sized before starts again from the system layer's
    # own estimates, so that a rerun gives the same sizes
    if {[dict exists $system sized start]} {
        dict set system circuit int1 [dict get $system sized start circuit]
        dict set system requirements int1 gm_s [dict get $system sized start gm_s]
    }
    set start [dict create circuit [dict get $system circuit int1] gm_s [dict get $system requirements int1 gm_s]]
    set corners [sakit::corners::read $limits]
    sakit::size::load_tables $build $corners
    set mismatch [sakit::size::read_mismatch [file join $build mismatch.tcl]]

    set state [sakit::size::iterate $inputs $system $corners]
    set devices [dict get $state devices]
    set predictions [sakit::size::predict $state $inputs $system $corners $mismatch]
    set margins [sakit::size::margins $devices $corners [dict get $state offset vcm_offset_v] [dict get $inputs vcmi_v]]
    sakit::size::check_devices $devices $margins [sakit::size::supply $devices $inputs] [dict get $state offset]
    foreach name [dict keys $devices] {
        dict set devices $name margin [dict get $margins $name]
    }
    set divider [expr {round([dict get $devices sink_cmfb fingers] / double([dict get $devices rep_cmfb fingers]))}]

    # the system result carries the sized table from now on
    set result $system
    dict set result circuit [dict get $state circuit]
    dict set result capacitors [dict get $state capacitors]
    dict set result table [dict get $state table]
    dict set result requirements int1 [dict get $state requirements]
    dict set result sized [dict create sizes [file join $out size int1.tcl] rounds [dict get $state rounds] \
        gm_history [dict get $state history] start $start]

    set name [file rootname [file tail $systempath]]
    sakit::system::write [file join $scratch $name.tcl] \
        "# Written by sakit system and sakit size (sized table from [file join $out size int1.tcl]); rerun them rather than edit\n[sakit::system::pretty $result]"
    sakit::system::write [file join $scratch int1_loads.spice] [sakit::loads::text $systempath $result]
    set report [sakit::size::report $devices $state $predictions]
    sakit::system::write [file join $scratch int1.txt] $report
    set header "# Written by sakit size from $systempath, $otapath and the device tables in $build; rerun it rather than edit"
    sakit::system::write [file join $scratch int1.tcl] [sakit::size::sizes_text $header $devices $state $system $inputs $predictions $divider]

    set moves [list [file join $scratch $name.tcl] $systempath]
    foreach file $files {
        lappend moves [file join $scratch $file] [file join $out size $file]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    puts -nonewline $report
    puts "sakit: wrote [file join $out size int1.tcl]"
}
