namespace eval sakit::ktc {
    variable boltzmann 1.380649e-23
    # a unit larger than this is not drawn
    variable largest_side_um 30.0
}

# Input-referred in-band noise of the first integrator (thesis section
# 3.9, eqs. 3.13 and 3.14, with Cs equal to the DAC as in eq. 3.16). Each
# switched branch gives 4kT/C differentially. The OTA's own noise, sampled
# at the end of phase 2, leaves 2 gamma (1 + alpha) kT / (beta C_L) on the
# output, of which the part (1 - beta)^2 stays across Ci, and it enters the
# loop as an input of the integrator, so it is referred through b1.
proc sakit::ktc::terms {spec circuit cs dac b1 beta load} {
    variable boltzmann
    set kt [expr {$boltzmann * ([dict get $spec thermal_temp_c] + 273.15)}]
    set osr [dict get $spec osr]
    set gamma [dict get $circuit int1 noise_gamma]
    set alpha [dict get $circuit int1 noise_alpha]

    set sampling [expr {4.0 * $kt / ($osr * $cs)}]
    set feedback [expr {4.0 * $kt * $dac / ($osr * $cs * $cs)}]
    set output [expr {2.0 * $gamma * (1.0 + $alpha) * (1.0 - $beta) ** 2 * $kt / ($beta * $load)}]
    set ota [expr {$output / ($osr * $b1 * $b1)}]
    set total [expr {$sampling + $feedback + $ota}]
    set amplitude [expr {[dict get $spec full_scale_v] * pow(10.0, [dict get $spec thermal_level_dbfs] / 20.0)}]
    set signal [expr {$amplitude * $amplitude / 2.0}]
    return [dict create kt_j $kt signal_v2 $signal sampling_v2 $sampling dac_v2 $feedback \
        ota_v2 $ota total_v2 $total snr_db [expr {10.0 * log10($signal / $total)}]]
}

# Noise of the second integrator's sampling branch referred to the input:
# shaped by (1 - z^-1) / b1 (eq. 3.12), whose squared magnitude averages
# 2 - 2 sin(w) / w over a band that ends at w = pi / OSR
proc sakit::ktc::next_term {spec cs b1 kt} {
    set edge [expr {acos(-1) / [dict get $spec osr]}]
    set shaping [expr {2.0 - 2.0 * sin($edge) / $edge}]
    expr {4.0 * $kt / ([dict get $spec osr] * $cs) * $shaping / ($b1 * $b1)}
}

# Unit of each bank. Later integrators and the adder take the floor unit.
# int1 takes the smallest side on the grid whose noise meets the target,
# with the configuration table redone at each side because beta and C_L
# follow the capacitors.
proc sakit::ktc::size {spec circuit counts coefficients} {
    variable largest_side_um
    set grid [dict get $circuit units grid_um]
    set floor [dict get $circuit units floor_side_um]
    set low [expr {int(ceil($floor / $grid - 1e-9))}]
    set high [expr {int(floor($largest_side_um / $grid + 1e-9))}]
    set floorunit [dict create side_um $floor farads [sakit::kit::mim $floor $floor]]

    set units {}
    dict set units int1 $floorunit
    for {set k 2} {$k <= [dict get $spec order]} {incr k} {
        dict set units int$k $floorunit
    }
    dict set units adder $floorunit

    set best [sakit::ktc::at $spec $circuit $counts $coefficients $units [expr {$high * $grid}]]
    if {![dict get $best meets]} {
        sakit::fail "thermal_snr_db = [dict get $spec thermal_snr_db]: not reached with a unit of $largest_side_um um\
            ([format %.2f [dict get $best noise snr_db]] dB)"
    }
    if {![dict get [sakit::ktc::at $spec $circuit $counts $coefficients $units [expr {$low * $grid}]] meets]} {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[dict get [sakit::ktc::at $spec $circuit $counts $coefficients $units [expr {$middle * $grid}]] meets]} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set low $high
    }
    set sized [sakit::ktc::at $spec $circuit $counts $coefficients $units [expr {$low * $grid}]]

    # The second integrator's branch is shaped by the first, so the floor
    # unit does unless its share passes a tenth of the switch noise
    if {[dict get $spec order] > 1} {
        set noise [dict get $sized noise]
        set next [sakit::ktc::next_term $spec [dict get $sized capacitors int1 cs_next farads] \
            [lindex [dict get $coefficients b] 0] [dict get $noise kt_j]]
        sakit::ktc::next_check $floor $next [expr {[dict get $noise sampling_v2] + [dict get $noise dac_v2]}]
        dict set sized noise next_v2 $next
    }
    return $sized
}

proc sakit::ktc::next_check {floor next switches} {
    if {$next > 0.1 * $switches} {
        sakit::fail "units.floor_side_um = $floor: the second integrator's sampling noise is\
            [format %.3g [expr {$next / $switches}]] of the first one's switch noise, above a tenth"
    }
}

# Units, capacitors, table and noise with int1's unit at a side
proc sakit::ktc::at {spec circuit counts coefficients units side} {
    dict set units int1 [dict create side_um [format %.4g $side] farads [sakit::kit::mim $side $side]]
    set capacitors [sakit::integrator::capacitors $spec $circuit $counts $units]
    set table [sakit::integrator::table $capacitors $circuit]
    set integrate [dict get $circuit int1 integrate]
    set nominal {}
    foreach row [dict get $table int1 rows] {
        if {[dict get $row configuration] eq $integrate && [dict get $row corner] == 1.0} {
            set nominal $row
        }
    }
    set own [dict get $capacitors int1]
    set noise [sakit::ktc::terms $spec $circuit [dict get $own cs farads] [dict get $own dac farads] \
        [lindex [dict get $coefficients b] 0] [dict get $nominal beta] [dict get $nominal cl_f]]
    dict set noise beta [dict get $nominal beta]
    dict set noise cl_f [dict get $nominal cl_f]
    dict set noise target_db [dict get $spec thermal_snr_db]
    return [dict create units $units capacitors $capacitors table $table noise $noise \
        meets [expr {[dict get $noise snr_db] >= [dict get $spec thermal_snr_db]}]]
}
