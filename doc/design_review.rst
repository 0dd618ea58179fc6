Design review cases held for the plan
=====================================

Cases from the second review of the plan that held when simulated, in the project's own words.
Each names the run that shows it and where it now stands. Runs are on the schematic.

1. The shifter's I R drop turns mismatch into a hand-over step
--------------------------------------------------------------

Each side's p gate sits ``It * R`` (about 1.3 V at tt, 2.0 V at ff_hot) above its follower's
source, and each side has its own tracking source, resistor and follower. Their mismatch is an
offset of the p-pair that the n-pair does not have, so the output steps as a signal crosses the
hand-over. A rectangular error wave of height D with the hand-over near 0.7 V on a 0.2 V to
VDD-0.2 V sine carries harmonics of about 0.29 D, so -60 dB THD allows D of 3.6 mV.

The project row ``offset_step`` (bench ``offstep``: offset at 0.5 V minus offset at VDD-0.5 V,
20 fixed-seed mismatch samples, 3 sigma within +-3.6 mV) now gates CI. It is missed: sigma
12.6 mV at tt (``signoff run``, run 1). Switching mismatch off device by device showed the
resistors, the followers and the p-pair with its sources each adding several mV; larger resistors
and followers halved it at a cost in UGF and settling (docs/failures.md, case 7). Status: still
open, listed in signoff/pending. signoff draws mismatch samples at the typical corner only, so the
ff_hot half of the case is not run by CI (``make mismatch-step`` runs tt by hand).

2. Aligning the wrong points of the two transitions
---------------------------------------------------

Aligning the full-current edges leaves both pairs nearly fully on at the join. The replica stacks
in pr_bias therefore hold both tails in triode at a reduced current (``VB``: n-pair and n tail
replica; ``VA``: p-pair and p tail replica), and the shift servo puts the p-pair's point on the
n-pair's. Simulation refined the case: at the half-current points the pairs (moderate inversion)
still give more than half of their gm each, and gm_ratio was 1.48 at tt; at 0.35 of the tail
current each gives about half of its plateau gm and gm_ratio is 1.10 to 1.17 over the five
corners (run 1, cm bench). The required shift, the follower floor and the placement window were
recomputed with these replicas: 1.47 V against a 0.77 V floor at ss_cold 3.0 V, 2.57 V at ff_hot
3.6 V (docs/design.md). Status: fixed.
