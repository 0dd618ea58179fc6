Design review
=============

The table holds every case found by the reviews of the plan (R1 to R10, S1 and S2), of the
first cut (R11 to R13), of the planned change to the shifter's tracking (R14 to R16), of the
change as built (V1 to V3: one fresh reading of the specification and the changed plan, with
small decks of the reviewer's own), and of the built buffer with the plan beyond the
specification (R17 to R21, V4 to V8), and of the power-down circuit as first built (V9 to V13:
one fresh reading of the specification and the circuit, with scratch decks of the reviewer's
own). V14 is the main job's failure on a fresh clone; V15 and V16 are findings on the landed macro
(its documents, and the phase margin at fast and cold), V16 closed by the clean-clone run of
commit 75fac25. High severity means a specification row fails or a check
passes a broken circuit. Medium means a check reads wrong or a case is not shown. "CI run" in
the rows up to V3 is ``make test`` of the landing that closed them (commit 127cb83), in R17 to V8
``make test`` of the landing of commit 7feb26b, and in V4 (closed) and V9 to V14 the clean-clone
``.ci/run`` of commit 1f74fbb; all with pr_input extracted. V5 names the clean-clone run of
commit e1b2717, with every block drawn, and the closures of R19, V6 and V8 the clean-clone run of
commit b0b4f49, with the macro drawn and the model fitted for THD (the runs of commits 26eda56
and f582b41 printed the same figures for them with every configuration SIGNOFF PASS). Other runs are named.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Shifter floor at ss_cold, 3.0 V. A follower at useful current needs more shift than the
       hand-over allows, which leaves a dead band (gm ratio above 1.4, UGF under 8 MHz).
     - high
     - Followers MS1/MS2 wide, in weak inversion, on fixed 40 uA sources. The tracking moved
       to VCS on the n side, so the shift needs no I R term.
     - cm at the five corners (gm_ratio, ugf_min_mhz and the hand-over figures)
     - CI run: gm_ratio 1.107 to 1.155, ugf_min 11.2 MHz worst (fs_hot), all on the extracted core.
       The n tail keeps 0.52 V of Vds at ss_cold with the switch on.
   * - R2
     - Body effect. Followers in a shared well at VDD shift about 0.3 V more than their replica
       and gain about 0.8, so the p plateau lies 20% under the n plateau.
     - high
     - Followers, p-pair and every p replica each in a well tied to its own source. The p-pair
       is sized so that gm_p times the follower gain equals gm_n.
     - cm (fol_gain, gm_ratio) at the five corners, then on the extracted core
     - CI run, extracted core: gm_ratio 1.107 to 1.155; follower gain 0.9992 to 0.9994 (cm runs of
       this landing); core.gm_ratio on the core alone in the pr_input run.
   * - R3
     - UGF arithmetic. With hot mobility, MIM at wcs and the output's Cgd, the worst corner
       lands near 7.5 MHz on the extracted layout.
     - high
     - Input gm of at least 190 uS at typical against about 2 pF of Miller capacitance, so
       10 MHz is designed at the slow-hot corners.
     - cm ugf_min_mhz at sf_hot and fs_hot, then on the extracted core
     - CI run, extracted core: ugf_min 11.2 MHz (fs_hot) and 11.4 MHz (sf_hot), 15.7 MHz at tt.
   * - R4
     - Phase at the gm peak leaves 40 to 48 degrees. The fold branch current changes with the
       n-pair's share across the hand-over and moves Iq by 15 to 35%.
     - high
     - Nulling resistors in pr_out, follower and fold poles above 8 times the highest UGF. The
       n current switch keeps the fold branches at 21 uA, and the wide control pair runs near
       weak inversion.
     - pm with a 10 mV grid over VCS +- 0.45 V, and iq (row iq_over_cm)
     - CI run: pm worst 65.6 degrees (ff_hot, at the hand-over), Iq within +-0.95% over the common
       mode (ss_cold).
   * - R5
     - THD at the allowed spread. A gm ratio of 1.4 and a 4 mV random step between the pairs
       each give about -60 dB.
     - high
     - gm ratio of at most 1.15 and UGF of at least 10 MHz by design. The random step is cut by
       the redesign (R11).
     - thd at the five corners, and offstep (row offset_step, 20 samples at tt and ff_hot)
     - CI run: thd -65.1 dB worst (ss_cold); the random step and THD under mismatch are met (R11).
   * - R6
     - Test mode unobservable. At 0.5 V the other pair is off anyway, so a dead tail switch
       reads a ratio of 1.00 and passes. The pin table made the single-pair modes unreachable,
       and a latching level shifter holds a random state with VDDD absent.
     - high
     - Pin table fixed. Current-mirror level shifters whose no-input state is "tail on". The
       testmode bench prints the off tail's current, the UGF in the off pair's own range and
       the n tail 1 us after a pin edge, each judged by a project row.
     - testmode at the five corners, the faults tail_switch_polarity and
       tail_switch_polarity_off, and a copy with both tail switches held on
     - With the redesign: off tails at most 0.0018%, off-range UGF 0%, n tail 1 us after the
       edge at most 0.032% at the five corners. The copy with the switches held on reads 100%
       in every off figure (tt). Faults fail their rows in the first-cut CI run.
   * - R7
     - p alone at ff_hot. The n-pair still carries 20 to 30% of the gm at 0.5 V, so
       p_ugf_ratio is about 0.7.
     - high
     - The n current switch hands the n side over at VCS, above 0.5 V at every corner, and the fold
       sources drop the n side's 14 uA share when the n tail is off.
     - testmode p_ugf_ratio at the five corners
     - CI run: p_ugf_ratio 1.0005 to 1.005 at the five corners. The fold share that is switched off
       with the n tail keeps Iq in the p-alone mode (doc/failures.md case 13).
   * - R8
     - Power sign. A delivering source has negative current, so VDD times i(VDD) passes any
       limit.
     - high
     - mw = -mean(V i) over VDD and VDDD, and a value that is not positive fails. The reference
       is drawn from the same VDD source.
     - power, and the fault power_leak (10 kohm from VDD to VSS)
     - Met in the first-cut CI run (0.971 mW at tt). power_leak fails the power row.
   * - R9
     - A dead output at VDD/2 reads as settled, and a clipped follow output also settles.
     - high
     - Start-up is judged on abs(OUT - IN) with the input at 0.3 V and at VDD-0.3 V, and the
       run length is printed if it never settles. Biases and supply current are checked at
       20 us. follow err_mv is judged at every corner.
     - startup (rows startup, startup_bias and startup_idd) and follow (row follow_err_all)
     - Met in the first-cut CI run (worst 0.65 us at sf_hot). The design has no start-up
       device, so the copy without one was not run.
   * - R10
     - A failed meas keeps the previous value, so a sweep's worst case drops exactly the point
       where it should fail.
     - high
     - Every sweep presets a failing value, counts its points and prints failing figures if one
       is missing.
     - measure/sweep.py and measure/recover.py with their pytest cases
     - Met in the measurement code. The cm copy with a shift 0.3 V too large was not run.
   * - S1
     - The shifter's I R drop (about 0.9 V at tt, 1.7 V at ff_hot) turns the mismatch of each
       side's source, resistor and follower into an offset of the p-pair alone, so the output
       steps at the hand-over. A 3.6 mV step already gives -60 dB THD.
     - high
     - The resistors are removed. The shift is a follower Vsg alone, and the tracking sits on
       VCS, which both sides share (R11).
     - offstep (row offset_step)
     - CI run: 3 sigma 3.00 mV (tt) and 3.29 mV (ff_hot), met.
   * - S2
     - Aligning the full-current edges leaves both pairs near full gm at the join. Aligning the
       half-current points still gave a gm ratio of 1.48 at tt.
     - high
     - The p side's point is where its tail carries 0.35 of its current (about half its plateau
       gm). The n side hands over at VCS through the current switch, and the replica stack in
       pr_bias puts VCS plus a follower Vsg on the p edge.
     - cm gm_ratio at the five corners
     - CI run: gm_ratio 1.107 to 1.155.
   * - R11
     - Random hand-over step. thd with 20 mismatch samples at ff_hot misses -60 dB in 8 of them
       (worst -51 dB). The step's sigma at tt was 5.0 mV, with the p-pair, the two I R drops
       and the followers each near 2 mV.
     - high
     - Tracking on VCS, shared by both sides. Shifter as followers on fixed sources alone. Pair
       and follower areas from the kit's mismatch coefficients, and gm_p times the follower
       gain equal to gm_n.
     - offstep and thd, 20 samples at tt and ff_hot (rows offset_step and thd_mismatch); make step-
       groups; make mismatch-step
     - CI run, extracted core: offstep 3 sigma 3.00 mV (tt) and 3.29 mV (ff_hot); thd_mismatch worst
       -64.5 dB (tt) and -63.5 dB (ff_hot). The first cut had 15 and 19 mV and -51 dB.
   * - R12
     - The testmode bench read the tail currents as device parameters by their schematic names
       inside pr_input. Those names change on the extracted core, so the off-tail rows would
       read nothing or fail for the wrong reason.
     - medium
     - The tails are read through pr_sum, which stays schematic: n tail = MF1 + MF2 + MF3 + MF4 - MC3 - MC4
       (fold sources minus pMOS cascodes), p tail = MB1 + MB2 - MC5 - MC6 (bottom mirror minus
       nMOS cascodes).
     - testmode at the five corners, then on the extracted core
     - CI run, extracted core: off tails at most 0.0008%, off-range UGF 0%, n tail 1 us after the edge
       at most 0.063%; the faults tail_switch_polarity and tail_switch_polarity_off fail
       testmode_n and poff_ugf with the layout rebuilt from the patched netlist.
   * - R13
     - The start-up of the shift servo, the one self-biased loop, was not shown. Every run
       started it from the operating point.
     - medium
     - The redesign removed the servo. VCS is now a node of one replica stack in pr_bias, held
       by 1 pF. The vcsinit bench forces VCS to 0 V and to VDD and times its return to within
       1% of its operating point (row vcs_start, at most 20 us at every corner).
     - vcsinit at the five corners
     - CI run: 1.11 to 1.44 us, worst 1.44 us at ss_cold.
   * - R14
     - Follower pole. A p-pair 12 times larger on 8 uA followers puts the pole at 20 to 26 MHz
       against a 17 MHz UGF, which leaves about 30 degrees in the p range and a slow p gate.
     - high
     - The p-pair is 218u/1.5u (about 9 times the first cut's area), each follower runs at 40 uA
       (600u/1.5u), and the p gate carries no bypass doublet.
     - pm at every corner over the p range, and follow settling
     - CI run, extracted core: pm 72.5 to 79.1 degrees in the p range corners, 65.6 at ff_hot (n
       range), follow settling 0.32 to 0.36 us.
   * - R15
     - Switch devices in strong inversion. The n-pair takes half the tail 0.3 V below VCS while
       the p edge stays on VCS, so both pairs are near full gm over 0.2 V (gm ratio about 1.8).
       At ss_cold the n tail enters triode over the p range.
     - high
     - The current switch devices are the n-pair's size and run at its density. Their share of
       the step is cut by area.
     - cm at tt and ss_cold, and offstep by groups
     - CI run: gm_ratio 1.107 to 1.155.
   * - R16
     - Floors at 40 uA. At ss_cold, 3.0 V a follower of the first cut's size leaves VCS only
       0.03 V above the switch's Vgs plus the tail's Vdsat. At ff_hot, 3.6 V only 0.35 to
       0.47 V is left across the follower's source.
     - high
     - Followers 600u/1.5u at 40 uA (0.1 uA per square). The fixed sources MS3/MS4 are 160u/4u (W/L 40
       on the 0.5 uA/um line), which keep 0.51 V of Vsd at the hand-over at ff_hot, above their
       saturation voltage.
     - cm at ss_cold and ff_hot (tail_vds_v, src_vsd_v) and the hand-over crossings
     - cm (extracted core): n tail Vds with the switch on 0.52 V at ss_cold; follower source Vsd at
       the hand-over 0.51 V at ff_hot. Crossings in doc/design.md.
   * - V1
     - Test pins with VDDD absent. If the n tail switch and the fold-share switch took separate
       level shifters and came up in different states, a cascode branch would carry 7 uA (fold
       share off, n tail on) or 35 uA (the reverse).
     - medium
     - No change. Both switches take the same NOFF and NOFF_B from pr_steer, whose current-mirror
       level shifters have "tail on" as their no-input state, so they cannot disagree.
     - startup run 4 (VDDD absent, late reference) and testmode at the five corners
     - CI run: startup (with VDDD absent) and testmode rows met at the five corners.
   * - V2
     - VCS is moved by the switch gates' charge as the input crosses it: about -24/+17 mV at
       100 kHz (tt), and +109/-131 mV on a full-scale step, settling within 2 mV in 0.4 to
       0.5 us. The hand-over point moves about 40 mV between rising and falling edges.
     - low
     - None. The estimated THD cost is 0.2 to 1.7 dB; 5 pF on VCS would halve the error but slow
       its settling to about 1.1 us.
     - thd and thd_mismatch at their corners, follow settling
     - CI run: thd -65.1 dB worst, thd_mismatch -63.5 dB worst, follow settling 0.36 us worst.
   * - V3
     - A sigma of 0.94 to 1.0 mV from 20 samples has a 95% upper bound of 1.37 times that, above
       the 1.2 mV budget, so the rows' 20 samples cannot show the budget by themselves.
     - low
     - ``make mismatch-step`` runs 100 samples at tt and ff_hot outside CI (upper bound 1.13
       times); thd_mismatch judges the consequence in every sample.
     - make mismatch-step (extracted core)
     - Sigma 0.93 mV (tt) and 1.00 mV (ff_hot) over 100 samples, 3 sigma 2.80 and 3.11 mV;
       the budget is met with about 15% margin.
   * - R17
     - CI time. ``make test`` took 1914 to 2135 s against the 30-minute aim: 45 THD transients of 7
       periods, the pm sweeps, the 1 ms start-up ramps, and the model fault rerunning the whole
       model bench at five corners one after another.
     - medium
     - THD from one period after a 2.5 us settle (the same figure to 0.001 dB at the five corners
       and 5 mismatch samples); the model fault on a gm-only bench (model_gm); pm's operating
       points straight to gmin stepping; the slow start-up ramps at a 1 us step with
       50 ns points after the ramp; the two sign-off runs side by side.
     - clean-clone ``.ci/run``, time printed; CPU table in doc/design.md
     - CI run: ``make test`` 1645 s (spec 1013 s, faults 607 s, pr_input beside them); every row,
       corner, sample and fault kept.
   * - R18
     - pm at ss, 3.6 V, -40 C stopped at its bench's 20-minute limit after 150 of 157 points.
     - low
     - The pm sweep's operating points go straight to gmin stepping, a third less time.
     - ``make crossings`` (pm at ss, 3.6 V, -40 C)
     - ``make crossings`` on commit e6ddb27: all 156 points, pm 73.3 deg at 2.00 V; every other
       crossing met (doc/design.md, Crossings). Closed.
   * - R19
     - The model's THD at 100 kHz reads 5 to 17 dB under the transistors'.
     - medium
     - The model carries the input charge against the level and the loop gain's fall near the
       rails, each fitted at the corner from runs of the model bench; project row
       model_thd_err (V8).
     - model bench at the five corners
     - Closed. CI run of commit b0b4f49: thd_err_db 0.16 (ss_cold) to 0.98 dB (ff_hot).
   * - R20
     - The follow bench's falling step from VDD-0.2 V to VDD/2 overshoots by 85 mV (tt) and
       91 mV (ff_hot), not stated in the datasheet.
     - low
     - The cause is the p drain DP2 lifted to the p tail node while slewing, not the VCS kick.
       A diode-connected 2u/1u clamp on each p drain in pr_sum. The follow bench prints
       overshoot_mv; the datasheet states it at each corner.
     - follow at the five corners (overshoot_mv)
     - CI run: overshoot 13.5 mV (tt), 2.8 (ss_cold), 26.2 (ff_hot), 0.02 (sf_hot), 0.27 mV
       (fs_hot), settling 0.37 us worst; stated in the datasheet.
   * - R21
     - The hand-over step's margin: 3.29 mV at ff_hot on the rows' draw, 3.59 mV on another draw
       of 40, against 3.6 mV, with a mean of +0.25 to +0.60 mV.
     - medium
     - The mean is chance (within 0.4 standard errors of the nominal step over 100 samples).
       Three attempts on the bottom mirror (source degeneration 2, 1 and 1.5 kohm) cut the step
       below 3.0 mV but cost 1.6 to 2.3 dB of nominal THD and up to 24% of the fs_hot UGF, so none
       is kept. The 100-sample aim of 3.0 mV stays on signoff/pending.
     - ``make mismatch-step`` (100 samples), thd with 20 samples
     - make mismatch-step: 3.03 mV (tt) and 3.29 mV (ff_hot) against the 3.0 mV aim, open on
       signoff/pending; CI run: offset_step 3.29 mV, thd_mismatch -63.6 dB worst.
   * - V4
     - Power-down: with GP at VDD, GN at VSS and only the mirror lines clamped, the class-AB
       control pair carries 14 to 27 uA (tt) and over 200 uA (ss_cold) through the released
       stacks.
     - high
     - VAB_P and VCP are clamped to VDD, VAB_N and VCN to VSS in power-down, with every other
       bias line; the pd bench prints the pair's current (abpair_ua). With the VAB_P clamp
       released (the first planned fault) the pair still carried 0.15 pA at tt: with VBN_T
       clamped the stacks have no current and float to their rails, so the mechanism does not
       arise in this circuit. The clamps are kept, so the state does not rest on leakage.
     - pd at the five corners
     - Closed. CI run: abpair_ua 5e-7 uA at tt and at most 3e-4 uA (ff_hot); pd_idd 0.16 to
       0.52 uA.
   * - V5
     - Faults stop reaching the simulation once a leaf is drawn, since a patched netlist is not
       what the extraction holds.
     - high
     - Every fault on a drawn block changes a size or a net of an existing device and rebuilds
       with ``make layout`` (the layout and the simulated netlists); power_leak, which added a
       device, is replaced by replica_width (MB9 half a finger of MPO wide). The LVS fault of
       pr_input rebuilds with ``make draw`` (doc/failures.md case 48).
     - the faults check on the drawn buffer
     - Closed. CI run of commit e1b2717 (every block drawn): 6 of 6 faults caught, and pr_input's
       LVS fault.
   * - V6
     - The top's LVS has no leaf subcircuits, and the port-net wire estimates vanish with the
       leaves' extraction.
     - medium
     - The port-net estimates stand in the top netlist, marked, since the leaves were drawn; the
       top's LVS netlist with the five leaves, the estimates from the top's extraction and pm at
       ff_hot on the flat extraction come with the top.
     - the top's configuration
     - Closed. The top is drawn (layout/poise_rail.py) with an LVS netlist holding the five
       leaves; its configuration poise_rail_top passes DRC, LVS and LEF, and pm_top reads
       63.05 deg at ff_hot on the flat extraction; the wire loads come from that extraction
       (make wire-caps). CI run of commit b0b4f49.
   * - V7
     - The model fault reruns the whole model bench at five corners one after another (about
       750 s of the faults stage).
     - medium
     - The fault edge_fraction on the short bench model_gm (gm sweeps of each pair alone, the
       pair transitions fitted, the model's normal-mode sweep), about 120 CPU-s a corner against
       195; the same gm_ratio as the model bench to 2.3e-5.
     - clean-clone ``.ci/run``
     - CI run: faults stage 607 s (764 to 864 s before); edge_fraction caught at every corner
       (model_gm.gm_ratio 1.57 to 1.66).
   * - V8
     - The VCS kick (about 20 mV at 100 kHz, more on a step) was thought to move the n share as much
       as the whole gm peak, and is missing from the model.
     - medium
     - Sized first: with VCS held ideal THD improves by 0.1 to 0.2 dB only; the 1 kohm source on
       the changing input capacitance is worth 3.6 to 4.6 dB. The kick is cut about five-fold
       (VCS stack four units wide, 7.4 pF). The model's part was left to the THD fit.
     - thd at tt and ss_cold with VCS held (scratch), thd's vcs_kick_mv at the five corners
     - Scratch runs (doc/design.md, The hand-over level's kick); CI run: vcs_kick_mv 6.8 to 8.3 mV
       (32 to 41 before), THD -65.2 dB worst. The model's part: the kick left is worth 0.03 dB
       (scratch runs with VCS held, doc/design.md, Model fit for THD), so the model has no
       state for it; its THD row is met without (R19). Closed.
   * - V9
     - Power-down circuit as first built: PD high, then VDDD removed, leaves a stable
       half-powered-down state (38 to 99 uA, OUT at mid-supply), and the DC operating point with
       VDDD at 0 is that state. The VBN_T switch and clamp both conduct with PD_L and PD_H
       half-way and starve the reference-mirrored sink that holds XPD low.
     - high
     - The switch and the clamp are driven by two cross-coupled NOR gates and never conduct
       together (doc/failures.md case 30). The pd bench's run 9 removes VDDD in power-down.
     - pd (wake_us includes run 9)
     - CI run: pd_wake met at every corner, run 9 the slowest (1.9 to 2.4 us).
   * - V10
     - With the reference absent PD does nothing, because the shifter's input branch is limited
       by a device on IBIAS, and the unbiased buffer then draws up to 89 uA (ff_hot).
     - medium
     - Input branch limited by two 0.3u/10u devices on PDI (case 31).
     - pd (idd_noref_ua, printed)
     - CI run: 0.11 to 0.45 uA in power-down with the reference off.
   * - V11
     - The planned fault (VAB_P clamp's gate on PD_H) moves no pd figure.
     - medium
     - The planted fault is the GN clamp's gate on PD_L (case 32); it fails pd_wake, and pd_leak
       as well.
     - faults: pd_clamp_polarity
     - CI run: caught at every corner.
   * - V12
     - The plan rejects a resistor pull-down on PD for its pin current, but the bench counts VDD
       and VDDD only, and a test pin high draws 1.3 to 3.8 uA from its driver.
     - medium
     - Kept as defined: the supply current excludes the pin drivers. PD is high through the
       chip's low-power states, driven from VDDD logic, so its pull-down is a 0.1 to 0.4 uA sink;
       the test pins are high only on a tester, which supplies them. The pd bench prints the PD
       pin's current (pd_pin_ua), and the datasheet lists both pins' input currents.
     - pd (pd_pin_ua)
     - CI run: pd_pin_ua 0.11 to 0.41 uA.
   * - V13
     - The pd runs can stop on "timestep too small" at IBIAS.
     - low
     - Found to be the filter node VBN_R with only a junction on it while the switch is open; a
       10 fF wire-load estimate there, and a 20 ns step limit (case 33).
     - pd at the five corners, core extracted and schematic
     - CI run: no pd run stopped.
   * - V14
     - The main job fails on a fresh clone with an empty HOME: ``make run`` stops at once because
       build/gds/pr_input.gds is not built, and then at the plot because matplotlib is not
       installed.
     - medium
     - ``make run`` draws the core and installs the Python packages of requirements.txt
       (``make deps``) first; ``.ci/run`` runs ``make run`` from its clean clone before
       ``make test``.
     - ``.ci/run`` (clean clone, empty HOME)
     - CI run: ``make run`` passed.
   * - V15
     - The datasheet claimed LEF obstructions on every metal and "no crossing" for a switched-off pair.
     - low
     - Obstructions stated per layer; the off-pair UGF given as its bound.
     - datasheet, README
     - Corrected.
   * - V16
     - Loop broken at INN read 3.8 to 4.8 deg high; ff at -40 C, in no run, gave 52.5 deg.
     - high
     - Injection at OUT-INN; Miller capacitors 1.35 pF (failures 58 to 60).
     - pm_fast_cold, top_pm_fast_cold
     - CI run: 59.4 and 58.7 deg.
