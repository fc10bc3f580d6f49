# The input pair given twice, the second time with other fingers
int1_pair {
    finger_w 4.0
    l 0.13
    fingers 48
    dummy_fingers 2
}
int1_pair {
    finger_w 4.0
    l 0.13
    fingers 64
    dummy_fingers 2
}
