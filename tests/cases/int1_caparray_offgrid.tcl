# Unit width 5 nm off the 10 nm grid, which sakit must refuse
int1_caparray {
    unit_w 5.755
    unit_l 5.75
    cs 15
    dac 15
    ci 23
}
