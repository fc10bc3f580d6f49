# Capacitor array alone, for a command that asks for the input pair
int1_caparray {
    unit_w 5.95
    unit_l 5.95
    cs 15
    dac 15
    ci 23
}
