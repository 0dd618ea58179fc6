# test reference: two corners of the bias lines in V
[tt]
vbn_t = 0.792175
vbp_t = 2.385010
vbp_f = 2.385010
vcp = 1.815680
vcn = 1.174190
vab_p = 1.592160
vab_n = 1.861710
vcs = 1.944970

[ss_cold]
vbn_t = 0.876554
vbp_t = 1.990500
vbp_f = 1.990500
vcp = 1.491240
vcn = 1.215250
vab_p = 1.081500
vab_n = 2.008580
vcs = 1.391160
