# Review table (design review R1..R10)

Status of each finding of the plan's review in this first cut. "Run 1" is `signoff run
signoff/poise_rail.toml` of the first cut (five locked corners, schematic view); scratch runs
are named in docs/failures.md. Nothing is drawn yet, so every "extracted" part is open.

| id | finding | run that shows it | status |
|---|---|---|---|
| R1 | shifter floor at ss_cold | devsweep (docs/devices.md); cm prints shift_req_v, shift_v, floor_v, ifol_ua: ss_cold 1.468 / 1.469 / 0.766 V, 7.3 uA; ff_hot 2.571 / 2.571 / 0.582 V, 24.5 uA (run 1) | met: 0.70 V above the floor. Open: the p-gate path has a doublet near 1 MHz with ~15% spacing, not ">= UGF/3, < 5%" (docs/design.md) |
| R2 | body effect on followers and p-pair | netlists: followers, p-pair and p replicas in wells tied to their own sources; cm prints fol_gain 0.984 (ff_hot) to 0.994 (ss_cold); p and n plateaus in docs/gm_vcm.png | met on the schematic; extracted core open |
| R3 | UGF at the slow-hot corners | cm ugf_min: sf_hot 10.9 MHz, fs_hot 10.9 MHz (run 1) | met on the schematic (>= 10 MHz designed); extracted core open |
| R4 | phase at the gm peak; Iq over VCM | pm with a 10 mV grid over 0.3 to 1.2 V: worst 64.3 deg at ff_hot (run 1); iq bench: I(MPO) within +-13.3% (tt), +-13.9% (ss_cold, scratch), +-13.0% (ff_hot) | met on the schematic; Iq was +-20% before the control pair was widened (docs/failures.md) |
| R5 | THD at the allowed spread | thd: worst -68.6 dB at fs_hot (run 1); offstep (mismatch step) sigma 12.6 mV at tt | nominal THD met; the random step is open (pending, doc/design_review.rst case 1) |
| R6 | test mode observable | testmode prints off-tail current (worst 0.0005%), UGF in the switched-off pair's own range at 0.2 V / VDD-0.2 V (worst 0.19%), n tail 1 us after a pin edge (0.0004%); fault tail_switch_polarity fails testmode_n and poff_ugf; pr_steer's own runs with VDDD absent (docs/failures.md case 9) | met on the schematic |
| R7 | test mode p at fast-hot | testmode p_ugf_ratio: 0.716 at ff_hot and fs_hot (run 1) | **missed**: three attempts recorded (docs/failures.md case 6); pending |
| R8 | power sign | power: mw = -mean(V i) of VDD and VDDD, 0.864 mW at tt; fault power_leak (10 kohm VDD to VSS) fails the power row | met |
| R9 | settling judged against the input | startup judged on abs(OUT - IN), input at 0.3 V and VDD-0.3 V, late reference, prints the run length if never; bias and supply within 5% (run 1: worst 1.32 us at ss_cold) | met; there is no start-up device to remove (no self-biased loop besides the shift servo), so the "start-up removed" copy was not run |
| R10 | a point that can't be measured | measure/sweep.py counts the points of cm, pm and cmrr and prints failing figures for a missing one; tests/test_sweep.py covers it | met in the measurement code; the "shift 0.3 V too large at ss_cold" copy was not run |
