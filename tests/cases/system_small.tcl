# A small system result for the tests of sakit loads: one feedback, one sampling and one outside capacitor
units {
    int1 {side_um 5.0 farads 3.83e-14}
    small {side_um 3.0 farads 1.398e-14}
}
capacitors {
    int1 {
        ci {farads 7.66e-13 kind mim node feedback set around phases {phase1 gap1 phase2 gap2} estimate 0 unit int1 count 20}
        cs {farads 5.745e-13 kind mim node input set around phases phase2 estimate 0 unit int1 count 15}
        ota_in {farads 1e-12 kind fixed node input set ota phases {phase1 gap1 phase2 gap2} estimate 1}
        comp {farads 1e-13 kind mim node output set ota phases {phase1 gap1 phase2 gap2} estimate 1}
        wiring_out {farads 5e-14 kind fixed node output set around phases {phase1 gap1 phase2 gap2} estimate 1}
        load {farads 1.398e-13 kind mim node output set outside phases phase2 estimate 0 unit small count 10}
        spare {farads 0 kind fixed node output set outside phases phase1 estimate 1}
    }
}
table {
    int1 {
        cl_min {configuration gap1 corner 0.9 beta 0.4 cl_f 1e-12 cl_over_beta_f 2.5e-12}
        cl_over_beta_max {configuration phase2 corner 1.1 beta 0.3 cl_f 1.5e-12 cl_over_beta_f 5e-12}
    }
}
