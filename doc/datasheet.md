# Poise-Rail: rail-to-rail input/output unity-gain buffer, IHP SG13G2

Poise-Rail buffers a telemetry voltage anywhere from ground to the supply into the sampling input
of an ADC. It runs from 3.0 to 3.6 V (sg13_hv devices) over -40 to 105 C on a 10 uA reference, and
drives 5 pF in parallel with 20 kohm to mid-supply with its output within 20 mV of either rail.
Complementary input pairs hand over at one level, VCS: a level shifter lifts the p-pair's gates by
one follower Vsg, and a replica stack in the bias block places VCS one follower Vsg under the
p-pair's edge, so the total input gm stays within 16% of flat at every corner. A folded-cascode
summing stage with floating class-AB control drives a class-AB common-source output with Miller
compensation. Two test pins switch either tail off so that a tester can measure each pair alone;
a small controller in the test-pin domain sequences them. A power-down pin turns every bias line
off and leaves the output high-impedance.

```
 IBIAS (10 uA in) -> pr_bias -- bias lines, class-AB stacks, VCS replica stack --> all blocks
 VDDD (1.2 V) -+         (power-down clamps on every bias line)
 TM_NOFF ------+-> pr_steer -- NOFF NOFF_B POFF POFF_B (VDD levels) --> pr_input, pr_sum
 TM_POFF ------+            -- PD_H PD_L (VDD levels) --> pr_bias, pr_out
 PD -----------+
 (TM_NOFF, TM_POFF driven by pr_tmctl from the tester's clk, rst_n, mode_req[1:0]; VDDD logic)
 INP -+---------> pr_input: n-pair + current switch (VCS) -- DN1 DN2 -> pr_sum: folded cascode -- GP -> pr_out -> OUT
 INN -+   followers MS1/MS2 -> p-pair ------------------- DP1 DP2 ->   + floating class-AB  -- GN ->  + Miller
                                                                                                         caps
```

Every figure below names the run that made it and its view: "extracted (all)" or "drawn" is the
whole buffer with all five blocks as their drawn and extracted layouts (Magic, capacitance only; the output stage, the
bias block and the steering block with each device's fingers joined into one instance, the input
core and the summing stage finger by finger), the top's wiring between blocks still as marked
estimates; "extracted" alone, in a record made before this (named by its run), is the buffer with
the input core extracted and the other blocks as their schematics; "model" is
`model/poise_rail.va` on the card fitted at that corner.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | analog supply 3.0 to 3.6 V, ground |
| VDDD | supply | supply of the test pins and PD, 1.08 to 1.32 V; may be absent (normal mode) |
| INP, INN | input | non-inverting and inverting inputs, 0 V to VDD; INN is tied to OUT as a buffer |
| OUT | output | rated load 5 pF in parallel with 20 kohm to VDD/2 |
| IBIAS | input | 10 uA reference current flowing into the pin |
| TM_NOFF | input | VDDD logic, pulled down: high switches the n tail off (p-pair alone) |
| TM_POFF | input | VDDD logic, pulled down: high switches the p tail off (n-pair alone) |
| PD | input | VDDD logic, pulled down: high powers the buffer down, over both test pins |

## Modes

| PD | TM_NOFF | TM_POFF | mode |
|---|---|---|---|
| 0 | 0 | 0 | normal, both tails on |
| 0 | 1 | 0 | p-pair alone |
| 0 | 0 | 1 | n-pair alone |
| 0 | 1 | 1 | normal |
| 1 | any | any | power-down: every bias line off, OUT high-impedance |
| VDDD absent | | | normal |

An undriven PD reads low. Leaving power-down gives the mode that the test pins ask for.

No pin state, supply order or power-up leaves both tails off. A direct change from one
single-pair mode to the other would leave both tails off while the idle tail restarts (up to
0.19 us to 90% of its current), so the pins should pass through normal in between. The
test-mode controller `pr_tmctl` (doc/tmctl.md) does this: it synchronises a two-bit request from
the tester clock's domain, reads reset and the illegal code as normal, and enters a single-pair
mode only after 64 cycles of normal (1.28 us at 50 MHz).

