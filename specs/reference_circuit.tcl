# Switched-capacitor circuit of the reference modulator, as the system layer sees it
# Keys ending in _f, gm_id, tail_a and noise_* are estimates that stand until
# sakit size replaces them, and the switch resistances are budgets. The int1
# estimates are those of a transistor-level trial of this OTA (pair
# 800/0.13 um, about 1.6 pF a side at its gate in AC analysis, 0.8 to 1.2 pF
# of drain and overlap on each output, no compensation needed).
clock {
    phase1_ns 11.5
    gap1_ns 1.0
    phase2_ns 12.0
    gap2_ns 0.5
}

# Later integrators and the quantizer's adder take the smallest unit we
# draw, 2 um a side (6.3 fF, under twice the kit's least MIM width), because
# the first integrator shapes their noise. Their loads on int1 stay small.
units {
    floor_side_um 2.0
    grid_um 0.05
}

int1 {
    integrate phase2
    ci_max 32
    cmfb_units 2
    ota_in_f 1.6e-12
    ota_out_f 1.0e-12
    comp_f 0
    wiring_ota_f 0.05e-12
    wiring_in_f 0.1e-12
    wiring_out_f 0.1e-12
    gm_id 22
    tail_a 0.64e-3
    # alpha: sinks (0.74 mA near gm/ID 10) and top sources (0.42 mA near 8)
    # against the pair's 7 mS
    noise_gamma 0.667
    noise_alpha 1.5
    # budgets for switch sizing, at each switch's weakest corner
    reference_switch_ohm 2000
    summing_switch_ohm 150
}

int2 {
    integrate phase1
    ci_units 2
    cs_max 63
    cmfb_units 1
    # a small OTA in proportion to its 0.1 pF of sampling capacitance
    ota_in_f 30e-15
    ota_out_f 50e-15
    comp_f 0
    wiring_ota_f 5e-15
    wiring_in_f 10e-15
    wiring_out_f 10e-15
    gm_id 18
}

adder {
    feedback_units 16
    max_units 63
    connected {phase1 phase2}
}
