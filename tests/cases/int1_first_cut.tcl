# First cut of the int1 sizes, taken from the architecture's budget until sakit size exists.
# Input pair: 48 fingers of 4 um at L = 0.13 um, so 192 um per side.
# Capacitor array: 5.95 um units, 54.1 fF each in the kit model at typical; Cs 15 units, DAC 15 single units, Ci 23 units.
int1_pair {
    finger_w 4.0
    l 0.13
    fingers 48
    dummy_fingers 2
}
int1_caparray {
    unit_w 5.95
    unit_l 5.95
    cs 15
    dac 15
    ci 23
}
