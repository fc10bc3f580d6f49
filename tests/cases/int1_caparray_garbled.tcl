# Sampling capacitor count that is not a number
int1_caparray {
    unit_w 5.75
    unit_l 5.75
    cs fifteen
    dac 15
    ci 23
}
