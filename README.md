# Poise-Rail

Poise-Rail is a rail-to-rail input and output unity-gain buffer amplifier for the telemetry ADC of
an optical transceiver, in IHP SG13G2 with sg13_hv devices (VDD 3.0 to 3.6 V, -40 to 105 C,
10 uA reference). Complementary input pairs hand over at one level, VCS. A four-transistor level
shifter (followers on fixed sources) lifts the p-pair's gates by one follower Vsg, and a replica
stack in the bias block places VCS one follower Vsg under the p-pair's edge, so the two
transitions meet at every supply, process and temperature and the total gm stays flat. A current
switch on the n tail makes the n-pair's turn-off sharp. A folded-cascode summing stage with
floating class-AB control drives a class-AB common-source output with Miller compensation. Two
test pins switch either tail off. Every block is hand-written SPICE on the kit; the input core
pr_input is drawn and is simulated as extracted.

```
 IBIAS (10 uA in) -> pr_bias -- VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS --> all blocks
 VDDD (1.2 V) -+         (bias lines, class-AB stacks, VCS replica stack)
 TM_NOFF ------+-> pr_steer -- NOFF NOFF_B POFF POFF_B (VDD levels) --> pr_input, pr_sum
 TM_POFF ------+
 INP -+---------> pr_input: n-pair + current switch (VCS) -- DN1 DN2 -> pr_sum: folded cascode -- GP -> pr_out -> OUT
 INN -+   followers MS1/MS2 -> p-pair ------------------- DP1 DP2 ->   + floating class-AB  -- GN ->  + Miller
          (drawn: layout/pr_input.py)                                 + fold share off with NOFF     caps
```

## Results

Runs that made them, each from a clean clone with an empty HOME on 2026-12-25: the poise_rail
rows from `.ci/run` (pytest, the layout, `signoff run signoff/poise_rail.toml` at the five locked
corners) on the design as it lands; that run stopped at the faults check, whose two layout
rebuilds collided in the kit's PCell import (mended since, doc/failures.md case 18). The faults
and the pr_input configuration come from `signoff run signoff/poise_rail.toml --only faults` and
`signoff run signoff/pr_input.toml` on the mended commit. View: pr_input (input pairs, level
shifter, tails, tail switches) is simulated as its extracted layout (Magic, capacitance only) in
every row; the other blocks are their schematics. signoff labels the rows of the models
configuration "on the schematic" because four of its five cells have no layout. Verdict: SIGNOFF
OPEN for poise_rail (every failing row is on `signoff/pending`: the model and the test-mode
controller are not built), SIGNOFF PASS for pr_input; the whole is not signed off.

| row (locked) | limit | tt | worst corner: figure | status |
|---|---|---|---|---|
| total gm max/min, VCM 0 to VDD (cm.gm_ratio) | <= 1.4 | 1.107 | ff_hot: 1.155 | met |
| input core alone, extracted (core.gm_ratio, pr_input) | <= 1.4 | 1.107 | ff_hot: 1.155 | met (extracted, tt, ss_cold, ff_hot) |
| open-loop DC gain at mid-rail (ol.gain_db) | >= 75 dB | 100.2 dB | ff_hot: 86.3 dB | met |
| UGF at the worst VCM (cm.ugf_min_mhz) | >= 8 MHz | 15.7 MHz | fs_hot: 11.2 MHz | met |
| phase margin, VCM 0.2 to VDD-0.2 V (pm.pm_min_deg) | >= 55 deg | 72.5 deg | ff_hot: 65.6 deg | met |
| THD, 100 kHz, 0.2 to VDD-0.2 V (thd.thd_db) | <= -60 dB | -67.7 dB | ss_cold: -65.1 dB | met |
| p-pair alone, UGF ratio at 0.5 V (testmode.p_ugf_ratio) | 0.8 to 1.2 | 1.002 | ss_cold: 1.005 | met |
| n-pair alone, UGF ratio at VDD-0.5 V (testmode.n_ugf_ratio) | 0.8 to 1.2 | 1.002 | ss_cold: 1.003 | met |
| supply power, tt 3.3 V 27 C (power.mw) | <= 1.4 mW | 1.194 mW | tt only | met |
| offset 3 sigma at mid-rail, 50 samples (offset.vos_mv, stretch) | <= 9 mV | 5.8 mV | tt only | met |
| CMRR 0.2 to VDD-0.2 V (cmrr.cmrr_db, stretch) | >= 66 dB | 98.5 dB | tt only | met |
| follow accuracy (follow.err_mv) | <= 1 mV | 0.068 mV | tt only | met |
| follow settling (follow.settle_us) | <= 1 us | 0.32 us | sf_hot: 0.36 us | met |
| start-up (startup.settle_us) | <= 20 us | 0.92 us | ss_cold: 1.03 us | met |
| model UGF error (model.ugf_err_pct) | <= 10 % | - | - | not built (pending) |
| test-mode controller rows (tmctl_*) | as locked | - | - | not built (pending) |

