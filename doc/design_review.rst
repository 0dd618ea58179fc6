Design review cases held for the plan
=====================================

Cases from the second review of the plan that held when simulated, in the project's own words.
Each names the run that shows it and where it now stands. Runs are on the schematic.

1. The shifter's I R drop turns mismatch into a hand-over step
--------------------------------------------------------------

Each side's p gate sits ``It * R`` (about 0.9 V at tt, 1.7 V at ff_hot) above its follower's
source, and each side has its own tracking source, resistor and follower. Their mismatch is an
offset of the p-pair that the n-pair does not have, so the output steps as a signal crosses the
hand-over. A rectangular error wave of height D with the hand-over near 0.7 V on a 0.2 V to
VDD-0.2 V sine carries harmonics of about 0.29 D, so -60 dB THD allows D of 3.6 mV.

The project row ``offset_step`` (bench ``offstep``: offset at 0.5 V minus offset at VDD-0.5 V,
20 fixed-seed mismatch samples at tt and at ff_hot, 3 sigma within +-3.6 mV) now gates CI. It is
missed: 3 sigma 15 mV at tt and 19 mV at ff_hot (CI run of this landing; the first whole run had
39 mV at tt). Switching mismatch off device by device showed the resistors, the followers and the
p-pair with its sources each adding several mV; larger resistors and followers cut it, at a cost
in UGF and settling (doc/failures.md, case 7). Status: still open, listed in signoff/pending.

2. Aligning the wrong points of the two transitions
---------------------------------------------------

Aligning the full-current edges leaves both pairs nearly fully on at the join. Simulation
refined the case: at the half-current points the pairs (moderate inversion) still give more than
half of their gm each, and gm_ratio was 1.48 at tt. The p side's replica stack in pr_bias holds
the p tail in triode at 0.35 of its current, where the p-pair gives about half of its plateau gm
(``VA``); the n side's point is now set by a current switch on the n tail (``VCS``, where pair and
switch share the tail equally), and the shift servo puts the p-pair's point on it. gm_ratio is
1.11 to 1.20 over the five corners (CI run of this landing, cm bench). The required shift, the
follower floor and the placement window were recomputed: 0.85 V against a 0.73 V floor at
ss_cold 3.0 V, 2.30 V at ff_hot 3.6 V (doc/design.md). Status: fixed.
