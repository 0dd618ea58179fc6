# Design failures met (symptom, cause, fix, run)

Each entry names the run that showed it. "Scratch" runs are ngspice decks outside the project
(open-loop sweep at 0.1 or 0.05 V steps, the same netlists); "signoff sim" runs are the project's
benches. All on the schematic.

1. **gm peak 1.48 with half-current alignment.** Symptom: cm sweep at tt, gm 238 at 0.7 V against
   a 161 plateau. Cause: the pairs are in moderate inversion, so at half current each gives more
   than half its gm. Fix: edge replicas at 0.35 of the tail current (0.29 dipped, 0.40 peaked).
   Runs: scratch cm sweeps at five corners; then `signoff sim ... cm` at each corner (1.10 to 1.17).
2. **Shift collapsed at ff_hot.** Symptom: gm peak 1.51 at ff_hot, servo 0.36 V short of its
   target. Cause: the tracking sources (W/L 0.25) need more than the 0.46 V left between VDD and the
   p gate at ff_hot. Fix: W/L 10, later 20 (MS3/MS4 40u/4u, then 80u/4u). Run: scratch cm, ff_hot.
3. **p-path gain lost in the hand-over at sf_hot.** Symptom: gm dip to 0.76 of the plateau at
   0.55 V. Cause: the same tracking source in triode loaded the p gate through R. Fix: as 2.
4. **Spurious operating points in the open-loop bench.** Symptom: jagged gm against VCM at ss_cold,
   INN at -6e5 V. Cause: the first DC servo (an integrator with a 1e15 ohm leak) had a solution with
   the input far outside the rails. Fix: servo output bounded to VCM +- 0.3 V (tanh) with a 1 Gohm
   leak (bench/servo.inc). Run: scratch DC sweep at ss_cold.
5. **Slow settling after a high common mode.** Symptom: follow bench at tt, err_mv 2.0 and
   settle_us 2.29 on the 3.1 V -> 0.2 V step. Cause: above about 1.4 V the shift collapses (MS3 and
   MS5 in triode), the bypass capacitor CB loses its voltage and recovers with R * CB = 0.9 us; the
   p-pair's common mode moves with it. Fix: R 290k -> 145k with It doubled, CB 3 pF -> 1 pF
   (R * CB = 0.15 us): settle 0.69 us at tt, 0.94 us at ss_cold. Runs: `signoff sim ... follow
   --corner tt` before and after; all corners in run 1.
6. **Test mode p missed at ff_hot and fs_hot (fixed by the fourth attempt).** Symptom: testmode.p_ugf_ratio 0.716
   (limit 0.8); at 0.5 V with the p tail off the UGF was 34 to 48% of normal. Cause: the n-pair
   turns on in weak inversion from about 0.4 V at the hot corners. Attempts, all `signoff sim
   ... testmode` at ff_hot and fs_hot:
   (1) n tail Vdsat 0.17 -> 0.34 V (own bias line): 0.728 / 0.757, gm_ratio worse (1.27 at ss_cold);
   (2) n-pair W/L 40 -> 16, 10, 10 (L 2u): 0.77 to 0.87, gm_ratio 1.48 to 1.89 at tt;
   (3) more overlap (alignment at half current): 0.724 / 0.747, gm_ratio 1.41 at ss_cold.
   (4) a current switch on the n tail (MCS1/MCS2, gate VCS at the n-pair's full-current edge,
   drains onto both fold nodes): the n-pair now turns off as a differential pair, within a few
   nUT, and is off at 0.5 V at every corner: 0.81 at ff_hot, 0.90 to 0.96 elsewhere, gm_ratio
   1.11 to 1.20, and the fold branches keep their current across the hand-over (Iq within +-1.4%).
   Kept (CI run of this landing). The off checks of the switched-off pair's own range are taken at 0.2 V and VDD-0.2 V.
   The p ratio at ff_hot is still near its bound: in the p-alone mode the n tail's 28 uA leaves
   the fold nodes, the class-AB control current rises and Iq falls from 118 to 94 uA, which lowers
   the output pole and the UGF (the gm at 100 kHz is unchanged). Runs: signoff sim testmode per
   corner, and a scratch copy of the ff_hot deck printing Iq and the gain at 100 kHz and 5 MHz.
7. **Random hand-over step far over budget (pending).** Symptom: offstep bench (20 samples, tt):
   offset at 0.5 V minus offset at VDD-0.5 V, sigma 12.6 mV (3 sigma 39 mV against 3.6 mV).
   Cause, by switching off mismatch device by device (mm_ok = 0, scratch copies): the resistors
   (~1% of 1.3 V), the followers' Vsg, and the p-pair with its sources each add several mV; with
   all of pr_input matched the step is 0.7 mV. Attempts: (1) MS3/MS4 200u/10u: sigma 11.6 mV;
   (2) resistors 4u x 426u and followers 80u/1u: sigma 6.5 mV but UGF 15.6 -> 13.3 MHz at tt;
   (3) resistors 2u x 213u with those followers: sigma 7.8 mV, follow settling 0.995 us at ss_cold.
   None of these was kept as such. With the current switch (case 6) the shift is smaller (I R drop
   about 1 V at tt) and the followers are 80u/0.5u; 54 kohm rhigh at 2 um x 80 um gave sigma
   7.2 mV at tt. Switching mismatch off by groups then showed the resistors at about 5 mV and the
   p-pair at about 3 mV; the same resistance in rppd (2 um x 415 um) gives sigma 5.0 mV and also
   settles faster (0.66 us at ss_cold). Kept. Still missed by a factor of four, pending. Runs:
   `signoff sim ... offstep --corner tt` (20 samples) for each variant.
8. **Operating point by transient fallback.** Symptom: signoff noted testmode at ss_cold and some
   offset samples converged only through ngspice's transient op. Fix: itl1 = 500 in [spice]
   options; the same decks then converge directly. Run: the sample's deck rerun by hand.
9. **pr_steer outputs followed VDD during a 10 us ramp** (from the block's own runs): below about
   1 V the pull-down stack is subthreshold and the ramp coupled into the level shifters' nodes, so
   NOFF and POFF rose to 0.93 V. Fix: 25 um2 cmim on each node; after it the outputs stay below
   0.12 V at all five corners.
10. **Settling slowed by the current switch.** Symptom: follow_settling 1.36 us at ss_cold (tt
   0.89 us) once the switch moved the hand-over up. Cause: a tail of about 70 mV decaying with
   R * CB (0.25 us at ss_cold): on a fast step the p gate first gets Cgate/CB of it through CB and
   the rest through R, and INP (at once) and INN (after the output's slew) differ, which the loop
   sees as a differential error. Holding VCS with 1 pF and giving the servo its own VB stack did
   not change it (so it was not the servo). Fix: R 145k -> 54k with It x 2.7, CB 1 -> 1.5 pF, p-pair
   at L 0.4 um (less gate capacitance): 0.80 us at ss_cold, 0.34 to 0.80 us over the corners; the
   shift current at tt rose to about 2 x 21 uA and the power to 0.96 mW. Runs: `signoff sim ...
   follow --corner ss_cold` for each step, then the CI run of this landing.
