[tt]
vbn_t = 0.792175
vbp_t = 2.385010
vbp_f = 2.385010
vcp = 1.815680
vcn = 1.174190
vab_p = "1.592160"
vab_n = 1.861710
vcs = 1.944970