| controller port | direction | description |
|---|---|---|
| clk | input | tester clock, at most 50 MHz |
| rst_n | input | active-low reset, asynchronous assertion, synchronised release |
| mode_req[1:0] | input | 00 normal, 01 p-pair alone, 10 n-pair alone, 11 normal |
| tm_noff, tm_poff | output | to TM_NOFF and TM_POFF, registered, never both high |

## Electrical characteristics

Rated load, unity gain unless stated, input through 1 kohm. Min and max are over the five
corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives wcs), ff_hot (3.6 V, 105 C, passives
bcs), sf_hot and fs_hot (3.0 V, 105 C); the corner of each extreme is named. Run: the CI run of
commit 75fac25 (`.ci/run` from a clean clone, 2026-12-27, `signoff run signoff/poise_rail.toml`),
every block drawn, the wiring between blocks from the top's extraction, every row met and every
configuration SIGNOFF PASS. Rows marked with a bench are that bench's figures; "model bench" rows
come from the transistor runs that the model bench makes at each corner (its fit.txt). The
phase margin is measured with the loop closed as it is used, OUT driving INN (doc/design.md,
Compensation and phase margin); it is lowest with fast transistors at -40 C, which the project
row pm_fast_cold holds to 55 deg, and at least 58.7 deg on the whole macro's extraction at every
crossing of process, supply, temperature and passives (doc/design.md).

