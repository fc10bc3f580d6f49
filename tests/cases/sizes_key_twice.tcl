# One size of the input pair given twice
int1_pair {
    finger_w 4.0
    l 0.13
    fingers 48
    fingers 64
    dummy_fingers 2
}
