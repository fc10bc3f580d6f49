# Capacitor array with eight DAC units and even counts, for the schematic and plan tests
int1_caparray {
    unit_w 5.0
    unit_l 5.0
    cs 8
    dac 8
    ci 12
}
