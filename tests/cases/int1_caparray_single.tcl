# One unit in each group, which no core can centre
int1_caparray {
    unit_w 5.95
    unit_l 5.95
    cs 1
    dac 1
    ci 1
}
