# sakit system result with the entry of ci left open
units {
    int1 {side_um 5.95 farads 5.405e-14}
}
capacitors {
    int1 {
        ci {farads 1.24315e-12 kind mim node feedback set around phases {phase1 gap1 phase2 gap2} unit int1 count 23
    }
}