| project row (signoff/poise_rail.toml) | limit | worst corner: figure | status |
|---|---|---|---|
| random hand-over step, 3 sigma of 20 samples (offstep.dvos_mv), tt and ff_hot | +-3.6 mV | ff_hot: 3.29 mV (tt 3.00 mV) | met |
| THD in every one of 20 mismatch samples (thd_mismatch), tt and ff_hot | <= -60 dB | ff_hot: -63.5 dB (tt -64.5 dB) | met |
| follow error at every corner (follow_err_all) | <= 2 mV | ff_hot: 0.26 mV | met |
| switched-off tail current (noff_tail, poff_tail) | <= 1 % | ff_hot: 0.0008 % | met |
| UGF in the switched-off pair's own range (noff_ugf, poff_ugf) | <= 5 % | 0 % at every corner | met |
| n tail 1 us after a TM_NOFF edge (noff_edge) | <= 1 % | sf_hot: 0.063 % | met |
| output quiescent current over VCM (iq_over_cm) | +-15 % | ss_cold: +-0.95 % | met |
| biases and supply current 20 us after power-up (startup_bias, startup_idd) | <= 5 % | fs_hot: 0.00003 % | met |
| VCS started from each rail (vcs_start) | <= 20 us | ss_cold: 1.44 us | met |

pr_input as drawn: DRC clean (the kit's KLayout deck), LVS match (Magic and netgen), 306.9 um by 191.8 um. Planted faults: the tail
switches' polarity swapped (fails testmode_n and poff_ugf), a 10 kohm leak from VDD (fails
power) and one n-pair finger on the wrong input in the layout (fails LVS). Each fault copy failed its row in the runs named above (the pr_input run's faults
check passed; in the poise_rail faults run the three fault copies ended SIGNOFF FAIL on
testmode_n, poff_ugf and power, and that run's clean-copy rerun had not ended when this was
written).

Not built, with the reason (also on `signoff/pending`): the Verilog-A model and its agreement
row, the test-mode controller with its bench, reset test and flow rows, and their planted faults
(the next part of the work). The specification's own-script measurement of LU.b and of the
wide-metal spaces is not written, because signoff's DRC applies the kit's rules (LU.b, M1.e to
M5.e, TM2.bR) to every drawn block and the project writes no second check of what signoff checks.

Plots: `doc/gm_vcm.png` (total gm against common mode at the five corners) and
`doc/follow_tt.png` (the telemetry staircase at typical), both from the CI run with the extracted
core, and `doc/pr_input_layout.png` (the drawn core, from `make layout`).

## Pins and modes

| pin | what |
|---|---|
| VDD, VSS | 3.0 to 3.6 V analog supply, ground |
| VDDD | 1.08 to 1.32 V supply of the test pins (may be absent) |
| INP, INN | non-inverting and inverting inputs, 0 V to VDD |
| OUT | output; rated load 5 pF in parallel with 20 kohm to VDD/2 |
| IBIAS | 10 uA reference flowing into the pin |
| TM_NOFF, TM_POFF | VDDD logic, pulled down on chip |

Modes: both test pins low, both high, or VDDD absent: normal (both tails on). TM_NOFF alone high:
the p-pair works alone. TM_POFF alone high: the n-pair works alone.

## Set-up and use

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module with
the kit's PCells, python3 with numpy and pytest (matplotlib for plots), and **`signoff`, the
project's sign-off tool**. Only a `signoff run` that ends **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means every failure is on `signoff/pending`.

    make run     # main job: the buffer following the telemetry staircase at typical; prints the
                 # figures and writes build/follow_tt.png
    make test    # the test command: pytest, the input core's layout, then signoff run on
                 # signoff/poise_rail.toml and signoff/pr_input.toml; fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what it uses and runs `make layout` and `make test`.

Outside CI, with results recorded in doc/design.md: `make crossings` (the shortest bench of each
block at the crossings of the ranges), `make mismatch-step` (the hand-over step over 100 samples),
`make step-groups` (the step split by device groups), `make tracking`, `make devices`.

## Layout of the repository

- `netlist/`: one leaf a file (`pr_bias`, `pr_input`, `pr_sum`, `pr_out`, `pr_steer`) and the top
  `poise_rail`, which only wires them. Each device carries the reason for its size.
- `layout/pr_input.py`: the input core in klayout.db with the kit's PCells (`make layout`).
- `bench/`: plain ngspice decks, one a locked row group (cm, ol, pm, thd, testmode, power, offset,
  cmrr, follow, startup), the project's offstep, iq and vcsinit, and core (the drawn core alone);
  `harness.inc`, `servo.inc` and `cm_sweep.inc` are shared fragments.
- `measure/`: THD by coherent FFT, settling, recovery, sweep figures (numpy); tests in `tests/`.
- `signoff/`: the two configurations, the locked limits (copied unchanged) and `pending`.
- `scripts/`: the device sweep, the step split by groups, plots and the layout's PNG.
- `doc/`: design notes, device data, design failures, `design_review.rst`.
- `tests/faults/`: planted faults, applied to a copy by signoff.

The level-shifter technique follows "An analog OP-amp IP-core using 0.18 micrometer CMOS
technology" (Z. Liu, University of Windsor, 2002), chapter 4; here the tracking with supply,
process and temperature sits on the n side's hand-over level instead of in the shift.
