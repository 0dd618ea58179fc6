# Poise-Rail

Poise-Rail is a rail-to-rail input and output unity-gain buffer amplifier for the telemetry ADC of
an optical transceiver, in IHP SG13G2 with sg13_hv devices (VDD 3.0 to 3.6 V, -40 to 105 C,
10 uA reference). Complementary input pairs hand over at one level, VCS. A four-transistor level
shifter (followers on fixed sources) lifts the p-pair's gates by one follower Vsg, and a replica
stack in the bias block places VCS one follower Vsg under the p-pair's edge, so the two
transitions meet at every supply, process and temperature and the total gm stays flat. A current
switch on the n tail makes the n-pair's turn-off sharp. A folded-cascode summing stage with
floating class-AB control drives a class-AB common-source output with Miller compensation. Two
test pins switch either tail off, sequenced by a small controller (rtl/pr_tmctl.sv) that passes
through normal mode between the single-pair modes. A power-down pin, PD, clamps every bias line
to its off rail and leaves OUT high-impedance, at 0.16 to 0.52 uA. Every block is hand-written SPICE on the kit,
and every block is drawn (layout/pr_*.py, klayout.db with the kit's PCells) and simulated as
extracted. The whole buffer is one macro, 656 by 348 um, with its LEF abstract
(layout/poise_rail.py). A Verilog-A model (model/poise_rail.va) with the same ten pins, fitted at
each corner from transistor runs and within 1 dB of the transistors' THD at 100 kHz, serves the
records too long for transistors. The reference manual is doc/datasheet.md.

```
 IBIAS (10 uA in) -> pr_bias -- VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS --> all blocks
 VDDD (1.2 V) -+         (bias lines, class-AB stacks, VCS replica stack, power-down clamps)
 TM_NOFF ------+-> pr_steer -- NOFF NOFF_B POFF POFF_B (VDD levels) --> pr_input, pr_sum
 TM_POFF ------+            -- PD_H PD_L (VDD levels) --> pr_bias, pr_out
 PD -----------+
 (TM_NOFF, TM_POFF driven by pr_tmctl from the tester's clk, rst_n, mode_req[1:0]; VDDD logic)
 INP -+---------> pr_input: n-pair + current switch (VCS) -- DN1 DN2 -> pr_sum: folded cascode -- GP -> pr_out -> OUT
 INN -+   followers MS1/MS2 -> p-pair ------------------- DP1 DP2 ->   + floating class-AB  -- GN ->  + Miller
          (every block drawn: layout/pr_NAME.py)                      + fold share off with NOFF     caps
 (the macro: layout/poise_rail.py places the five blocks, joins them on Metal4/Metal5, VDD/VSS on TopMetal1)
```

## Results

Run: `.ci/run` from a clean clone with an empty HOME on 2026-12-27, commit 75fac25 (`make run`,
then pytest, the layouts and the macro, and `signoff run signoff/poise_rail.toml` at the five
locked corners and at ff, -40 C, 3.0 and 3.6 V, beside the five drawn blocks' own configurations
and the macro's). View:
"extracted, all blocks" is the whole buffer with all five blocks as their drawn layouts,
extracted by Magic (capacitance only; pr_out, pr_bias and pr_steer with each device's fingers
joined, pr_input and pr_sum finger by finger), the wiring between blocks as capacitors taken from
the macro's extraction; "macro extracted" is the whole macro's flat extraction. "Model" is the Verilog-A model on the
card fitted at that corner; "logic" is the controller's RTL, "routed" its layout from the stock
flow. The run printed SIGNOFF PASS for poise_rail (spec 39 of 39 rows met, 6 of 6 planted faults
caught), for each of pr_input, pr_sum, pr_out, pr_bias and pr_steer (DRC, LVS, extraction and
the block's own row; pr_input's layout fault caught) and for the macro poise_rail_top (DRC, LVS,
LEF, extraction, top_pm and top_pm_fast_cold; its LVS fault caught). `make run` took 57 s
and `make test` 1764 s on 8 cores (spec 1341 s and faults 388 s for the main configuration, the
blocks' and the macro's configurations beside them). The clean-clone run of commit f37d985, which
changed documents only, printed every figure the same, its `make test` in 2051 s: the same work
16 % slower, over the 30-minute aim (doc/design.md, CI time). The phase margin is measured with the loop
closed as it is used, OUT driving INN, by Tian's double injection at that junction
(doc/design.md, Compensation and phase margin).
Only SIGNOFF PASS is signed off. The project's own aims that are not met, and the
parts not built yet, stand on `signoff/pending` (below).

| row (locked, signoff/poise_rail.limits.toml) | limit | tt | worst corner: figure | view | status |
|---|---|---|---|---|---|
| total gm max/min, VCM 0 to VDD (cm.gm_ratio) | <= 1.4 | 1.107 | ff_hot: 1.156 | extracted, all blocks | met |
| open-loop DC gain at mid-rail (ol.gain_db) | >= 75 dB | 100.2 dB | ff_hot: 86.3 dB | extracted, all blocks | met |
| UGF at the worst VCM (cm.ugf_min_mhz) | >= 8 MHz | 14.6 MHz | fs_hot: 10.2 MHz | extracted, all blocks | met |
| phase margin, VCM 0.2 to VDD-0.2 V, OUT driving INN (pm.pm_min_deg) | >= 55 deg | 71.4 deg | ff_hot: 65.1 deg | extracted, all blocks | met |
| THD, 100 kHz, 0.2 to VDD-0.2 V (thd.thd_db) | <= -60 dB | -66.9 dB | fs_hot: -63.68 dB | extracted, all blocks | met |
| p-pair alone, UGF ratio at 0.5 V (testmode.p_ugf_ratio) | 0.8 to 1.2 | 1.000 | ss_cold: 1.003 | extracted, all blocks | met |
| n-pair alone, UGF ratio at VDD-0.5 V (testmode.n_ugf_ratio) | 0.8 to 1.2 | 1.002 | ss_cold: 1.004 | extracted, all blocks | met |
| supply power, tt 3.3 V 27 C (power.mw) | <= 1.4 mW | 1.289 mW | tt only | extracted, all blocks | met |
| offset 3 sigma at mid-rail, 50 samples (offset.vos_mv, stretch) | <= 9 mV | 5.4 mV | tt only | extracted, all blocks | met |
| CMRR 0.2 to VDD-0.2 V (cmrr.cmrr_db, stretch) | >= 66 dB | 97.8 dB | tt only | extracted, all blocks | met |
| follow accuracy (follow.err_mv) | <= 1 mV | 0.071 mV | tt only | extracted, all blocks | met |
| follow settling (follow.settle_us) | <= 1 us | 0.38 us | sf_hot: 0.42 us | extracted, all blocks | met |
| start-up (startup.settle_us) | <= 20 us | 3.22 us | ss_cold: 3.59 us | extracted, all blocks | met |
| model UGF error at five VCM points (model.ugf_err_pct) | <= 10 % | 5.7 % | ss_cold: 6.9 % | model against extracted | met |
| controller bench failures (tmctl_sim.failures) | 0 | 0 | one run | logic and model | met |
| unknown outputs after reset (tmctl_reset.unknown_outputs) | 0 | 0 | one run | logic | met |
| setup slack, slow and fast, 5% derate (tmctl_flow.setup_slack_ns) | >= 0 | 4.28 ns | one run (slow) | routed | met |
| hold slack, slow and fast, 5% derate (tmctl_flow.hold_slack_ns) | >= 0 | 0.10 ns | one run (fast) | routed | met |
| detailed-route violations (tmctl_flow.route_violations) | 0 | 0 | one run | routed | met |
| input core alone (core.gm_ratio, signoff/pr_input.toml) | <= 1.4 | 1.107 | ff_hot: 1.156 (ss_cold 1.151) | pr_input extracted, others schematic | met |

| project row | limit | worst corner: figure | view | status |
|---|---|---|---|---|
| random hand-over step, 3 sigma of 20 samples (offstep.dvos_mv), tt and ff_hot | +-3.6 mV | ff_hot: 3.26 mV (tt 3.05 mV) | extracted, all blocks | met |
| THD in every one of 20 mismatch samples (thd_mismatch), tt and ff_hot | <= -60 dB | ff_hot: -64.0 dB (tt -65.0 dB) | extracted, all blocks | met |
| the same at ss_cold, sf_hot and fs_hot (thd_mismatch_3v0) | <= -60 dB | fs_hot: -62.0 dB (ss_cold -62.7, sf_hot -62.7 dB) | extracted, all blocks | met |
| power-down supply current, tt (pd_idd_tt, bench pd) | <= 1 uA | tt: 0.32 uA | extracted, all blocks | met |
| power-down supply current, every corner (pd_idd) | <= 5 uA | ff_hot: 0.52 uA | extracted, all blocks | met |
| OUT current in power-down, OUT at 0.1 V and VDD-0.1 V (pd_leak) | <= 1 uA | ff_hot: 0.018 uA | extracted, all blocks | met |
| wake-up to within 1 mV (pd_wake, bench pd_wake) | <= 5 us | ss_cold: 3.72 us (VDDD removed with PD) | extracted, all blocks | met |
| follow error at every corner (follow_err_all) | <= 2 mV | ff_hot: 0.28 mV | extracted, all blocks | met |
| switched-off tail current (noff_tail, poff_tail) | <= 1 % | ff_hot: 0.0007 % | extracted, all blocks | met |
| UGF in the switched-off pair's own range, open loop from 1 kHz up (noff_ugf, poff_ugf) | <= 5 % of normal | printed 0 at every corner (gain under 1 from 1 kHz up; the pair left on still has some gain below) | extracted, all blocks | met |
| n tail 1 us after a TM_NOFF edge (noff_edge) | <= 1 % | sf_hot: 0.067 % | extracted, all blocks | met |
| output quiescent current over VCM (iq_over_cm) | +-15 % | ss_cold: +-0.91 % | extracted, all blocks | met |
| biases and supply current 20 us after power-up (startup_bias, startup_idd) | <= 5 % | fs_hot: 0.0002 % | extracted, all blocks | met |
| VCS started from each rail (vcs_start) | <= 20 us | ss_cold: 1.62 us | extracted, all blocks | met |
| the model's gm max/min, VCM 0 to VDD (model_gm_ratio, bench model_gm) | <= 1.4 | ff_hot: 1.138 (tt 1.081) | model | met |
| the model's THD against the transistors', 100 kHz (model_thd_err, bench model) | <= 3 dB | ff_hot: 0.90 dB (tt 0.75 dB) | model against extracted | met |
| the model's wake-up from power-down against the transistors', input at VDD-0.3 V, fitted at 0.3 V (model_wake_err) | <= 20 % | ss_cold: 12.9 % (tt 4.1 %) | model against extracted | met |
| the model's supply current in power-down, the same way (model_pd_idd_err) | <= 10 % | ss_cold: 0.59 % (tt 0.21 %) | model against extracted | met |
| phase margin with fast transistors at -40 C, 3.0 and 3.6 V, passives bcs (pm_fast_cold) | >= 55 deg | 3.6 V: 59.4 deg (3.0 V 59.7 deg) | extracted, all blocks | met |
| phase margin over the hand-over on the whole macro (top_pm, signoff/poise_rail_top.toml) | >= 55 deg | ff_hot: 64.71 deg at VCS + 0.06 V | macro extracted | met |
| the same with fast transistors at -40 C, 3.0 and 3.6 V (top_pm_fast_cold) | >= 55 deg | 3.6 V: 58.73 deg (3.0 V 59.11 deg) at VCS + 0.02 V | macro extracted | met |
| summing stage's gain at mid-rail (sum_gain, signoff/pr_sum.toml) | >= 75 dB | ff_hot: 86.3 dB (tt 100.2 dB) | pr_sum extracted, others schematic | met |
| output's distance from each rail, rated load (out_swing, signoff/pr_out.toml) | <= 25 mV | ff_hot: 14.4 mV (tt 12.8 mV) | pr_out extracted, others schematic | met |
| bias lines against the schematic's (bias_lines, signoff/pr_bias.toml) | <= 5 mV | ff_hot: 0.03 mV | pr_bias extracted, others schematic | met |
| steering outputs against their rails (steer_levels, signoff/pr_steer.toml) | <= 5 % | ff_hot: 4e-5 % | pr_steer extracted, others schematic | met |

Recorded with the rows, gating nothing: the largest overshoot of the follow staircase
(follow.overshoot_mv) is 12.7 mV at tt and 24.7 mV at ff_hot, the hand-over level's kick on the
thd bench's sine (thd.vcs_kick_mv) 6.7 to 8.2 mV, and in power-down the PD pin draws 0.11 to
0.41 uA from its driver (pd.pd_pin_ua) and the buffer 0.11 to 0.45 uA with the reference off
(pd.idd_noref_ua). The model bench prints the transistors' THD at 100 kHz (-66.90 dB at tt,
the thd bench's figure), their wake-up from a 10 us power-down (0.76 to 0.95 us) and their
power-down current beside the model's. doc/design.md (Drawn against schematic) sets each row
beside the landing before the blocks were drawn and explains every move of more than 2 degrees,
1 dB or 5%; doc/design.md (Compensation and phase margin) has the phase margin at every crossing
of process, supply, temperature and passives on the macro's extraction, at least 58.7 deg.

The drawn blocks, each DRC clean (the kit's KLayout deck) and LVS matched (Magic and netgen):
pr_input 306.9 by 191.8 um, pr_sum 71.5 by 320.2 um, pr_out 92.5 by 70.5 um, pr_bias 144.9 by
342.5 um, pr_steer 113.2 by 121.1 um. The macro that places them (signoff/poise_rail_top.toml):
656.45 by 348.48 um, DRC clean, LVS matched against the five blocks' schematics (163 devices, ten
ports), its LEF abstract passed (ten pins on the boundary, obstructions over each block's whole
area on Metal1 to Metal3, and over the drawn shapes alone on Metal4, Metal5 and TopMetal1, where
chip wiring can cross the blocks), 4,190 fF of wiring in its flat extraction. Planted faults, each caught in the CI run and each on a
drawn block rebuilt with `make layout`: the tail switches' polarity swapped (fails testmode_n and
poff_ugf), MB9 half a finger of MPO wide (fails power), the VCS replica's sink at 0.7 instead of
0.35 of the tail replica's current (fails model_gm_ratio), the controller's make-before-break
wait dropped (fails tmctl_bench), the power-down clamp on GN with its gate on the wrong phase of
PD (fails pd_leak), one n-pair finger on the wrong input in the layout (fails pr_input's LVS,
rebuilt with `make draw`), and GN's track drawn at GP's height in the macro (fails the macro's
LVS, rebuilt with `make top`). The model's new parts (input charge, loop gain near the rails,
power-down) have no planted fault of their own: one would rerun the whole model bench at five
corners in the faults stage (about 1,400 CPU-s), which the CI budget does not hold.

