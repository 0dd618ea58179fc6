# Review table (design review R1..R10)

Status of each finding of the plan's review in this first cut. "The CI run" is `make test` of
this landing (`signoff run signoff/poise_rail.toml`, five locked corners, schematic view, the
README's table); "run 1" is the first whole run of the first cut, before the current switch;
scratch runs are named in doc/failures.md. Nothing is drawn yet, so every "extracted" part is open.

| id | finding | run that shows it | status |
|---|---|---|---|
| R1 | shifter floor at ss_cold | devsweep (doc/devices.md); cm prints shift_req_v, shift_v, floor_v, ifol_ua: ss_cold 0.853 / 0.854 / 0.726 V, 6.4 uA; ff_hot 2.301 / 2.301 / 0.561 V, 39.8 uA (CI run) | met: 0.13 V above the floor. Open: the p-gate path has a doublet near 2 MHz with ~10% spacing, not ">= UGF/3, < 5%" (doc/design.md) |
| R2 | body effect on followers and p-pair | netlists: followers, p-pair and p replicas in wells tied to their own sources; cm prints fol_gain 0.989 (ff_hot) to 0.996 (ss_cold); p and n plateaus in doc/gm_vcm.png (CI run) | met on the schematic; extracted core open |
| R3 | UGF at the slow-hot corners | cm ugf_min: fs_hot 11.6 MHz, sf_hot 11.8 MHz (CI run) | met on the schematic (>= 10 MHz designed); extracted core open |
| R4 | phase at the gm peak; Iq over VCM | pm with a 10 mV grid over 0.3 to 1.2 V: worst 60.8 deg at ff_hot; iq bench (project row): I(MPO) within +-1.4% over VCM at every corner (CI run) | met on the schematic; Iq was +-20% before the control pair was widened and the current switch kept the fold branches constant (doc/failures.md) |
| R5 | THD at the allowed spread | thd: worst -68.0 dB at fs_hot; offstep (mismatch step, project row) 3 sigma 15 mV at tt, 19 mV at ff_hot (CI run) | nominal THD met; the random step is missed (pending, doc/design_review.rst case 1) |
| R6 | test mode observable | testmode prints off-tail current (worst 0.0005%), UGF in the switched-off pair's own range at 0.2 V / VDD-0.2 V (0%), n tail 1 us after a pin edge (0.0004%); faults tail_switch_polarity and tail_switch_polarity_off fail testmode_n and poff_ugf (CI run); pr_steer's own runs with VDDD absent (doc/failures.md case 9) | met on the schematic |
| R7 | test mode p at fast-hot | testmode p_ugf_ratio: 0.810 at ff_hot, 0.90 to 0.96 elsewhere (CI run) | met after three failed attempts and a fourth (the n current switch, doc/failures.md case 6); thin at ff_hot |
| R8 | power sign | power: mw = -mean(V i) of VDD and VDDD, 0.971 mW at tt; fault power_leak (10 kohm VDD to VSS) fails the power row (CI run) | met |
| R9 | settling judged against the input | startup judged on abs(OUT - IN), input at 0.3 V and VDD-0.3 V, late reference, prints the run length if never; bias and supply within 5% (CI run: worst 0.65 us at sf_hot) | met; there is no start-up device to remove (no self-biased loop besides the shift servo), so the "start-up removed" copy was not run |
| R10 | a point that can't be measured | measure/sweep.py counts the points of cm, pm and cmrr and prints failing figures for a missing one; tests/test_sweep.py covers it | met in the measurement code; the "shift 0.3 V too large at ss_cold" copy was not run |