| parameter | conditions | min | typ (tt) | max | unit | view |
|---|---|---|---|---|---|---|
| supply power | idle at VDD/2, 10 uA reference included, tt only | | 1.289 | | mW | extracted (all), power |
| supply current | idle at VDD/2, reference not included | 341 (ss_cold) | 381 | 390 (ff_hot) | uA | extracted (all), model bench |
| total input gm, max over min | VCM 0 V to VDD, OUT held at VDD/2 | | 1.107 | 1.156 (ff_hot) | | extracted (all), cm |
| hand-over level VCS | | 1.39 (ss_cold) | 1.95 | 2.55 (ff_hot) | V | extracted (all), model bench |
| hand-over level's kick | VCS peak to peak on the 100 kHz sine of the thd bench | 6.7 (sf_hot) | 7.9 | 8.2 (ff_hot) | mV | extracted (all), thd |
| open-loop DC gain | VCM = VDD/2 | 86.3 (ff_hot) | 100.2 | 105.3 (ss_cold) | dB | extracted (all), ol |
| open-loop UGF, worst VCM | VCM 0 V to VDD | 10.22 (fs_hot) | 14.63 | 17.14 (ss_cold) | MHz | extracted (all), cm |
| phase margin | VCM 0.2 V to VDD-0.2 V, worst, OUT driving INN (Tian's double injection) | 65.1 (ff_hot) | 71.4 | 78.1 (sf_hot) | deg | extracted (all), pm |
| phase margin, fast and cold | as above, ff, -40 C, passives bcs, at 3.6 V / 3.0 V | 59.4 / 59.7 | | | deg | extracted (all), pm |
| slew rate, p-pair range | 0.8 V steps between 0.2 V and 1.0 V, 20 to 80%, fall / rise | 6.9 (sf_hot, fall) | 7.9 / 8.7 | 9.6 (ff_hot, rise) | V/us | extracted (all), model bench |
| slew rate, n-pair range | 0.8 V steps between VDD-1.0 V and VDD-0.2 V, fall / rise | 7.7 (ss_cold, fall) | 8.5 / 10.5 | 12.0 (ff_hot, rise) | V/us | extracted (all), model bench |
| output to rail | open loop, 50 mV overdrive, rated load, low / high side | | 12 / 13 | 16 (fs_hot, high side) | mV | extracted (all), model bench |
| THD | 100 kHz, 0.2 V to VDD-0.2 V | | -66.9 | -63.68 (fs_hot) | dB | extracted (all), thd |
| THD under mismatch | as above, worst of 20 samples at each corner | | -65.0 | -62.0 (fs_hot) | dB | extracted (all), thd |
| input offset, 3 sigma | VCM = VDD/2, 50 samples, tt only | | 5.4 | | mV | extracted (all), offset |
| input noise density | 1 kHz / 100 kHz, VCM = VDD/2, 0 ohm source, tt only | | 181.6 / 29.7 | | nV/rtHz | extracted (all), noise |
| input noise | 10 Hz to 10 MHz, VCM = VDD/2, 0 ohm source, tt only | | 81.7 | | uV rms | extracted (all), noise |
| hand-over step, abs(mean) + 3 sigma | offset at 0.5 V minus offset at VDD-0.5 V, 20 samples | | 3.05 | 3.26 (ff_hot) | mV | extracted (all), offstep |
| CMRR | DC, VCM 0.2 V to VDD-0.2 V, tt only | | 97.8 | | dB | extracted (all), cmrr |
| follow error | telemetry staircase, settled abs(out - in) | 0.043 (ss_cold) | 0.071 | 0.280 (ff_hot) | mV | extracted (all), follow |
| settling to 1 mV | telemetry staircase, 10 ns input edges | 0.354 (ss_cold) | 0.378 | 0.416 (sf_hot) | us | extracted (all), follow |
| step overshoot | telemetry staircase, largest excursion past the new level | 0.02 (fs_hot) | 12.7 | 24.7 (ff_hot) | mV | extracted (all), follow |
| start-up | after the supply ramp, to within 1 mV of the input; worst of fast and slow ramps and a reference 60 us late | 2.78 (sf_hot) | 3.21 | 3.59 (ss_cold) | us | extracted (all), startup |
| VCS start from a rail | to within 1% of its value | 1.16 (ff_hot) | 1.30 | 1.62 (ss_cold) | us | extracted (all), vcsinit |
| output quiescent current | MPO's current over VCM 0 V to VDD, OUT at VDD/2 | 146 (ss_cold) | 155 to 157 | 164 (ff_hot) | uA | extracted (all), iq |
| output quiescent current over VCM | deviation about the middle of its range, VCM 0 V to VDD | | 0.54 | 0.91 (ss_cold) | +-% | extracted (all), iq |
| UGF, p-pair alone over normal | VCM = 0.5 V | 0.9996 (ff_hot) | 1.0002 | 1.0034 (ss_cold) | | extracted (all), testmode |
| UGF, n-pair alone over normal | VCM = VDD-0.5 V | 1.0020 (sf_hot) | 1.0025 | 1.0037 (ss_cold) | | extracted (all), testmode |
| switched-off tail current | in % of its on current | | 0.00007 | 0.0007 (ff_hot) | % | extracted (all), testmode |
| n tail 1 us after TM_NOFF rises | in % of its on current | | 0.048 | 0.067 (sf_hot) | % | extracted (all), testmode |
| tail turn-off | pin edge to 10% of the tail current, VCM = 0.5 V, n / p | 70 (ff_hot, p) | 84 / 80 | 142 (sf_hot, n) | ns | extracted (all), model bench |
| tail restart | pin edge to 90% of the tail current, VCM = 0.5 V, n / p | 82 (ff_hot, n) | 92 / 192 | 208 (ss_cold, p) | ns | extracted (all), model bench |

The noise rows come from `make noise` on commit 75fac25 (bench/records.toml, outside CI), not
from the CI run. The kit's poly resistors make
their thermal noise in .noise (4kTR within 0.001%, doc/design.md, Noise), so their share is in.

The tail currents are read at the input core's drains (the top netlist's current probes) since
the blocks are drawn; the turn-off and restart times read 36 to 74 ns and 52 to 194 ns in the
previous landing's CI runs, where the fold devices' currents stood for them and the steering
block was its schematic. The difference is not taken apart further.

## Power-down

With PD high every bias line is clamped to its off rail (VBN_T, VCN and VAB_N to VSS, VBP_T,
VBP_F, VCP and VAB_P to VDD), GP to VDD and GN to VSS, so no branch conducts and OUT is left to
the load. The reference input stays connected to its diode. PD works with VDDD present, with or
without the reference; with VDDD absent the buffer is in normal mode. Figures from the pd and
pd_wake benches (CI run of commit 75fac25, drawn), rated load, input through 1 kohm:

