# Budgets and choices of the first integrator's OTA, which sakit size turns into devices
# The rules (steering floor, saturation margins, replica area, supply
# limit) are Sakit's own and are not set here.
int1_ota {
    finger_um 5.0
    # gm/ID of the input pair at its worst corner, which sets the tail
    pair_gm_id 20
    # each branch against the tail, at least 0.625 for the steering floor
    branch_share 0.66
    cmfb_share 0.5
    ibias_a 10e-6
    vcmi_v 0.3
    drive_a 0.07e-3
    feed_a 10e-6
    # tail and folding current of each of the four boosters
    booster_tail_a 40e-6
    booster_fold_a 12e-6
    booster_gm_id 16
    # the VBCM follower sits in weak inversion, so that the replica's top
    # node stays low enough for its top source at ss_cold
    follower_gm_id 22
    # largest divider of the two replica branches
    replica_divider 10
    # pair gm above the requirement, for the model's and the table's errors
    gm_margin 1.2
    # lengths each device may take, shortest first; its job picks one
    lengths {
        pair {0.13}
        tail {0.5 0.75 1.0}
        sink {0.18 0.25 0.35 0.5 0.75 1.0}
        ncas {0.18 0.25 0.35 0.5}
        psrc {0.35 0.5 0.75 1.0}
        pcas {0.25 0.35 0.5}
        booster {0.25 0.35 0.5}
    }
    # widest each current source may grow, per side, before a shorter length is taken
    widest_um {
        tail 1200
        sink 1500
        psrc 1000
    }
    # vdsat_eff of the NMOS sinks and cascodes at ss_hot, at most the rule's 0.11 V
    nmos_vdsat_v 0.108
    # gm/ID of the PMOS top sources and cascodes at their worst corner
    top_gm_id 20
    # least gm/gds of a cascode at its worst corner
    cascode_gm_gds 12
}
