# First cut of the int1 sizes, taken from the architecture's budget until sakit size exists.
# Input pair: 48 fingers of 4 um at L = 0.13 um, so 192 um per side.
# Capacitor array: unit near 54 fF; Cs 15 units, DAC 15 single units, Ci 23 units.
int1_pair {
    finger_w 4.0
    l 0.13
    fingers 48
    dummy_fingers 2
}
int1_caparray {
    unit_w 5.75
    unit_l 5.75
    cs 15
    dac 15
    ci 23
}
