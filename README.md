# Poise-Rail

Poise-Rail is a rail-to-rail input and output unity-gain buffer amplifier for the telemetry ADC of
an optical transceiver, in IHP SG13G2 with sg13_hv devices (VDD 3.0 to 3.6 V, -40 to 105 C,
10 uA reference). Complementary input pairs hand over across the common-mode range; a tracking
four-transistor DC level shifter moves the p-pair's hand-over onto the n-pair's so the total gm
stays flat (the technique); a folded-cascode summing stage with floating class-AB control drives a
class-AB common-source output with Miller compensation; a current switch on the n tail makes the
n-pair's turn-off sharp; two test pins switch either tail off.
This is the first cut: every block is hand-written SPICE on the kit, judged on the schematic.

```
 IBIAS (10 uA in) -> pr_bias -- VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VSH VCS --> all blocks
 VDDD (1.2 V) -+         (bias tree, edge replicas, shift servo)
 TM_NOFF ------+-> pr_steer -- NOFF NOFF_B POFF POFF_B (VDD levels) --+
 TM_POFF ------+                                                       v
 INP -+---------> pr_input: n-pair + switch ---- DN1 DN2 -> pr_sum: folded cascode -- GP -> pr_out -> OUT
 INN -+   4T shifter -> p-pair ----------------- DP1 DP2 ->   + floating class-AB  -- GN ->  + Miller
          (followers MS1/2, sources MS3..6, R, C)              control                 caps
```

## Results

Run that made them: the CI run of this landing, `make test` (pytest, then `signoff run
signoff/poise_rail.toml` at the five locked corners), from a clean clone with an empty HOME on
2026-12-25; **schematic view** (no block is drawn yet). Verdict: SIGNOFF OPEN, every failing row
is on `signoff/pending`; not signed off.

| row (locked) | limit | tt | worst corner: figure | view | status |
|---|---|---|---|---|---|
| total gm max/min, VCM 0 to VDD (cm.gm_ratio) | <= 1.4 | 1.165 | ss_cold: 1.200 | schematic | met (extracted core pending) |
| open-loop DC gain at mid-rail (ol.gain_db) | >= 75 dB | 99.7 dB | ff_hot: 80.2 dB | schematic | met |
| UGF at the worst VCM (cm.ugf_min_mhz) | >= 8 MHz | 15.2 MHz | fs_hot: 11.6 MHz | schematic | met (extracted core pending) |
| phase margin, VCM 0.2 to VDD-0.2 V (pm.pm_min_deg) | >= 55 deg | 66.5 deg | ff_hot: 60.8 deg | schematic | met |
| THD, 100 kHz, 0.2 to VDD-0.2 V (thd.thd_db) | <= -60 dB | -72.6 dB | fs_hot: -68.0 dB | schematic | met |
| p-pair alone, UGF ratio at 0.5 V (testmode.p_ugf_ratio) | 0.8 to 1.2 | 0.950 | ff_hot: 0.810 | schematic | met (thin at ff_hot) |
| n-pair alone, UGF ratio at VDD-0.5 V (testmode.n_ugf_ratio) | 0.8 to 1.2 | 1.000 | ff_hot: 1.000 | schematic | met |
| supply power, tt 3.3 V 27 C (power.mw) | <= 1.4 mW | 0.971 mW | tt only | schematic | met |
| offset 3 sigma at mid-rail, 50 samples (offset.vos_mv, stretch) | <= 9 mV | 6.8 mV | tt only | schematic | met |
| CMRR 0.2 to VDD-0.2 V (cmrr.cmrr_db, stretch) | >= 66 dB | 94.6 dB | tt only | schematic | met |
| follow accuracy, tt (follow.err_mv) | <= 1 mV | 0.106 mV | tt only | schematic | met |
| follow settling (follow.settle_us) | <= 1 us | 0.53 us | ss_cold: 0.66 us | schematic | met |
| start-up (startup.settle_us) | <= 20 us | 0.58 us | sf_hot: 0.65 us | schematic | met |
| model UGF error (model.ugf_err_pct) | <= 10 % | - | - | - | not built (pending) |
| test-mode controller rows (tmctl_*) | as locked | - | - | - | not built (pending) |

Project rows (signoff/poise_rail.toml), CI run: follow error at every corner <= 2 mV (worst
0.46 mV, ff_hot); switched-off tail current <= 1% (worst 0.0005%) and UGF in the switched-off
pair's own range <= 5% (0% at every corner); n tail below 1% within 1 us of a TM_NOFF edge
(0.0004%); output quiescent current within +-15% over VCM (worst +-1.4%); every bias and the
supply current within 5% of final 20 us after power-up (worst 0.00004%); and the random hand-over
step offstep.dvos_mv, 3 sigma within +-3.6 mV, which is **missed** (15 mV at tt, 19 mV at ff_hot;
pending, see doc/design.md). The planted faults (tail switches' polarity swapped, a 10 kohm leak
from VDD) are caught.

Plots (schematic view, from the same run): `doc/gm_vcm.png` (total gm against common mode at
the five corners) and `doc/follow_tt.png` (the telemetry staircase at typical).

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

Required tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, python3 with numpy (and
matplotlib for plots), and **`signoff`, the project's sign-off tool**. Only a `signoff run` that
ends **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.

    make run     # main job: the buffer following the telemetry staircase at typical; prints the
                 # figures and writes build/follow_tt.png
    make test    # the test command: pytest of the measurement code, then
                 # signoff run signoff/poise_rail.toml (whole); fails on SIGNOFF FAIL or ERROR

`.ci/run` installs what it uses and runs `make test` (338 s on 8 cores in the CI run above).

## Layout of the repository

- `netlist/`: one leaf a file (`pr_bias`, `pr_input`, `pr_sum`, `pr_out`, `pr_steer`) and the top
  `poise_rail`, which only wires them. Each device carries the reason for its size.
- `bench/`: plain ngspice decks, one a locked row group (cm, ol, pm, thd, testmode, power, offset,
  cmrr, follow, startup) plus offstep; `harness.inc` and `servo.inc` are shared fragments.
- `measure/`: THD by coherent FFT, settling, sweep figures (numpy); tests in `tests/`.
- `signoff/`: the configuration, the locked limits (copied unchanged) and `pending`.
- `scripts/`: the device sweep (`devsweep.py`, writes `doc/devices.md`) and plots.
- `doc/`: design notes, device data, the review table, design failures; `doc/design_review.rst`.
- `tests/faults/`: planted faults, applied to a copy by signoff.

The level-shifter technique follows "An analog OP-amp IP-core using 0.18 micrometer CMOS
technology" (Z. Liu, University of Windsor, 2002), chapter 4, with the shift made to track
supply, process and temperature.