| parameter | conditions | min | typ (tt) | max | unit |
|---|---|---|---|---|---|
| supply current in power-down | VDD and VDDD, 10 us after PD rises, test pins low or either high | 0.16 (ss_cold) | 0.32 | 0.52 (ff_hot) | uA |
| supply current in power-down, no reference | as above, IBIAS open | 0.11 (ss_cold) | 0.26 | 0.45 (ff_hot) | uA |
| OUT current in power-down | OUT at 0.1 V and at VDD-0.1 V, no load | | 0.010 | 0.018 (ff_hot) | uA |
| wake-up, worst case | PD falling to OUT within 1 mV, inputs 0.3 V and VDD-0.3 V, VCS as it was or at either rail, and VDDD removed with PD | 2.93 (sf_hot) | 3.41 | 3.72 (ss_cold) | us |
| PD input current | PD at VDDD | 0.11 (ss_cold) | 0.25 | 0.41 (ff_hot) | uA |
| normal-mode current of the power-down circuits | supply power the same with and without them (1.21988 mW, four blocks as schematics) | | below 0.01 | | uA |

The wake-up's worst case is VDDD removed together with PD; with PD falling from VDDD logic the
buffer woke within 0.97 to 1.19 us in the previous landing's CI run (commit 1f74fbb, the four
blocks other than the input core as schematics), where the case with VDDD removed read 1.87 to
2.43 us. The drawn steering block adds about a microsecond to that case (doc/design.md, Drawn
against schematic); pd_wake prints only the worst of its seven runs.

The supply current counts VDD and VDDD; the 10 uA reference and the pin drivers have their own
sources. A test pin held high draws 1.3 to 3.8 uA from its driver through its 0.5 Mohm pull-down,
in power-down as in normal mode; PD's pull-down is a current-limited sink, because PD is held
high from VDDD logic through the chip's low-power states. Wake-up is the time from PD's falling
edge until OUT stays within 1 mV of its input; the worst case is VDDD removed together with PD,
where the power-down shifter's node falls on its 60 nA sink alone. Five power-down periods at
a 20 us period (`make pd-toggle` on commit e92c7c8, every block extracted) woke within 0.97 us
(ss_cold) and 0.78 us (ff_hot) each time, with both tails and the output devices back at their
currents.

## Hand-over step and THD under mismatch

An offset that the p path has and the n path has not makes the output step as the signal crosses
VCS. A rectangular error of height D on the full-scale sine carries harmonics of up to about
0.29 D, so -60 dB of THD allows a step of 3.6 mV. With every block drawn the step's 3 sigma over
the rows' 20 fixed-seed samples is 3.05 mV at tt and 3.26 mV at ff_hot (CI run of commit
75fac25). Over 100 samples (`make mismatch-step`, the same design and netlists) abs(mean) + 3
sigma is 2.94 mV at tt and 3.20 mV at ff_hot, with a sigma of 0.91 and 0.96 mV, against the
project's aim of 3.0 mV (signoff/pending). THD, which the step's bound stands for, is met in every
one of 20 samples at every corner: the worst sample reads -65.0 dB at tt, -64.0 dB at ff_hot,
-62.7 dB at ss_cold and sf_hot and -62.0 dB at fs_hot. The largest share of the step is the
summing stage's bottom mirror (0.44 mV at tt and 0.52 mV at ff_hot of about 1.0 mV sigma, with
the blocks as schematics); source degeneration there cut the step by about 10% but cost 1.6 to
2.3 dB of THD, so it is not used (doc/design.md).

## Step response

A falling step that lands in the p range just under VCS makes the p-pair's drain DP2 rise toward
its tail node while the output slews, and the output runs past its level until DP2 is back. A
diode-connected clamp on each p drain limits this. Largest excursion past the new level on the
follow bench's staircase (10 ns input edges through 1 kohm, rated load; CI run of commit
75fac25, drawn):

| | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| overshoot (mV) | 12.7 | 4.8 | 24.7 | 0.03 | 0.02 |
| worst step | full-scale rise | 1.5 V to 0.45 V | full-scale rise | the last step | the last step |
| settling to 1 mV (us) | 0.378 | 0.354 | 0.388 | 0.416 | 0.414 |