Not met or not built, with the reason (also on `signoff/pending`): the 100-sample aim for the
hand-over step (abs(mean) + 3 sigma at most 3.0 mV, `make mismatch-step`) reads 2.94 mV at tt and
3.20 mV at ff_hot; three attempts on the summing stage's bottom mirror cut the step by about 10%
but cost 1.6 to 2.3 dB of THD, so none is kept (doc/design.md). The
specification's own-script measurement of LU.b and of the wide-metal spaces is not written,
because signoff's DRC applies the kit's rules (LU.b, M1.e to M5.e, TM2.bR) to every drawn block
and the project writes no second check of what signoff checks. The controller's flow runs without
the flow's own `make lvs`, which fails as installed. The model is compared with the transistors'
THD at 100 kHz only; its THD at other frequencies and swings is its own record, not checked
against transistor runs. The input noise is recorded outside CI (`make noise`, tt only).

The datasheet (`doc/datasheet.md`) has the electrical characteristics at the five corners and
the main curves: `doc/gm_vcm.png`, `doc/ugf_pm_vcm.png` and `doc/follow_tt.png` from the CI run
of commit 75fac25 (extracted, all blocks), `doc/thd_freq.png` (the model on the cards of that
run and the transistors' 100 kHz points), `doc/noise_density.png` (`make
noise`, tt), `doc/poise_rail_layout.png` (the macro, `make top`), and
one layout PNG a block (`doc/pr_NAME_layout.png`, from `make layout`).

## Pins and modes

| pin | what |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply, ground |
| VDDD | 1.08 to 1.32 V supply of the test pins and PD (may be absent) |
| INP, INN | non-inverting and inverting inputs, 0 V to VDD |
| OUT | output; rated load 5 pF in parallel with 20 kohm to VDD/2 |
| IBIAS | 10 uA reference flowing into the pin |
| TM_NOFF, TM_POFF | VDDD logic, pulled down on chip |
| PD | VDDD logic, pulled down on chip: high powers the buffer down |

Modes: PD high powers the buffer down whatever the test pins ask for (OUT high-impedance, 0.16
to 0.52 uA from VDD and VDDD). With PD low or undriven: both test pins low, both high, or VDDD
absent: normal (both tails on). TM_NOFF alone high: the p-pair works alone. TM_POFF alone high:
the n-pair works alone. The test-mode controller
`pr_tmctl` (doc/tmctl.md) drives the two pins from a tester's two-bit request and passes through
normal for 64 clock cycles between the single-pair modes, so one pair always works.

## Set-up and use

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Icarus Verilog 13,
OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys, OpenROAD and KLayout), KLayout's Python
module with the kit's PCells, python3 with numpy, scipy and pytest (matplotlib for plots), and
**`signoff`, the project's sign-off tool**. Only a `signoff run` that ends **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.

    make run     # main job: the buffer following the telemetry staircase at typical, every
                 # block drawn and extracted; prints the figures and writes build/follow_tt.png
    make test    # the test command: pytest, the layouts and the macro, then signoff run on
                 # signoff/poise_rail.toml, on each drawn block's own configuration
                 # (signoff/pr_NAME.toml) and on the macro's (signoff/poise_rail_top.toml)
                 # side by side; fails on SIGNOFF FAIL or ERROR

Both install the Python packages of requirements.txt first (`make deps`) and draw the blocks
they simulate (`make layout`: the GDS, then the extracted netlists that the benches simulate);
`make test` also draws the macro and its LEF (`make top`: build/gds/poise_rail.gds,
build/lef/poise_rail.lef). `.ci/run` checks the tools, then runs `make run` and `make test` from its clean
clone.

Outside CI, with results recorded in doc/design.md and doc/datasheet.md: `make crossings` (the
shortest bench of each block at the crossings of the ranges), `make mismatch-step` (the hand-over
step over 100 samples), `make step-groups` (the step split by device groups), `make tracking`,
`make devices`, `make model-fit model-cards` (the model's cards at the five corners),
`make model-thd` and `make model-spectrum` (the model's THD against frequency and swing, and a
long spectrum), `make tmctl-flow` (the controller through the flow alone), `make pd-toggle` (five
power-down periods at ss_cold and ff_hot), `make cin` (the input
capacitance against the input level at tt and ss_cold, from `bench/records.toml`, the sign-off
configuration plus the benches kept out of CI), `make noise` (the input-referred noise at tt,
from the same file), `make wire-caps` (the wiring loads between blocks in the top netlist, from
the macro's extraction) and `make plots`.

## Layout of the repository

- `netlist/`: one leaf a file (`pr_bias`, `pr_input`, `pr_sum`, `pr_out`, `pr_steer`) and the top
  `poise_rail`, which wires them, with current probes and the wiring loads between blocks;
  `poise_rail_lvs.spice` is the same wiring without them, the macro's LVS netlist. Each device
  carries the reason for its size.
- `layout/`: one klayout.db script a block (`pr_input.py`, `pr_sum.py`, `pr_out.py`, `pr_bias.py`,
  `pr_steer.py`) on the shared drawing steps of `draw.py` (`make layout`), and `poise_rail.py`, the
  macro with its LEF (`make top`); `scripts/join_fingers.py` writes the netlists the benches
  simulate from each extraction, `scripts/wire_caps.py` the wiring loads from the macro's.
- `model/poise_rail.va`: the behavioural model (OpenVAF); `model/cards/`: its parameters at the
  five corners, generated by the model bench (measure/model_bench.py).
- `rtl/pr_tmctl.sv`: the test-mode controller; `flow/`: its script through the stock OpenROAD
  flow for ihp-sg13g2.
- `bench/`: plain ngspice decks, one a locked row group (cm, ol, pm, thd, testmode, power, offset,
  cmrr, follow, startup), the project's offstep, iq and vcsinit, and core (the drawn core alone);
  `harness.inc`, `servo.inc` and `cm_sweep.inc` are shared fragments; the model benches' runs
  (`model_fixture.inc`, `model_op.inc`, `model_sweep.inc`, `model_runs.inc`, `model_pd.inc`,
  `model_wake.inc`, `model_gm.inc`); `pm_top` (the macro's phase margin);
  the controller's benches (`tmctl_sim`, `tmctl_reset`); `pd` and `pd_wake` (power-down, on
  `pd.inc` and `pd_runs.inc`); each drawn block's own bench (`core`, `sum_ol`, `out_swing`, `bias`,
  `steer`); outside CI, `cin`
  (with `cin_sweep.inc`), `noise` (with `noise_runs.inc`) and `pd_toggle`, run from
  `records.toml`.
- `measure/`: THD by coherent FFT, settling and overshoot, recovery, sweep figures, the model's
  fit and its two benches (model, model_gm), the controller's checker and the flow's figures
  (numpy, scipy); tests in `tests/`.
- `signoff/`: the main configuration, one a drawn block and the macro's, the locked limits (copied unchanged),
  the bias lines' schematic reference (`bench/bias_ref.toml`, from `make bias-ref`) and `pending`.
- `requirements.txt`: the Python packages that `make deps` installs.
- `scripts/`: the device sweep, the step split by groups, the model's THD, plots, the layout's
  PNG and the table of the benches' run times (`scripts/run_times.py`).
- `doc/`: datasheet, design notes, the controller's reference, device data, design failures,
  `design_review.rst`.
- `tests/faults/`: planted faults, applied to a copy by signoff.