Without the clamps the same staircase overshot by 85 mV at tt and 91 mV at ff_hot for about
15 to 20 ns (falling step from VDD-0.2 V to VDD/2). Every step settles to 1 mV within the
settling figure of the table above.

## Test modes

With TM_NOFF high the n tail and the n side's 14 uA fold share switch off together, so each fold
branch keeps 21 uA and the p-pair alone has the UGF of normal mode within 0.4% at every corner.
With TM_POFF high the n-pair alone matches normal mode within 0.4%. A switched-off tail carries
under 0.001% of its current. In the switched-off pair's own range (0.2 V from its rail) the UGF
stays under 5% of normal mode at every corner (rows noff_ugf and poff_ugf). The testmode bench
measures it open loop, OUT held at VDD/2 by a DC servo on INN, rated load, from 1 kHz up; there
the gain stays under 1, so it prints 0. The pair left on is in weak inversion at that level, not
cut off, and keeps some gain at low frequency, so a production limit belongs on the 5% bound and
not on the absence of a crossing.
A tail turns off within 70 to 142 ns of its pin edge and restarts to 90% within 82 to 108 ns (n)
and 174 to 208 ns (p) (CI run of commit 75fac25, drawn). The controller's 64-cycle pass through
normal (1.28 us at 50 MHz) covers the slowest restart more than six times over.

| controller figure | result | run |
|---|---|---|
| self-checking bench around the model (tmctl_sim), failed checks | 0 | CI run |
| reset test in Icarus from 200 random states, unknown outputs | 0 | CI run |
| setup slack, slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C), 5% derate | 4.28 ns (slow) | CI run, flow/run.sh |
| hold slack, both corners, 5% derate | 0.10 ns (fast) | CI run, flow/run.sh |
| detailed-route violations | 0 | CI run, flow/run.sh |

The controller is placed and routed by the kit's stock OpenROAD flow on a 150 um by 150 um die
(the power ring needs a core of 100 um); the flow's own LVS fails as installed and is not run.

## Typical curves

![gm against common mode](gm_vcm.png)

Total input gm against the input common mode at the five corners (cm bench, CI run of commit
75fac25, drawn).
The small dip and peak at VCS is the hand-over; the level of each corner follows the pairs' gm.

![UGF and phase margin against common mode](ugf_pm_vcm.png)

Open-loop UGF (cm bench) and unity-gain phase margin (pm bench, OUT driving INN) against the
input common mode at the five locked corners (CI run of commit 75fac25, drawn). Among these the
margin is lowest at ff_hot just above VCS, where the n range adds the bottom mirror's lag; fast
transistors at -40 C read lower still (59.4 deg, table above).

![THD against frequency](thd_freq.png)

THD against frequency, 0.2 V to VDD-0.2 V: lines from the model on each corner's card fitted in
the CI run of commit 75fac25 (`make plots`, scripts/model_thd.py), circles from the thd bench of
the same run (transistors, every block drawn and extracted, 100 kHz). At 100 kHz the model reads
0.1 to 0.9 dB below the transistors (project row model_thd_err, at most 3 dB), since it carries
the input capacitance against the level seen through the 1 kohm source and the loop gain's fall
near the rails (doc/design.md, Model fit for THD). The model is fitted and compared with the
transistors at 100 kHz only; the spike in the error at each crossing of VCS (0.6 to 1.4 dB at
100 kHz) is not modelled, and at other frequencies the lines are not checked against
transistor runs. Above 300 kHz the output slews (a full-scale sine at 1 MHz needs
9 V/us). The THD lines and every model record below are on the cards of that CI run
(scripts/model_thd.py on its model-bench cards, as `make plots`, `make model-thd` and
`make model-spectrum` run it; the cards are committed in model/cards/).

![input capacitance against the input level](cin_level.png)

Input capacitance in unity gain against the input level, seen through the 1 kohm source at
100 kHz and 1 MHz (`make cin` on commit d01392f, tt and ss_cold, pr_input extracted and the other blocks as
schematics). The bump at VCS is
the n-pair's channel forming while its tail node does not yet follow; the rise of about 1.45 pF
near the top is the level shifter's follower losing its bootstrap as its source meets VDD
(doc/design.md).

![input-referred noise density](noise_density.png)

Input-referred noise density in unity gain at tt with a 0 ohm source, at VDD/2 (in the p-pair's
range, since VCS is 1.95 V), 0.5 V and VDD-0.5 V (`make noise` on commit 75fac25, every block
extracted). The summing stage's bottom mirror sets the flicker noise, and the folded branches
give more of the integrated noise than the input pairs (doc/design.md). The n-pair's range reads
about 20% lower.

## Layout and abstract

The buffer is one hard macro, 656.45 um by 348.48 um (228,760 um2), drawn by
`layout/poise_rail.py` (`make top`) from the five blocks' layouts, with its LEF abstract
(build/lef/poise_rail.lef: CLASS BLOCK, the ten pins, obstructions over each block's whole area
on Metal1 to Metal3, and over the drawn shapes alone on Metal4, Metal5 and TopMetal1, where chip
wiring can cross the blocks). Wiring routed over the input pairs, the VCS capacitor in pr_bias or
the summing stage's fold nodes couples onto them, so noisy or fast nets should be kept off those
areas on the upper metals. The blocks are joined on Metal4 and Metal5; VDD and VSS run across
the macro on TopMetal1 straps 3 um wide, sized with the output's 1 mA peak at a quarter of the
kit's DC rating. The configuration signoff/poise_rail_top.toml checks DRC with the kit's deck,
LVS of the whole macro against the five blocks' schematics, the LEF, and the phase margin over
the hand-over on the macro's flat extraction at ff_hot and with fast transistors at -40 C at 3.0
and 3.6 V (PASS; run named in the README's results).

| pin | layer | edge | position from the lower left corner (um) | direction, use |
|---|---|---|---|---|
| VDD | TopMetal1, 3 x 3 um | left and right | y 123.15 to 126.15 | inout, power |
| VSS | TopMetal1, 3 x 3 um | left and right | y 107.80 to 110.80 | inout, ground |
| OUT | Metal5, 2 um wide | bottom | x 254.48 to 256.48 | output, analog |
| INP | Metal5, 0.6 um wide | bottom | x 351.46 to 352.06 | input, analog |
| INN | Metal5, 0.6 um wide | bottom | x 353.66 to 354.26 | input, analog |
| VDDD | Metal5, 0.6 um wide | top | x 154.28 to 154.88 | inout, power |
| TM_NOFF | Metal5, 0.6 um wide | top | x 155.48 to 156.08 | input, signal |
| TM_POFF | Metal5, 0.6 um wide | top | x 156.68 to 157.28 | input, signal |
| PD | Metal5, 0.6 um wide | top | x 157.88 to 158.48 | input, signal |
| IBIAS | Metal5, 0.6 um wide | top | x 159.08 to 159.68 | input, analog |

![poise_rail layout](poise_rail_layout.png)

Each block is drawn by its own klayout.db script with the kit's PCells (`make layout`), is clean
in DRC and matched in LVS, and is simulated as extracted in every row above, with the wiring
between blocks as capacitors taken from the macro's extraction; its own configuration checks one
row on the block alone.

| block | size (um) | area (um2) | own row, tt / ss_cold / ff_hot |
|---|---|---|---|
| pr_input, input core | 306.9 x 191.8 | 58,846 | core.gm_ratio 1.107 / 1.151 / 1.156 |
| pr_sum, summing stage | 71.5 x 320.2 | 22,888 | ol.gain_db 100.2 / 105.3 / 86.3 dB |
| pr_out, output stage | 92.5 x 70.5 | 6,521 | swing.headroom_mv 12.8 / 13.5 / 14.4 mV |
| pr_bias, bias block | 144.9 x 342.5 | 49,619 | bias.line_dev_mv 0.02 / 0.02 / 0.03 mV |
| pr_steer, steering | 113.2 x 121.1 | 13,709 | steer.level_err_pct 1e-5 / 8e-6 / 4e-5 % |

![input core layout](pr_input_layout.png)

The input core: common-centroid n-pair and current switch, p-pair rows with dummies, followers in
their own wells. The other blocks' drawings are doc/pr_sum_layout.png, doc/pr_out_layout.png,
doc/pr_bias_layout.png and doc/pr_steer_layout.png (doc/design.md, Layout of the whole buffer).

## Behavioural model

`model/poise_rail.va` (OpenVAF) has the buffer's ten pins. Each corner's parameters are in
`model/cards/poise_rail_CORNER.lib`, written by the model bench from transistor runs at that
corner (doc/design.md gives the runs and equations). The model's defaults are the tt card. Load
it in ngspice with `osdi poise_rail.osdi` after `openvaf model/poise_rail.va`, then `.include` a
card and instantiate `N1 VDD VSS VDDD INP INN OUT IBIAS TM_NOFF TM_POFF PD poise_rail_tt`. It
stands for the buffer in normal mode, in either test mode and in power-down (supply current, OUT
left to the load, wake-up lag), and carries the input capacitance against the input level and
the loop gain's fall near the rails, which set its THD. Cards and every figure below: the CI run
of commit 75fac25 (model bench, every block drawn and extracted; `make model-fit` on the same
commit wrote the committed cards).

Open-loop UGF, transistors / model, MHz, at the five comparison points:

| corner | 0.2 V | 0.5 V | VCS | VDD/2 | VDD-0.5 V |
|---|---|---|---|---|---|
| tt (VCS 1.94 V) | 15.27 / 14.92 (-2.3%) | 15.27 / 14.92 (-2.3%) | 16.93 / 15.96 (-5.7%) | 15.13 / 14.84 (-1.9%) | 15.33 / 14.74 (-3.9%) |
| ss_cold (VCS 1.39 V) | 20.79 / 20.54 (-1.2%) | 20.77 / 20.54 (-1.1%) | 22.99 / 21.41 (-6.9%) | 18.16 / 18.46 (+1.7%) | 18.12 / 16.91 (-6.7%) |
| ff_hot (VCS 2.55 V) | 12.52 / 12.47 (-0.4%) | 12.52 / 12.47 (-0.4%) | 13.89 / 13.47 (-3.1%) | 12.49 / 12.47 (-0.2%) | 13.37 / 13.25 (-0.9%) |
| sf_hot (VCS 1.91 V) | 10.91 / 10.79 (-1.1%) | 10.91 / 10.79 (-1.1%) | 11.93 / 11.48 (-3.7%) | 10.84 / 10.75 (-0.8%) | 11.35 / 11.13 (-1.9%) |
| fs_hot (VCS 1.81 V) | 10.73 / 10.61 (-1.1%) | 10.73 / 10.61 (-1.1%) | 11.99 / 11.54 (-3.8%) | 10.62 / 10.49 (-1.2%) | 11.72 / 11.46 (-2.2%) |

The model against the transistors in the same bench (project rows model_thd_err, model_wake_err
and model_pd_idd_err; the wake-up lag and the power-down current are fitted with the input at
0.3 V and compared at VDD-0.3 V, while the input charge is fitted from the same THD run that the
THD row compares):

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| THD at 100 kHz, transistors / model (dB) | -66.90 / -67.65 | -64.73 / -64.86 | -65.73 / -66.63 | -64.13 / -64.96 | -63.68 / -64.34 |
| thd_err_db | 0.75 | 0.13 | 0.90 | 0.83 | 0.66 |
| wake-up, input at 0.3 V (fitted), transistors / model (us) | 0.857 / 0.863 | 0.953 / 0.958 | 0.776 / 0.781 | 0.805 / 0.815 | 0.852 / 0.842 |
| wake-up, input at VDD-0.3 V (checked), transistors / model (us) | 0.815 / 0.848 | 0.868 / 0.980 | 0.763 / 0.699 | 0.776 / 0.752 | 0.805 / 0.781 |
| wake_err_pct (at VDD-0.3 V) | 4.1 | 12.9 | 8.3 | 3.1 | 3.0 |
| power-down supply current, transistors (uA) | 0.319 | 0.165 | 0.518 | 0.239 | 0.269 |
| pd_idd_err_pct (at VDD-0.3 V; fitted at 0.3 V) | 0.21 | 0.59 | 0.02 | 0.22 | 0.22 |

A few of the fitted parameters:

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| input capacitance floor, cin0 (fF) | 679 | 665 | 664 | 692 | 705 |
| rise near the top, cinr (fF), half-way at vinr (V) | 1563 at 2.57 | 1497 at 2.15 | 1560 at 3.02 | 1600 at 2.39 | 1617 at 2.34 |
| loop gain's half-way levels, vfl / vfh (V) | 0.085 / 3.16 | 0.036 / 2.88 | 0.129 / 3.44 | 0.121 / 2.86 | 0.116 / 2.85 |
| wake-up lag, tauwake (ns) | 302 | 368 | 232 | 252 | 264 |

The model's own figures:

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| gm max over min, 0 V to VDD | 1.081 | 1.120 | 1.138 | 1.093 | 1.137 |
| lowest UGF, 0 V to VDD (MHz) | 14.57 | 16.96 | 12.10 | 10.48 | 10.26 |
| DC gain (dB) | 100.2 | 105.2 | 86.3 | 88.6 | 92.2 |
| slowest slew rate (V/us) | 8.2 | 7.5 | 8.9 | 7.0 | 7.0 |

The model's gm is a sum of two logistic steps, so it has no dip and peak at the hand-over and its
gm ratio reads 0.02 to 0.03 below the transistors'; the dip and peak are worth under 1 dB of THD
(doc/design.md, Model fit for THD). Its slew rate is the mean of the rising and falling rates, so
it lies between them. Its wake-up is fitted to the case of PD falling after 10 us with VDDD
present; a wake-up with VCS at a rail or with VDDD removed is longer on the transistors (Power-down,
above). Records made with the model (`make model-thd`, `make model-spectrum`, on the committed
cards):

THD at 100 kHz against the sine's distance from each rail (dB):

| distance (V) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 0.05 | -45.6 | -45.2 | -45.2 | -42.7 | -42.5 |
| 0.1 | -58.3 | -58.4 | -56.7 | -54.3 | -53.9 |
| 0.2 | -67.6 | -64.9 | -66.6 | -65.0 | -64.3 |
| 0.4 | -72.7 | -66.1 | -73.5 | -72.8 | -69.1 |
| 0.8 | -79.6 | -69.8 | -74.3 | -72.9 | -68.3 |
| 1.2 | -77.1 | -71.8 | -87.6 | -80.6 | -76.9 |

Harmonics of a 64-period record at 100 kHz, 0.2 V to VDD-0.2 V (dB below the fundamental):

| k | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 2 | -75.8 | -66.0 | -85.5 | -101.2 | -77.8 |
| 3 | -70.2 | -72.1 | -72.6 | -68.4 | -69.1 |
| 4 | -78.5 | -85.2 | -81.1 | -79.0 | -75.2 |
| 5 | -76.6 | -92.1 | -69.4 | -68.7 | -68.0 |
| 6 | -86.8 | -104.6 | -80.9 | -97.6 | -86.3 |
| 7 | -89.3 | -89.4 | -76.2 | -82.3 | -88.9 |
| 8 | -101.4 | -110.4 | -84.1 | -84.6 | -94.2 |
| 9 | -81.0 | -83.2 | -97.1 | -79.6 | -75.4 |
| 10 | -89.3 | -85.2 | -108.0 | -81.6 | -81.6 |

THD rises to -54 to -58 dB when the sine's peaks come within 0.1 V of a rail and to -42 to
-46 dB at 0.05 V, where the loop gain has fallen and the output approaches its clamp. These
records are the model's alone; the transistors are compared only at 0.2 V from each rail.

## Views and files

| view | file |
|---|---|
| schematics | netlist/pr_*.spice, top netlist/poise_rail.spice |
| layouts | layout/pr_input.py, pr_sum.py, pr_out.py, pr_bias.py, pr_steer.py on layout/draw.py (build/gds/*.gds, not committed) |
| simulated extractions | build/joined/*.spice from `make layout` (scripts/join_fingers.py), not committed |
| behavioural model | model/poise_rail.va, model/cards/*.lib |
| test-mode controller | rtl/pr_tmctl.sv, flow/ (doc/tmctl.md) |
| sign-off | signoff/poise_rail.toml, signoff/pr_input.toml, pr_sum.toml, pr_out.toml, pr_bias.toml, pr_steer.toml, signoff/pending |
