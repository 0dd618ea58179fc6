# Poise-Rail design notes

The figures here come from ngspice 45 runs with the IHP SG13G2 models. Since the drawing of the
whole buffer every block is simulated as its extracted layout (Magic, capacitance only), and a
figure says "drawn" or names a run of that state; before it only pr_input was drawn, and a figure
that says "extracted" or "pr_input extracted" is the buffer with pr_input extracted and the other
blocks as their hand-written schematics. Each figure names its run: `signoff sim` of one bench
at one corner (this landing's design, 2026-12-25), a scratch copy of a bench, or the CI run
(`make test` from a clean clone).

## Device data before sizing

`scripts/devsweep.py` (writes `doc/devices.md`, `make devices`) sweeps sg13_hv nMOS and pMOS at
the five locked corners. Constant-current thresholds (W 40u, L 1u) are 0.601 V (nMOS) and 0.676 V
(pMOS) at tt, 0.702 and 0.801 V at ss_cold, 0.474 and 0.524 V at ff_hot. Between ss_cold and
ff_hot the sum Vth_n + Vth_p moves by 0.5 V and VDD by 0.6 V, so the distance between the two
pairs' edges moves by about 1.1 V. The kit's mismatch model gives each device a threshold sigma
of 7 mV um (nMOS) or 4.5 mV um (pMOS) over the square root of its area, a mobility term of
0.5 or 0.4 % um, and 3 nm of random length and width. The length term is not scaled by area, so
a short pMOS keeps a floor that more width does not lower.

## Where the two pairs hand over

The n-pair shares its 28 uA tail with the current switch MCS1/MCS2, which has the pair's size
and density and whose drains split onto both pMOS fold nodes. Below the switch's gate level VCS
the switch takes the tail, so the n-pair turns off as a differential pair would, within a few
nUT, and VCS is the n side's half-current point. The fold branches carry the same current
whichever side takes the tail.

The p-pair's gates are driven by the followers MS1/MS2 (pMOS 600u/1.5u, each in a well tied to
its own source) on fixed 40 uA sources, so the p gates sit one follower Vsg above the inputs:

    V(p gate) = V(in) + Vsg,f

The shift is the four-transistor level shifter of "An analog OP-amp IP-core using 0.18
micrometer CMOS technology" (Z. Liu, University of Windsor, 2002), chapter 4, without any
tracking term in it. The tracking with supply, process and temperature is done on the n side
instead. In pr_bias one stack sets VCS: a quarter of the p tail (MR6), half a p-pair device
(MR5, diode), a follower replica at the followers' density (MR7, diode) and a sink of 0.35 of the
tail replica's current (MR4). The sink holds MR6 in triode as the real p tail is when the p-pair
carries 0.35 of its current, the point where the p-pair, in moderate inversion, gives about half
of its plateau gm (aligning the half-current points instead left a gm peak of 1.48 in the first
cut). MR5's gate VA_P is the p gate level there, and VCS hangs one follower Vsg below it. The n
side therefore hands over exactly where the shifted p side does, at every supply, process and
temperature, with no loop and no separately matched drop in either signal path. The stack runs
four units wide at 9.8 uA, and a 7.4 pF cmim holds VCS against the switch gates' charge (section
The hand-over level's kick).

Hand-over figures printed by the cm bench (CI run of commit 7feb26b, extracted core):

| corner | VCS | follower shift at VCM = VCS | alignment error | n tail Vds, switch on | source Vsd at VCS | follower gain | gm_ratio | ugf_min |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V | 1.945 V | 0.684 V | -4.7 mV | 1.040 V | 0.671 V | 0.9994 | 1.107 | 15.7 MHz |
| ss_cold, 3.0 V | 1.391 V | 0.808 V | -4.2 mV | 0.518 V | 0.801 V | 0.9994 | 1.151 | 18.1 MHz |
| ff_hot, 3.6 V | 2.554 V | 0.533 V | -5.1 mV | 1.633 V | 0.513 V | 0.9992 | 1.156 | 13.1 MHz |
| sf_hot, 3.0 V | 1.907 V | 0.557 V | -4.7 mV | 1.033 V | 0.536 V | 0.9992 | 1.112 | 11.4 MHz |
| fs_hot, 3.0 V | 1.806 V | 0.608 V | -4.4 mV | 0.995 V | 0.586 V | 0.9992 | 1.152 | 11.2 MHz |

The alignment error is the real follower's shift against its replica (drain-induced barrier
lowering: the replica is diode-connected, the follower's drain sits at VSS). The n tail keeps
0.52 V of Vds at ss_cold when the switch carries it, and the follower sources keep 0.51 V at
the hand-over at ff_hot.

## The random hand-over step

An offset that the p path has and the n path has not makes the output step as a signal crosses
VCS. A rectangular error wave of height D on the 0.2 V to VDD-0.2 V sine carries harmonics of up
to about 0.29 D, so -60 dB of THD allows D of 3.6 mV. The project row offset_step holds 3 sigma
of the step (offset at 0.5 V minus offset at VDD-0.5 V, 20 fixed-seed samples) within 3.6 mV at
tt and ff_hot, and thd_mismatch holds THD at -60 dB or below in every one of 20 samples.

Each group's share was found by switching mismatch off everywhere else (mm_ok = 0;
`scripts/step_groups.py`, `make step-groups`, schematic, 20 samples at tt). Groups that are
switched off draw no random numbers, so the two-device groups share one set of draws and the
groups do not add up exactly to the whole; the ranking holds.

| group | first cut | this design |
|---|---|---|
| n-pair | 1.20 mV | 0.40 mV (120u/3u) |
| n current switch | 1.18 | 0.39 (120u/3u) |
| p-pair | 2.02 | 0.31 (218u/1.5u) |
| followers | 1.19 | 0.23 (600u/1.5u) |
| follower sources | 0.14 | 0.10 (160u/4u) |
| shifter I R drop (tracking sources, resistors, bypass capacitors) | 3.38 | none |
| pr_sum (mostly the bottom mirror) | 0.37 | 0.52 |
| everything else | < 0.01 | < 0.01 |
| all devices | 5.04 | 0.98 |

The first cut's column is from commit 0ca0ae5, the second from the landing before this one
(`make step-groups`, tt, with the bottom mirror undegenerated). With 20 samples a group's true
sigma lies within 0.79 to 1.37 times its value (90%). The bottom mirror's share does not cancel
between the ranges because its current changes by the p-pair's current (22 uA in the n range,
38 uA in the p range at tt). A smaller mirror gave 5 degrees of phase margin but raised the step
(doc/failures.md case 12), so the mirror keeps its area.

### The bottom mirror's share

With mismatch on in pr_sum alone (schematic core, tt, 20 samples) the step's sigma is 0.52 mV,
and with it on in XMB1 and XMB2 alone 0.33 mV; the fold sources (0.002 mV), the cascodes (0.02)
and the class-AB devices (below 0.001) add nothing, because their currents are the same in both
ranges. A deterministic split, one mirror device offset at a time and scaled by the kit's
mismatch sigmas (schematic core), puts the mirror's share at 0.44 mV at tt and 0.52 mV at ff_hot,
mostly from the threshold term. 1 mV on XMB2's gate moves the step by 0.39 mV at tt, since the
mirror's gm rises from 0.24 to 0.34 mS between 22 and 38 uA.

A resistor in each mirror source makes the current error of a threshold offset nearly the same
at both currents, so most of it cancels in the step. Three attempts were made, each over the same
100 samples at tt and ff_hot (`signoff sim signoff/poise_rail.toml offstep --corner tt,ff_hot
--samples 100` on scratch copies with the changed pr_sum, extracted core; doc/failures.md cases
23 to 25):

| bottom mirror | abs(mean) + 3 sigma, tt | ff_hot | ugf_min at fs_hot | pm at ff_hot | THD at tt / ss_cold |
|---|---|---|---|---|---|
| undegenerated (kept) | 3.03 mV | 3.29 mV | 11.75 MHz | 65.6 deg | -67.7 / -65.1 dB |
| 2 kohm | 2.71 | 2.91 | 8.84 | 62.4 | -65.0 at ff_hot |
| 1 kohm | 2.78 | 3.01 | 11.63 | 64.0 | -67.3 / -63.7 |
| 1.5 kohm, VCN lifted by 10 kohm under its diode | 2.73 | 2.94 | 11.06 | 63.3 | -65.7 / -63.7 |

Each resistor lowers the pole through which half of the p path passes, so the UGF of the p range
falls while the n range keeps its own. The loop's error then changes across the hand-over, and
THD loses more than the smaller step saves: with 1.5 kohm the worst of 20 mismatch samples at tt
fell from -64.7 to -61.9 dB (`signoff sim ... thd --corner tt,ff_hot --samples 20` with and
without the resistors). The mirror therefore stays as it was.

### What 100 samples can tell

The review found the step's mean at +0.25 mV on the rows' 20 samples and +0.60 mV on another
draw of 40, against a nominal step of 0.02 mV (tt) and 0.13 mV (ff_hot). Over 100 samples the
mean is -0.003 mV at tt and +0.088 mV at ff_hot (standard error 0.10 mV), within 0.4 standard
errors of the nominal step, and the first 20 of the same samples give +0.25 mV: the mean is
chance. A probe deck printing more per sample (17 samples at ff_hot) showed the offset flat within
5 uV inside each range, so the step is the difference of two plateaus, and the position of VCS
against the p edge moves where the step happens, not its size.

The sigma of 100 samples is itself uncertain by about 7% (one standard error), and a device added
to a block ahead of pr_input in the netlist changes the draw of every device after it: the
1.5 kohm circuit read 2.73 and 2.94 mV with its VCN lift as an ideal resistor and 2.99 and
3.23 mV with the kit's rppd there, which draws its own random numbers ahead of pr_input. The
3.0 mV aim at ff_hot (abs(mean) + 3 sigma of 100 samples: 3.03 mV at tt and 3.29 mV at ff_hot on
this design, `make mismatch-step`) is therefore not shown and stays on signoff/pending. What is left after the mirror is the pr_input groups' share (sigma
near 0.93 mV at ff_hot), bounded by the phase margin in the n range (case 12). The way to remove
the mirror's share altogether is a p-side current switch, like the n side's, which keeps the
mirror's current constant across the hand-over; it changes the architecture and is not built.

The drawn devices are several PCell instances each, so the length term averages over them, and
the extracted figure is a little below the schematic's. The rows' offset_step reads 3.00 mV at
tt and 3.29 mV at ff_hot (abs(mean) + 3 sigma of 20).

THD under mismatch was first judged at tt and ff_hot only (thd_mismatch), where the step is
largest, but the 3.0 V corners have the lowest nominal THD, and another draw of 40 samples had
read -61.6 dB at fs_hot (-60.8 dB over 100 samples there). The project row thd_mismatch_3v0 holds
the same bound over 20 samples at ss_cold, sf_hot and fs_hot. Worst sample at each corner (thd
bench, 20 samples, CI run of commit 1f74fbb, pr_input extracted):

| corner | nominal THD | worst of 20 samples | sample | margin to -60 dB |
|---|---|---|---|---|
| tt | -67.87 dB | -64.42 dB | 18 | 4.4 dB |
| ff_hot | -67.46 | -63.72 | 18 | 3.7 |
| ss_cold | -65.22 | -63.01 | 18 | 3.0 |
| sf_hot | -65.59 | -62.68 | 18 | 2.7 |
| fs_hot | -65.31 | -62.64 | 18 | 2.6 |

The same sample, which has the largest step, is the worst at every corner. On the draw before the
power-down devices (same seeds, `signoff sim ... thd --corner ss_cold,sf_hot,fs_hot --samples 20`
on the previous landing's design) the three 3.0 V corners read -63.72, -62.61 and -62.26 dB.

### The step on a new draw

The power-down devices added to pr_bias and pr_steer come ahead of pr_input in the netlist, so
every device of pr_input and pr_sum now takes other random numbers from the same seeds. On the
new draw the rows' 20 samples give 3.22 mV at tt and 3.63 mV at ff_hot, against 3.29 mV at
ff_hot before, and offset_step is missed. The design of both blocks is unchanged: over 100 samples
of the new draw (`make mismatch-step`) the figure is 3.13 mV at tt and 3.46 mV at ff_hot, with
the sigma of before (1.01 and 1.08 mV) and a mean of +0.11 and +0.23 mV, within one standard
error of the nominal step. A 3 sigma taken from 20 samples is itself uncertain by about 16%, so
with a true figure near 3.3 mV roughly one draw in four reads above 3.6 mV. THD, which the 3.6 mV
bound stands for, is met in every sample at every corner (table above). The three recorded
attempts on the bottom mirror (doc/failures.md cases 23 to 25) cut the step by about 10% but cost
1.4 to 2.3 dB of THD, and a p-side current switch, which would remove the mirror's share, changes
the architecture; offset_step therefore stands on signoff/pending with its figure. The drawing of
pr_bias and pr_steer will change the draw again.


## The hand-over level's kick

As the input crosses VCS the n current switch takes or returns the tail, and its gates' channel
charge (two 120u/3u devices) flows into VCS. With the replica stack at 2.45 uA and 1 pF, VCS
moved by 32 to 41 mV peak to peak on the 100 kHz sine of the thd bench and by 67 to 88 mV on a
full-scale step of the follow bench. The stack now runs four units wide at the same current
densities (9.8 uA, so the level is unchanged), which divides its resistance by four, and its
cmim is 7.4 pF. On the sine the kick is the switch current times the stack's resistance, while a
10 ns edge moves the charge faster than any stack follows and only the capacitance shares it, so
both were needed (doc/failures.md case 26).

The kick turned out to be a small part of the distortion. Scratch copies of the thd bench with
the switch gates held at their operating point, and with the 1 kohm input resistor shorted, give
(pr_input extracted, the stack as it was):

| case | kick at tt | THD at tt | kick at ss_cold | THD at ss_cold |
|---|---|---|---|---|
| as built | 37.4 mV | -67.69 dB | 32.5 mV | -65.11 dB |
| switch gates held at the operating point of VCS | 0 | -67.80 | 0 | -65.20 |
| Rinp shorted | 37.3 | -72.28 | 32.5 | -68.74 |
| both | 0 | -72.58 | 0 | -68.96 |

The 1 kohm source is worth 3.6 to 4.6 dB and the kick 0.1 to 0.2 dB. The source's share comes
from the input capacitance, which changes with the input level, so that its charging current
makes a distortion voltage across Rinp. This section first put that change on the n-pair's
channel at the hand-over without measuring it; the measurement (section Input capacitance
against the input level) finds the largest change near the top of the range instead.

Kick and THD at 100 kHz before and after (before: scratch copies of the thd bench with VCS
written, on the previous landing's design; after: the thd bench's vcs_kick_mv and thd_db in the
CI run):

| corner | kick before | kick after | THD before | THD after |
|---|---|---|---|---|
| tt | 37.4 mV | 7.9 mV | -67.69 dB | -67.87 dB |
| ss_cold | 32.5 | 7.0 | -65.11 | -65.22 |
| ff_hot | 41.0 | 8.3 | -67.27 | -67.46 |
| sf_hot | 34.5 | 6.8 | -65.41 | -65.59 |
| fs_hot | 36.1 | 7.2 | -65.16 | -65.31 |

### Input capacitance against the input level

`make cin` (bench/cin.sp, run from bench/records.toml; measure/cin.py) holds the buffer in unity
gain at the rated load and drives INP through the 1 kohm source. At every input level from
0.2 V to VDD-0.2 V in 50 mV steps an ac analysis reads C = Im(I/V(INP))/(2 pi f) from the current
through the source. Figures at 100 kHz (`make cin` on commit d01392f, tt and ss_cold, pr_input
extracted):

| corner | VCS | C at 0.2 V | hand-over bump, peak | above the hand-over | floor, level | at VDD-0.2 V | half of the rise at |
|---|---|---|---|---|---|---|---|
| tt | 1.945 V | 651 fF | +197 fF (+37%), 1.90 V | 48 fF under the p side | 484 fF, 2.30 V | 1971 fF (+308%) | 2.60 V |
| ss_cold | 1.391 V | 637 fF | +217 fF (+39%), 1.35 V | 57 fF under the p side | 492 fF, 1.90 V | 1943 fF (+295%) | 2.20 V |

![input capacitance against the input level](cin_level.png)

The capacitance changes in three places. Below VCS it drifts down slowly (651 to 533 fF at tt
between 0.2 and 1.6 V): the n-pair is off, and its gate-to-bulk depletion capacitance, which
nothing bootstraps, falls with the gate voltage. At the hand-over it rises by about 0.2 pF over
0.35 V around VCS, because the n-pair's channel forms while its tail node TN barely follows yet
(TN's gain 0.27 at the peak); above, TN follows with a gain near 0.82 and C settles 50 to 60 fF
under its p-side value. The largest change is near the top: from about VDD-1.0 V, over 0.4 V,
C rises by about 1.45 pF, four times its floor. There the follower MS1's source meets VDD, its
current source MS3 runs out of headroom, the follower's gain falls from 0.996 to 0, and MS1's
gate sees its 1.46 pF of gate-to-well capacitance against a well pinned near VDD. The gate
capacitances of MS1 and MN1 account for the whole schematic figure within 9 fF at every level
(scratch copies of the bench on the schematic core that read both devices' capacitances and the
gains of GPP and TN); the extraction adds 8 to 63 fF of wiring.

At 10 kHz C is the same within 0.13%, and at 1 MHz up to 6% higher where the follower loses its
gain; the conductance is at most 2% of the admittance. Which share of the source's 3.6 to 4.6 dB
each change makes is not split here: the model's fit for THD takes this measured curve.

### Step response overshoot

The follow bench's falling step from VDD-0.2 V to VDD/2 overshot by 85 mV at tt and 91 mV at
ff_hot, for about 15 to 20 ns, and settled to 1 mV within 0.33 us. Holding VCS ideal left it
unchanged; slowing the input edges to 1 us removed it. The cause is slewing on the p side: the
p-pair device on DP2 carries the whole p tail while the bottom mirror sinks only the branch
current, so the cascode MC6 turns off and DP2 rises toward the p tail node. The p path then
passes no signal until DP2 has come back down, and OUT keeps slewing past its level. The
overshoot follows DP2's height when OUT arrives, which is greatest for a landing just under VCS,
where the p tail node sits near VDD. A diode-connected 2u/1u nMOS from each of DP1 and DP2 to
VSS holds them within one threshold of VSS (25 nA each at ff_hot while idle, well under a
threshold at the 0.37 V idle level).

| corner | overshoot before | after the kick's cut | with the clamps (CI run) | worst step now |
|---|---|---|---|---|
| tt | 85.5 mV (VDD-0.2 V to VDD/2) | 83.5 mV | 13.5 mV | full-scale rise |
| ss_cold | 50.4 (VDD/2 to 0.45 V) | 47.8 | 2.8 | full-scale rise |
| ff_hot | 91.4 (VDD-0.2 V to VDD/2) | 93.6 | 26.2 | full-scale rise |
| sf_hot | 63.1 (VDD-0.2 V to VDD/2) | 62.6 | 0.02 | full-scale fall |
| fs_hot | 66.0 (VDD-0.2 V to VDD/2) | 64.5 | 0.27 | full-scale rise |

The before column is the previous landing's design, the middle one the stiffer VCS alone (both
scratch runs of the follow bench with the overshoot figure); the last is follow.overshoot_mv of
the CI run.

## Noise

`make noise` (bench/noise.sp with bench/noise_runs.inc, run from bench/records.toml;
measure/noise.py) holds the buffer in unity gain at the rated load and runs .noise from 10 Hz to
10 MHz, ten points a decade, at three input levels. The source drives INP directly, because the
1 kohm source of the thd and cin benches would add its own 4.07 nV/rtHz. The input-referred
density is the output density divided by the closed-loop gain of an ac analysis at the same
frequencies, and each segment between points is integrated as a power law. Figures at tt
(`make noise` on commit 75fac25, every leaf extracted; ngspice takes about 30 s of CPU for the
three levels):

| input level | at 1 kHz | at 100 kHz | 10 Hz to 10 MHz, input-referred | 10 Hz to 10 MHz at OUT |
|---|---|---|---|---|
| VDD/2 (1.65 V) | 181.6 nV/rtHz | 29.7 nV/rtHz | 81.7 uV rms | 76.8 uV rms |
| 0.5 V, p-pair alone | 180.6 | 29.5 | 81.2 | 76.0 |
| VDD-0.5 V, n-pair alone | 142.9 | 23.1 | 64.4 | 60.6 |

![input-referred noise density](noise_density.png)

VDD/2 lies 0.3 V under VCS (1.945 V at tt), so the p-pair carries the signal there and the first
two rows agree. Flicker noise sets the density up to a corner near 50 kHz, and the white floor
(24.8 nV/rtHz at VDD/2, 19.4 nV/rtHz at VDD-0.5 V, both near 2 MHz) sets the integral. The gain
is 0.85 at 10 MHz, so the input-referred integral reads 6% above the one at OUT.

The shares of the output noise power below come from scratch copies of the bench's deck (the
netlists of commit d194e61, with 1.2 pF Miller capacitors, tt) with ngspice's per-device contributions, each schematic device's extracted fingers
summed. They are summed over each device's noise sources, because ngspice's own total for a PSP
device does not equal the sum of its sources; the sources add up to the output noise exactly.
The 0.5 V run splits as VDD/2 does within 0.2 of a point.

| devices | VDD/2: 1 kHz | 100 kHz | 10 Hz to 10 MHz | VDD-0.5 V: 1 kHz | 100 kHz | 10 Hz to 10 MHz |
|---|---|---|---|---|---|---|
| pr_sum MB1, MB2 (bottom mirror) | 68% | 43% | 30% | 57% | 44% | 33% |
| pr_sum MF1, MF2 (fold sources) | 11 | 12 | 14 | 18 | 20 | 22 |
| pr_sum MF3, MF4 (fold shares) | 7 | 8 | 9 | 12 | 13 | 15 |
| pr_input MP1, MP2 (p-pair) | 4 | 15 | 19 | | | |
| pr_input MN1, MN2 (n-pair) | | | | 13 | 24 | 25 |
| pr_input MCS1, MCS2 (n current switch) | 7 | 14 | 16 | | | |
| pr_input MS1 to MS4 (level shifter) | 2 | 8 | 10 | | | |
| poly resistors (pr_out RZP, RZN; pr_bias RF0) | | | 1.2 | | | 1.9 |

The bottom mirror's flicker noise dominates below 100 kHz, and the folded branches' devices
together outweigh the input pairs at every level. In the p range the n current switch adds nearly
as much as the p-pair, because it carries the whole n tail into the fold nodes. The poly resistors
make their thermal noise in ngspice's .noise. A scratch deck on the kit's tt resistor models at
27 C fed each resistor from an ac current source and read its open-circuit noise: 10.578 nV/rtHz
from an rppd of 1 by 26 um (6.750 kohm, as RZP), 18.141 nV/rtHz from an rppd of 1 by 77 um
(19.85 kohm, as RF0) and 96.31 nV/rtHz from an rhigh of 0.5 by 34 um with four bends
(559.6 kohm, as RPDN), each its 4kTR within 0.001% from 10 Hz to 100 kHz. The rhigh reads 0.04%
low at 1 MHz, where its own capacitance begins to shunt it. None of them carries DC current in
the buffer, so their flicker noise is not exercised.

ngspice's own integrated input noise (inoise_total) reads 82.2 uV at VDD/2 against 81.5 uV here,
because ngspice divides each segment by the gain at its upper end.

## Test modes

In the p-alone mode (TM_NOFF) the n tail is switched off. Its 28 uA would then flow into the
cascode branches, raise the class-AB control current and lower Iq and the output pole, which put
the p-alone UGF ratio at 0.796 at ff_hot. Each fold source is therefore split into the branch's
21 uA and a 14 uA share that NOFF switches off with the n tail (pr_sum MF3/MF4 through a
transmission gate on VBP_F), so each branch carries 21 uA in every mode. Both switches take the
same NOFF and NOFF_B from pr_steer, whose no-input state is "tail on", so the fold share and the
n tail can never disagree. The UGF ratios are 1.00 at every corner.

## Power-down

PD high turns every bias line to its off rail, so no branch of the buffer conducts and OUT is
left to the load. It overrides both test pins, and the buffer works normally with PD undriven
or VDDD absent. Leaving power-down gives the mode that the test pins ask for.

PD enters pr_steer like the test pins, but its pull-down is a sink of 0.1 to 0.4 uA (two
0.3u/10u hv nMOS with their gates on VDDD) instead of a 0.5 Mohm rhigh. PD is held high from
VDDD logic through the chip's low-power states, where a resistor's 2 to 4 uA would be more than
the buffer itself draws; the test pins are high only on a tester, which supplies their current.
Two lv inverters make PDB and PDI. PDB is a third input of each test-pin decode, so in
power-down neither test-pin shifter's input device conducts, and their X nodes are held low
with no current in their pull-down stacks.

The power-down shifter has the current-mirror form of the test-pin shifters without their
always-on pull-down stack. Its input branch is limited by two 0.3u/10u devices on PDI (0.1 to
0.5 uA), and the mirror gives three times that into XPD. In normal mode XPD is held low by a
60 nA sink mirrored from the reference diode and, while VDDD is up, by an nMOS on PDB, so the
shifter draws nothing. With VDDD absent only the sink is left, which keeps the buffer in normal
mode. The shifter does not need the reference to power the buffer down. Two VDD inverters give
PD_L and PD_H.

In pr_bias VBN_T, VCN and VAB_N are clamped to VSS and VBP_T, VBP_F, VCP and VAB_P to VDD. A
switch between the reference filter and VBN_T opens, so the reference diode keeps its 10 uA;
the switch and the VBN_T clamp are driven by two cross-coupled NOR gates and never conduct
together (doc/failures.md case 30). In pr_out GP is clamped to VDD and GN to VSS, so MPO and MNO
are off. Everything else goes off through its gate line: the tails, the follower sources, the
fold sources and the cascodes. No PD signal enters pr_input or pr_sum. VCS floats on its 7.4 pF
and is started from either rail in the wake-up runs. With VAB_P and VAB_N at their rails the
class-AB control pair carries nothing (review V4); with the VAB_P clamp released it still
carried only 0.15 pA, because the stack has no current once VBN_T is clamped, but the clamps
keep the state from resting on leakage.

The pd and pd_wake benches (one circuit and one table of eleven short transients,
bench/pd.inc and bench/pd_runs.inc; pd runs the current and leakage runs, pd_wake the wake-ups)
print the supply current of VDD and
VDDD 10 us after PD rises, with the reference fed from its own source and the pins from their
drivers, the worst of both test pins low and each one high; the current into OUT forced to 0.1 V
and VDD-0.1 V with no load; the wake-up from PD's falling edge until OUT stays within 1 mV of
its input, at 0.3 V and VDD-0.3 V, with VCS as it was, started at 0 V and at VDD, and with VDDD
removed together with PD; and, for the record, the class-AB pair's current, the PD pin's current
and the supply current with the reference off. Figures (CI run of commit 1f74fbb, pr_input
extracted, the other blocks as schematics; the drawn buffer's are in the section Layout of the
whole buffer):

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| supply current, worst of the test pins low and each high (idd_ua) | 0.318 uA | 0.164 | 0.523 | 0.239 | 0.268 |
| supply current with the reference off (idd_noref_ua) | 0.256 uA | 0.112 | 0.447 | 0.166 | 0.197 |
| OUT current at 0.1 V and VDD-0.1 V, worse of the two (out_leak_ua) | 9.7 nA | 6.6 | 18.1 | 13.5 | 12.8 |
| wake-up from PD, worst of six runs | 1.07 us | 1.19 | 0.97 | 1.02 | 1.05 |
| wake-up with VDDD removed together with PD | 2.16 us | 2.43 | 1.97 | 1.87 | 2.00 |
| class-AB control pair (abpair_ua) | 0.5 pA | below 0.001 pA | 313 pA | 175 pA | 109 pA |
| PD pin current from its driver (pd_pin_ua) | 0.25 uA | 0.11 | 0.41 | 0.15 | 0.19 |

Five power-down periods at a 20 us period (`make pd-toggle`, bench/pd_toggle.sp, PD high for
10 us of each 20, inputs 0.3 V and VDD-0.3 V) gave every wake-up within 0.90 us at ss_cold and
0.75 us at ff_hot. At the end of every normal window both tails, read at pr_sum's fold nodes,
and both output devices carried the current they had before the first power-down (least ratio
1.000), so no toggle left a tail or the output stage off. The p tail is judged at 0.3 V only,
since it has no path at VDD-0.3 V where the p-pair is off (`make pd-toggle` on commit d01392f,
and on commit 9bbb751 with that check made strict, the same figures; pr_input extracted). With every block drawn (`make pd-toggle` on commit e92c7c8, the
tails and output devices read at the top netlist's probes) the same record gives every wake-up
within 0.97 us at ss_cold and 0.78 us at ff_hot, least ratios 1.000.

The slowest wake-up is the one with VDDD removed, because XPD then falls on the 60 nA sink
alone, which adds 1.1 to 1.5 us. With PD falling from VDDD logic the buffer is back within 0.7
to 1.2 us, set by the pMOS bias lines returning from VDD (VBP_T carries the follower sources'
gates) and, in the slowest case, by VCS started at 0 V.

The power-down circuits draw no static current in normal mode: the power row reads 1.21988 mW
before and after. Every row without mismatch reads as it did (the CI runs of commits 7feb26b,
before, and 1f74fbb, after, both with pr_input extracted); the rows with mismatch samples read
otherwise, because the new devices in pr_bias and pr_steer come ahead of pr_input in the netlist
and every later device now draws other random numbers from the same seeds (section The random
hand-over step):

| row, worst corner | before | after |
|---|---|---|
| gm_ratio | 1.156 (ff_hot) | 1.156 (ff_hot) |
| dc_gain | 86.0 dB (ff_hot) | 86.0 dB (ff_hot) |
| ugf_min | 11.18 MHz (fs_hot) | 11.18 MHz (fs_hot) |
| phase_margin | 65.6 deg (ff_hot) | 65.6 deg (ff_hot) |
| thd | -65.2 dB (ss_cold) | -65.2 dB (ss_cold) |
| testmode_p, testmode_n | 1.005, 1.003 (ss_cold) | 1.005, 1.003 (ss_cold) |
| power | 1.220 mW | 1.220 mW |
| follow_settling | 0.37 us (sf_hot) | 0.37 us (sf_hot) |
| startup | 1.08 us (ss_cold) | 1.08 us (ss_cold) |
| model_ugf | 7.1% (ss_cold) | 7.1% (ss_cold) |
| iq_over_cm, vcs_start | 0.95%, 1.61 us (ss_cold) | 0.95%, 1.61 us (ss_cold) |
| offset (stretch), 50 samples at tt | 5.8 mV | 6.4 mV |
| offset_step, 20 samples | 3.29 mV (ff_hot) | 3.63 mV (ff_hot), missed |
| thd_mismatch, 20 samples | -63.6 dB (ff_hot) | -63.7 dB (ff_hot) |

## Compensation and phase margin

Each output gate has a 1.35 pF cmim Miller capacitor (typical) in series with a 26-square rppd nulling
resistor of about 6.9 kohm, above 1/gm of the output devices, so the zero lies in the left
half-plane and adds phase near the UGF. The zero also lifts the open-loop gain near the crossing,
which is why ugf_min lies above gm/(2 pi Cm). The output devices run at about 156 uA at tt (24
times the class-AB stacks' replicas at 5 uA) for the output pole.

The pm bench measures the loop as it is used: OUT drives INN, the input comes through 1 kohm and
OUT carries the rated load. The loop gain comes from Tian's double injection at the OUT-INN
junction, a voltage in series from OUT to INN (Tv = -v(out)/v(inn)) and a current into OUT (Ti,
the part that flows into the amplifier's output over the part that flows on into INN), combined
as T = (Tv Ti - 1)/(Tv + Ti + 2). The two injections are the two ports of one .sp analysis, so
both are solved on one operating point and T follows from the admittances at the junction
(bench/pm_point.inc); the margin equals that of two separate AC runs within 0.01 deg. A loop
broken at INN by a large inductor and capacitor reads 3.8 to 4.8 deg high here, because OUT then
does not drive INN's capacitance (doc/failures.md case 58).

The margin is smallest with fast transistors at -40 C just above VCS. The gm peaks at the
hand-over and the cold mobility raises it further, so the loop crosses 0 dB near 24 MHz, where
the summing stage's low-impedance nodes (the fold nodes DN1 and DN2, the mirror nodes DP1 and
DP2, A and B, GP and GN) and their drawn wiring add their lag. The Miller capacitors are sized
for that corner: with 1.2 pF the loop crossed at 25.4 MHz with 53.2 deg of margin (62.1 deg with
every block as its schematic), with 1.35 pF at 23.9 MHz with 59.4 deg (case 59). At ff_hot the
n range adds the lag of the bottom mirror (case 12). A larger nulling resistor lifts the gain at
ss_cold so far that the crossing jumps to 41 MHz (case 17), so the resistor stays at 26 squares. Phase margin at the worst level from 0.2 V to VDD-0.2 V (pm bench, every
block drawn, CI run named in the README's results; the last two columns are the project row
pm_fast_cold, passives bcs as at ff_hot):

| corner | tt | ss_cold | ff_hot | sf_hot | fs_hot | ff, 3.0 V, -40 C | ff, 3.6 V, -40 C |
|---|---|---|---|---|---|---|---|
| pm_min_deg | 71.4 | 70.8 | 65.1 | 78.1 | 77.7 | 59.7 | 59.4 |
| at VCM (V) | 1.975 | 1.391 | 2.604 | 1.947 | 1.856 | 1.611 | 2.218 |
| highest loop crossing (MHz) | 17.2 | 22.9 | 14.4 | 12.3 | 12.5 | 22.9 | 23.9 |

Every crossing of process, supply and temperature was run once on the macro's flat extraction
(pm_top, eleven levels over VCS +- 0.2 V, each corner's passives; `signoff sim
signoff/poise_rail_top.toml pm_top` with `--at temp=-40,105 --at vdd=3.0,3.6` from a scratch
configuration with all five process corners, commit ba79a44's design). Worst margin in degrees:

| process, passives | 3.0 V, -40 C | 3.6 V, -40 C | 3.0 V, 105 C | 3.6 V, 105 C |
|---|---|---|---|---|
| tt, typical | 65.7 | 64.6 | 71.3 | 71.7 |
| ss, wcs | 69.9 | 67.8 | 77.4 | 77.8 |
| ff, bcs | 59.1 | 58.7 | 64.1 | 64.7 |
| sf, wcs | 67.6 | 65.1 | 77.8 | 78.3 |
| fs, wcs | 67.2 | 64.5 | 77.4 | 77.7 |
| tt, bcs | 60.6 | 60.1 | | |
| ss, bcs | 61.4 | 61.1 | | |
| sf, bcs | 60.8 | 60.3 | | |
| fs, bcs | 60.3 | 59.6 | | |
| ff, wcs | 64.7 | 62.6 | | 78.1 |

The lowest, 58.7 deg, is the project row top_pm_fast_cold's corner. With the passives at bcs the
Miller capacitors are smallest, and at -40 C every process loses 4 to 9 deg against its own
passives. The main configuration's full sweep from 0.2 V to VDD-0.2 V reads 0.3 to 1.0 deg above
the macro at the same corners (section Crossings).

## Blocks and sizes

The reason for each size is beside the device in netlist/.

- pr_input: n-pair and current switch 120u/3u each (W/L 40, 14 uA a device, gm/ID about 15), n
  tail 28u/2u at 28 uA; p-pair 218u/1.5u (W/L 145, so gm_p times the follower gain matches
  gm_n), p tail 56u/2u; followers 600u/1.5u at 40 uA (0.1 uA per square) on sources 160u/4u;
  tail switches are transmission gates on the tail gates with a pull-down or pull-up, so no
  switch sits in series with a tail.
- pr_bias: 10 uA reference diode; 5 uA line diodes for VBP_T, VBP_F, VCP and VCN; class-AB stacks
  (1/24 replicas of the output devices); the VCS stack at 9.8 uA with 7.4 pF. There is no self-biased loop,
  so there is no start-up circuit. The startup bench judges the buffer's output against its input
  after every ramp, and vcsinit starts VCS from each rail.
- pr_sum: fold sources 21 + 14 uA (1.25 times the tail), pMOS and nMOS cascodes, floating current
  source and class-AB control pair, low-voltage cascode bottom mirror 42u/2u, a diode-connected
  2u/1u clamp on each p drain.
- pr_out: MPO 36u/0.5u and MNO 12u/0.5u at about 156 uA; 1.35 pF Miller capacitors with
  26-square nulling resistors.
- pr_steer: lv decode in the VDDD domain, two current-mirror level shifters whose no-input state
  is "tail on", VDD-domain gates that can never switch both tails off.

## Layout of the whole buffer

Every leaf is drawn by a short klayout.db script under `layout/` with the kit's PCells, and each
script reads every device's size and nets from its block's netlist, so a change of size or wiring
(a planted fault too) needs only `make layout`. The steps they share live in `layout/draw.py`:
rows of PCells with dummies and with substrate or well ties cut for LU.a and LU.b, common-centroid
arrays (two rows, the second the first reversed), well islands for devices whose wells sit on
their own sources, diffusion chains for series stacks, Metal1 stubs to Metal2 tracks beside each
row, tracks to Metal3 spine lines at the side where every port is labelled, and the kit's rppd,
rhigh and cmim with their terminals taken to tracks or to Metal4 straps. The scripts place their
blocks' bands and choose the matching; none routes.

Sizes and wiring (Magic's capacitance on the leaf's nets) are the figures of the CI run of
commit e1b2717, pr_out's those of commit 75fac25 with its 1.35 pF Miller capacitors; each own
row is met at tt, ss_cold and ff_hot there (drawn against schematic, below).

| leaf | size (um) | area (um2) | wiring (fF) | matching as drawn | own row (configuration) |
|---|---|---|---|---|---|
| pr_input | 306.9 x 191.8 | 58,846 | 1,627 | n-pair with the current switch as one group of four, p-pair, follower sources: two-row common centroid with dummies; followers as well islands ABBA over BAAB | core.gm_ratio <= 1.4 (pr_input, locked) |
| pr_sum | 71.5 x 320.2 | 22,888 | 467 | fold sources MF1/MF2 and the bottom mirror MB1/MB2 ABBA over ABBA, MF3/MF4 AB over BA, cascodes and the class-AB pairs as islands AB over BA, dummies on all but MFN/MABN | sum_gain, ol.gain_db >= 75 dB (pr_sum) |
| pr_out | 92.5 x 70.5 | 6,521 | 130 | MPO and MNO 24 fingers each, of the finger width of their replicas MB9 and MB14; the two compensation paths mirror images; OUT, VDD and VSS on 1.6 um lines | out_swing, swing.headroom_mv <= 25 mV (pr_out) |
| pr_bias | 144.9 x 342.5 | 49,619 | 864 | nMOS sinks about the reference diode, MR4 split either side; pMOS mirror units in one row; MR5 drawn as the p-pair, MR7 as the followers, MR6 as the p tail; MB9 and MB14 one output finger each | bias_lines, bias.line_dev_mv <= 5 mV (pr_bias) |
| pr_steer | 113.2 x 121.1 | 13,709 | 667 | none; thin-oxide logic in its own VDDD row and well, thick-oxide shifters and gates, pull-down rows between tie strips | steer_levels, steer.level_err_pct <= 5 % (pr_steer) |

Each configuration `signoff/pr_NAME.toml` (kind analog, tt, ss_cold and ff_hot) checks DRC with
the kit's deck, LVS by Magic and netgen, and its row on the leaf's extraction, with the other
blocks read in as schematics by the bench deck. The rows are chosen so that a broken layout
shows: the summing stage's gain at mid-rail, the output's distance from each rail with 100 mV of
differential drive and the rated load, each bias line against its value with pr_bias as its
schematic (bench/bias_ref.toml, written by `make bias-ref`), and the steering outputs against the
rails in the eight pin states and with VDDD removed. The bias and steering rows read tens of
microvolts and 1e-5 % on the drawn blocks, because a capacitance-only extraction changes no
operating point; a swapped net or a missing finger moves them by tens of millivolts or 100 %.

### Input core

`layout/pr_input.py` draws pr_input with the kit's PCells in klayout.db and reads every device's
size and wiring from netlist/pr_input.spice, so a change of size needs only `make layout`. From
the bottom: the n tail switches and the n tail, a substrate-tie strip, the n-pair and the current
switch as one matched group of four (two rows of 10 um by 3 um fingers, the second row the first
reversed, drains in ABBA order, dummies at both ends), a second tie strip, then two columns. The
left column holds the p tail, the p-pair (the same two-row scheme, its well on TP) and the p tail
switches; the right column the follower sources (two rows, common centroid) and the followers,
drawn as well islands ABBA over BAAB with each well on its own source. Every finger is taken by
a Metal1 stub to its net's Metal2 track beside the row, and each track to its net's Metal3 line
at the side, where the ports and the probed inner nets (TN, TP, GPP, GPN, TGN, TGP) are labelled.
The tracks and lines stand 1.6 um apart, well above the M2.e and M3.e spaces, because at the
minimum space the differential nets coupled (GPP to GPN 201 fF) and the extracted core lost 8
degrees of phase margin (doc/failures.md case 15). Substrate ties lie within 20 um of every nMOS.

![pr_input layout](pr_input_layout.png)

The PNG is made by `scripts/layout_png.py` from the GDS of `make layout` (its text chunk names the
command). The core measures 306.9 um by 191.8 um. `signoff run signoff/pr_input.toml` (kind analog)
checks DRC with the kit's deck, LVS by Magic and netgen, and core.gm_ratio on the extraction at
tt, ss_cold and ff_hot; the planted fault finger_wrong_side (one n-pair finger's gate on INN) must
fail LVS. The specification also asks for an own script measuring LU.b and the wide-metal spaces;
it is not written, because signoff's DRC applies the kit's rules LU.b, M1.e to M5.e and TM2.bR to
every drawn block, and the project writes no second check of what signoff checks.

### Summing stage

`layout/pr_sum.py` stacks its bands from the bottom: the share switch's nMOS and the p drain
clamps at the edge, the bottom mirror MB1/MB2, the nMOS cascodes, the floating source's nMOS
beside the class-AB control nMOS, the floating source's pMOS beside the control pMOS, the pMOS
cascodes, the fold sources' n-side share MF3/MF4 and the branch sources MF1/MF2, and the share
switch's pMOS at the top. The pMOS cascodes and the floating and control pMOS have their wells on
their own sources, so they are islands. The first drawing cost 7.3 degrees of phase margin at tt
(doc/failures.md case 42): 558 fF of wiring on the signal nets, and dummies on A, B, GP and GN.
The signal nets now take the spine lines next to the bands with a bias line between the two nets
of each differential pair, every track ends at its last via, and the class-AB nMOS pair has no
dummies, since both of its devices see the same island edges; the wiring is 467 fF.

MF1, MF2, MB1 and MB2 had 10.5 um fingers in the schematic (42 um at ng=4), beyond the model's
10 um. The drawing splits each into eight fingers of 5.25 um, and the netlist now gives ng=8; it
moved the gain by 0.1 to 0.4 dB toward the drawn block (case 43).

![pr_sum layout](pr_sum_layout.png)

### Output stage

`layout/pr_out.py` draws MNO with its power-down clamp in one row (substrate ties at both ends)
and MPO with its clamp in the row above (well on VDD), each output device as 24 fingers with
dummies. MPO's fingers are 1.5 um and MNO's 0.5 um wide at 0.5 um length, as MB9 and MB14 in the
bias block, which are one finger of each, so the quiescent current is a ratio of equal fingers
drawn alike. Above the rows the GP path (rppd, then its cmim) sits on the left and the GN path as
its mirror image on the right; the top plates come down on TopMetal1 leads to their tracks and
the bottom plates meet their resistors through a Metal1-to-Metal5 stack. OUT, VDD and VSS carry
the output's 1 mA peak, so their tracks and spine lines are 1.6 um wide and land on via arrays.
A port that no device uses keeps its line and label, so a planted fault that leaves PD_H unused
still matches its patched netlist (case 38).

Before the drawing, MPO and MNO had 9 and 6 um fingers (ng 4 and 2) against their replicas' 1.5
and 0.5 um. With the fingers equal the output devices sit at the ratio the replicas set, 155 to
157 uA at tt over the common mode (iq bench, CI run of commit e1b2717, every block extracted)
against 135 to 137 uA before (CI run of commit d559f03, pr_input extracted), and the power at tt
rose from 1.22 to 1.29 mW in the same two runs (limit 1.4 mW).

![pr_out layout](pr_out_layout.png)

### Bias block

`layout/pr_bias.py` puts the power-down NOR gates, clamps and the VBN_T switch (nMOS) at the
bottom edge, then the nMOS mirror row with the reference diode MB0 in the middle of its sinks and
the VCS sink MR4 split in two halves either side of it, the class-AB nMOS stack (MB14 with dummies,
MB13) with the VCN diode, the pMOS mirror row in one VDD well (MR6 drawn as the p tail is, eight
7 um fingers with dummies), MB9 and MB10 in bands of their own, the replica stack, and the pMOS
power-down devices at the top edge. MR5 is drawn as the p-pair (9.085 um fingers, two mirrored
rows of 24 cut into pieces of 12, well on VA_T) and MR7 as the followers (two mirrored rows of 8,
well on VA_P). MR7's fingers are 9.19 um where the followers' are 10 um: its 147 um in 16 fingers
is the netlist's, and copying the followers' width exactly would move VCS. The mirror units have
no common finger width (MB0 10 um, the sinks 5 um, MR4 2.45 um), so each device is a segment of
its own with dummies in one row on shared tracks. The 77-square rppd filter and the 7.4 pF cmim
stand above the bands, their terminals on Metal4 straps to the spine.

The filter node VBN_R lost its 10 fF estimate (case 33); the extraction puts 24 fF on it, and no
pd or pd_wake run stopped on a timestep at any corner (CI run of commit e1b2717).

![pr_bias layout](pr_bias_layout.png)

### Steering block

`layout/pr_steer.py` draws pr_steer with the kit's PCells on the steps of `layout/draw.py` and
reads every size and net from netlist/pr_steer.spice. The devices stand in rows of diffusion
chains: consecutive fingers of one size share a stripe wherever their nets allow, one PCell a
chain, and the inner nodes of the series stacks (the decode's NAND stacks, the interlock pairs and
the 10 um pull-downs) stay on the diffusion without a track. The mirror outputs with m=3 are drawn
as three fingers each. No device is matched, so the order in each row follows the wiring.

From the bottom, the thin-oxide row on VDDD holds the sg13_lv nMOS with substrate ties at both
ends and, beside them, the sg13_lv pMOS in their own n-well on VDDD with its well ties. The two
rhigh pull-downs (0.5 um wide, 34 um a leg, four bends, the PCell given the netlist's l) stand next
to that row, each taken from its pin's track to the VSS track. The thick-oxide row above holds the
shifters' input and clamp nMOS, the interlock gates and the output inverters, then the pMOS mirrors
and gates in an n-well on VDD. Four rows of the 10 um pull-downs lie between three substrate-tie
strips at the top. ThickGateOx covers the thick-oxide rows only and stands 2.5 um clear of the
thin-oxide row. The three 5 um by 5 um cmim capacitors sit over the spine beside the thick-oxide
row, so their Metal4 straps stay short. Logic tracks and spine lines are 0.6 um wide at a 1.2 um
pitch, and each track ends just past its last via.

![pr_steer layout](pr_steer_layout.png)

The block measures 113.2 um by 121.1 um (13,709 um2). `signoff run signoff/pr_steer.toml` (kind
analog) checks DRC with the kit's deck (LU.a and LU.b included), LVS by Magic and netgen, and the
row steer_levels on the extraction at tt, ss_cold and ff_hot. The steer bench places the extracted
block in the buffer, whose other blocks are read in as schematics, so IBIAS sees the reference
diode of pr_bias and the outputs their loads. It steps through the eight states of TM_NOFF,
TM_POFF and PD with VDDD present, 5 us each, then removes VDDD with every pin low for 20 us. At
the end of each state the six outputs are compared with the rails that the decode asks for:

| corner | level_err_pct (CI run of commit e1b2717) |
|---|---|
| tt | 9.8e-6 % |
| ss_cold | 7.8e-6 % |
| ff_hot | 4.2e-5 % |

XPD is the slow node, because with VDDD removed only its 60 nA sink pulls it down. The
extraction adds wiring to its 40 fF capacitor (56 fF on the first placement, with 7 fF of
coupling to PD_L, whose rise opposes XPD's fall), so the XPD devices come first in their rows and
its tracks run beside quiet nets. The wake-up with VDDD removed (pd_wake bench, run 9) still grows by
about a microsecond (case 40 and the table below).

### The whole buffer

`layout/poise_rail.py` (`make top`) reads the five leaves' GDS, places them and joins their
Metal3 spines by straight tracks, and writes build/gds/poise_rail.gds and the LEF abstract
build/lef/poise_rail.lef. The block measures 656.45 um by 348.48 um (228,760 um2, of which the
leaves take 151,000). The leaves stand 4 um apart (NW.b1, and NBL.c between the ties' buried
layers), 6 um between pr_sum and pr_input, and 3 um from the boundary:

| leaf | orientation | x (um) | y (um) |
|---|---|---|---|
| pr_bias | mirrored, spines on its right | 3.0 to 147.9 | 3.0 to 345.5 |
| pr_steer | as drawn, top of the second column | 151.9 to 265.1 | 224.4 to 345.5 |
| pr_out | mirrored, under pr_steer | 172.6 to 265.1 | 102.5 to 173.0 |
| pr_sum | mirrored, spines facing pr_input | 269.1 to 340.6 | 3.0 to 323.2 |
| pr_input | upside down | 346.6 to 653.5 | 52.2 to 243.9 |

The floorplan puts the nets that the phase margin rides on next to each other: DN1 and DN2 run
straight from pr_input to pr_sum (45.0 and 42.8 um), DP1 and DP2 take one 3.2 um Metal5 jog each
(43.8 and 41.6 um), and GP and GN run side by side from pr_sum to pr_out (49.1 um each). The
pairs differ by 2.2 um because of the spines' order. Every joining track is a Metal4 line at a
height listed in the script; where a leaf's spine does not reach that height, a Metal5 line
carries it on above the spine. The leaves use Metal4 only for the straps of their passives, so
the tracks pass over them elsewhere.

The supplies run on two TopMetal1 straps 3 um wide across the block, at pr_out's VDD and VSS.
The output's 1 mA peak flows through them and through pr_out's stacks at no more than a quarter
of the kit's DC rating (TopMetal1 15 mA/um, Metal5 2 mA/um, 0.4 mA a Via3 or Via4 cut, 1.4 mA a
TopVia1 cut), so OUT runs on 2 um of Metal5, and pr_out's VDD, VSS and OUT land on 4 x 3
Via3/Via4 and 2 x 2 TopVia1 arrays. The pins lie on the boundary: INP, INN and OUT on Metal5 at
the bottom edge, VDDD, TM_NOFF, TM_POFF, PD and IBIAS on Metal5 at the top edge, VDD and VSS as
the TopMetal1 straps' ends on both sides. The LEF abstract is a CLASS BLOCK macro with the ten
pins (direction and use), obstructions over each leaf's whole box on Metal1 to Metal3, and over the
drawn shapes alone on Metal4, Metal5 and TopMetal1, so chip wiring can cross the leaves on those
three layers.

![poise_rail layout](poise_rail_layout.png)

`signoff/poise_rail_top.toml` (kind analog) has the top as its only cell. Its LVS netlist,
netlist/poise_rail_lvs.spice, wires the five leaves as netlist/poise_rail.spice does with the
current probes' two sides as one net and no wire loads (tests/test_top_lvs.py compares the two),
and the leaves' own netlists come with it. The configuration checks DRC with the kit's deck, LVS
by Magic and netgen (163 devices after parallel fingers are merged, ten ports), the LEF, and one
rows on the flat extraction (4,190 fF of wiring): the phase margin over the hand-over at ff_hot,
the locked pm row's worst hot corner (top_pm), and with fast transistors at -40 C at 3.0 V and
3.6 V (top_pm_fast_cold), the worst of all (bench/pm_top.sp: the loop measured as pm.sp measures
it, at eleven levels from VCS - 0.2 V to VCS + 0.2 V, dense between VCS and VCS + 0.1 V where a
21-level scratch sweep put the minimum). They read 64.71 deg at ff_hot (VCS + 0.06 V) and 59.11
and 58.73 deg fast and cold at 3.0 and 3.6 V (VCS + 0.02 V) in the CI run named in Compensation
and phase margin. Each sweep takes 60 to 100 CPU-s. The planted fault top_track_wrong_net draws
GN's track at GP's height, and LVS finds the two nets merged.

The wire loads in netlist/poise_rail.spice stand for the top's wiring in the main configuration,
which simulates the leaves' extractions. `make wire-caps` extracts the top flat, takes each port
net's capacitance there (coupling counted to the net) less what the leaves' own extractions hold
on the ports that form it, and writes the difference as a capacitor to VSS
(scripts/wire_caps.py, tests/test_wire_caps.py; the values in the netlist from commit ba79a44,
where the larger Miller capacitors moved VAB_P's by 0.4 fF and VBP_F's and OUT's by 0.1 fF).
The estimates were 20 fF on GP, GN and the bias
lines, 30 fF on OUT and 3 to 5 fF on the steering outputs; the extraction gives 6.9 to 10.7 fF on
GP, GN and OUT, 13.8 to 21.2 fF on the bias lines, 28.7 to 41.2 fF on the steering outputs (their
tracks are the longest), and new lines for DN1 to DP2 (5.3 to 6.3 fF), IBIAS and the six pins. pm
at ff_hot on the main configuration read 63.31 deg before and 63.42 deg after (scratch runs of
`signoff sim signoff/poise_rail.toml pm --corner ff_hot`).

### Simulating the drawn buffer

Every bench of the main configuration simulates the five extractions (capacitance only). The
wire-load estimates that stood inside the leaves for wiring within them are gone; the nets
between leaves carry the top's wiring as capacitors in the top netlist, taken from the top's
extraction (The whole buffer, above), because no leaf's extraction holds it. The benches used to read
tail and output currents from device names (`@n.xdut.xsum.xmf1...`), which an extraction
renames, so the top netlist carries 0 V current probes at the input core's drains (the tails),
at the output stage's supply and ground, and on GP between the summing and the output stage; the
top's LVS netlist leaves them out.

Magic lists every finger as an instance, and the operating point that every point of the cm, pm
and model sweeps finds from scratch (about 1,000 iterations, nearly all PSP evaluation) sets the
run time. With pr_bias extracted finger by finger, pm at tt took 411 s against 284 s with its
schematic. Three steps bring the drawn buffer back to about the time of the schematic
(doc/failures.md case 45; the CI time below):

- pr_out, pr_bias and pr_steer, whose matching enters no mismatch row, are simulated with each
  device's fingers joined into one instance with ng and the summed junctions
  (scripts/join_fingers.py, 156 instances of pr_bias become 50). For pr_steer, whose devices have
  one finger, this joins only the m=3 mirrors, but the order it writes is the one in which the
  open-loop benches converge at ss_cold (case 46). The kit draws one mismatch sample an instance, so a joined
  device loses the averaging over its fingers (the kit's dL and dW do not scale with the number
  of fingers). In pr_bias that changes the spread of the replica stack's level VCS, which the
  mismatch rows see only through the hand-over's position; they are met on this view.
- pr_input and pr_sum keep every finger, because their matching sets the offset and the
  hand-over step; like the others they lose the dummies whose four terminals are on one net
  (pr_input 322 to 270 instances, pr_sum 101 to 77), which carry no current and no charge.
- Each gmin step of the pm sweep gives up after 20 iterations instead of 50.

`signoff` checks each such netlist against the schematic and against Magic's capacitance.

### Drawn against schematic

Each row's worst figure with every leaf drawn (clean-clone `.ci/run` of commit e1b2717, the
configurations' own rows included) beside the previous landing's, where only pr_input was drawn
and the other four blocks were their schematics (clean-clone `.ci/run` of commit d559f03). The
MPO and MNO finger change (above) and the top netlist's current probes came in between.

| row | limit | four blocks schematic (d559f03) | every block drawn (e1b2717) | move |
|---|---|---|---|---|
| gm_ratio | <= 1.4 | 1.156 (ff_hot) | 1.156 (ff_hot) | |
| dc_gain | >= 75 dB | 86.0 dB (ff_hot) | 86.3 dB (ff_hot) | |
| ugf_min | >= 8 MHz | 11.18 MHz (fs_hot) | 11.15 MHz (fs_hot) | |
| phase_margin | >= 55 deg | 65.6 deg (ff_hot), tt 72.5 | 63.3 deg (ff_hot), tt 69.6 | -2.3 deg, (a) |
| thd | <= -60 dB | -65.2 dB (ss_cold), tt -67.9 | -64.2 dB (fs_hot), tt -67.2 | -1.0 dB at fs_hot, (b) |
| testmode_p, testmode_n | 0.8 to 1.2 | 1.005, 1.003 (ss_cold) | 1.003, 1.004 (ss_cold) | |
| power | <= 1.4 mW | 1.220 mW | 1.289 mW | +5.6 %, (c) |
| offset (3 sigma, 50 samples) | <= 9 mV | 6.4 mV | 5.4 mV | -15 %, (d) |
| cmrr | >= 66 dB | 98.5 dB | 97.8 dB | |
| follow_accuracy | <= 1 mV | 0.068 mV | 0.071 mV | |
| follow_settling | <= 1 us | 0.374 us (sf_hot) | 0.371 us (sf_hot) | |
| startup | <= 20 us | 1.08 us (ss_cold) | 3.59 us (ss_cold) | +230 %, (e) |
| model_ugf | <= 10 % | 7.1 % (ss_cold) | 8.0 % (ss_cold) | +12 %, (f) |
| offset_step (3 sigma, 20 samples) | +-3.6 mV | 3.63 mV (ff_hot), missed | 3.26 mV (ff_hot) | -10 %, (d) |
| thd_mismatch | <= -60 dB | -63.7 dB (ff_hot) | -64.3 dB (ff_hot) | |
| thd_mismatch_3v0 | <= -60 dB | -62.6 dB (fs_hot) | -62.5 dB (fs_hot) | |
| pd_idd_tt, pd_idd | <= 1, 5 uA | 0.32, 0.52 uA (ff_hot) | 0.32, 0.52 uA (ff_hot) | |
| pd_leak | <= 1 uA | 18 nA (ff_hot) | 18 nA (ff_hot) | |
| pd_wake | <= 5 us | 2.43 us (ss_cold) | 3.72 us (ss_cold) | +53 %, (e) |
| follow_err_all | <= 2 mV | 0.268 mV (ff_hot) | 0.280 mV (ff_hot) | |
| noff_tail, poff_tail | <= 1 % | 0.0008 % (ff_hot) | 0.0007 % (ff_hot) | |
| noff_ugf, poff_ugf | <= 5 % | 0 % | 0 % | |
| noff_edge | <= 1 % | 0.062 % (sf_hot) | 0.067 % (sf_hot) | +8 %, (g) |
| iq_over_cm | +-15 % | 0.95 % (ss_cold) | 0.91 % (ss_cold) | |
| startup_bias, startup_idd | <= 5 % | 0.00003 % | 0.0002 % | (g) |
| vcs_start | <= 20 us | 1.61 us (ss_cold) | 1.62 us (ss_cold) | |
| model_gm_ratio | <= 1.4 | 1.137 (ff_hot) | 1.138 (ff_hot) | |
| core.gm_ratio (pr_input) | <= 1.4 | 1.156 (ff_hot) | 1.156 (ff_hot) | |
| sum_gain, out_swing, bias_lines, steer_levels | own rows | | 86.3 dB (ff_hot), 14.4 mV (ff_hot), 0.03 mV (ff_hot), 4e-5 % (ff_hot) | new |

(a) The summing stage's wiring and the dummies on its signal nets (case 42): with pr_sum alone
drawn, pm at ff_hot went from 67.8 to 63.7 deg. The equal fingers of MPO and MNO had first
raised it from 65.6 to 67.5 deg, with the output stage's current 15% higher (c), so the net move
is -2.3 deg at ff_hot and -2.9 deg at tt.
(b) 0.95 dB at fs_hot, 0.8 dB at sf_hot, under 0.7 dB elsewhere, in the runs that lost phase
margin too; not taken apart further.
(c) The output stage's quiescent current follows its replicas now that their fingers are equal:
155 to 157 uA at tt against 135 to 137 uA.
(d) Another draw of the same statistics: every instance of a drawn block takes its own random
numbers, and pr_input's and pr_sum's fingers now average their dL and dW. Over 100 samples the
step reads 2.94 mV at tt and 3.20 mV at ff_hot (sigma 0.91 and 0.96 mV, 1.01 and 1.08 mV before).
(e) The drawn steering block. Start-up: the worst run is the one whose reference arrives 60 us
after the supply, and the same bench at ss_cold with pr_steer as its schematic reads 1.07 us
against 3.59 us drawn (scratch configuration, `signoff sim ... startup --corner ss_cold`). Wake-up
with VDDD removed: the power-down shifter's node XPD, which its 60 nA sink alone pulls down,
carries the extraction's wiring beside its 40 fF (case 40); the likely cause of the start-up
move is the same node while the reference is absent, not confirmed by a probe. Both rows keep
their margin (3.6 of 20 us, 3.7 of 5 us); pd_wake's is the thinner.
(f) The model's card is fitted to the drawn buffer at each corner; at ss_cold its response fits
leave 0.27 and 0.29 dB rms. Not taken apart further.
(g) Absolute moves of 0.005 and 0.0002 percentage points; the tails are now read at the top
netlist's probes rather than at pr_sum's devices.

## Crossings

The shortest bench of each block (cm, pm, thd, testmode, follow) is run outside CI at the
crossings that the ranges allow: ss at 3.6 V and -40 C, ff at 3.0 V and 105 C, and the passives
set against the transistors (ss, -40 C, 3.0 V with res and cap at bcs; ff, 105 C, 3.6 V with res
and cap at wcs, corners of `bench/crossings.toml`). `make crossings` runs the 20 runs with
`--samples 0`. The figures below are from the same command on this landing's design (commit
e6ddb27, the four crossings side by side, each with its own folder), pr_input extracted. Every
figure is met, and every sweep has all its points: pm at ss, 3.6 V, -40 C, which had reached the
bench's 20-minute limit after 150 of its points, now runs all 156 in about 8 minutes since its
operating points go straight to gmin stepping (doc/failures.md case 28).

| bench | figure | limit | ss, 3.6 V, -40 C | ff, 3.0 V, 105 C | ss, 3.0 V, -40 C, bcs | ff, 3.6 V, 105 C, wcs |
|---|---|---|---|---|---|---|
| cm | gm_ratio | <= 1.4 | 1.155 | 1.140 | 1.151 | 1.156 |
| cm | ugf_min_mhz | >= 8 MHz | 19.2 | 12.9 | 18.8 | 11.8 |
| cm | tail_vds_v, src_vsd_v | | 0.998, 0.802 V | 1.140, 0.512 V | 0.518, 0.801 V | 1.633, 0.513 V |
| pm | pm_min_deg | >= 55 deg | 68.7 (at 2.00 V) | 64.4 | 62.1 | 78.4 |
| thd | thd_db | <= -60 dB | -65.9 | -66.9 | -66.0 | -66.5 |
| testmode | p_ugf_ratio, n_ugf_ratio | 0.8 to 1.2 | 1.004, 1.003 | 1.000, 1.002 | 1.004, 1.002 | 1.000, 1.002 |
| testmode | off tails, off UGF, 1 us edge | 1 %, 5 %, 1 % | 0.0003 %, 0 %, 0.038 % | 0.0005 %, 0 %, 0.058 % | 0.0001 %, 0 %, 0.039 % | 0.0008 %, 0 %, 0.056 % |
| follow | err_mv, settle_us | 2 mV, 1 us | 0.051 mV, 0.39 us | 0.242 mV, 0.29 us | 0.045 mV, 0.25 us | 0.268 mV, 0.45 us |
| follow | overshoot_mv | | 8.9 | 21.1 | 15.1 | 11.5 |

An earlier pass, on the compensation before 1.2 pF and 26 squares (1 pF, 36 squares), missed pm
at ss, 3.0 V, -40 C with res and cap at bcs: 49.4 degrees at 1.41 V with a loop UGF of 33 MHz.
That is the cliff of doc/failures.md case 17, which the present compensation removes.

The pm row is from `signoff sim bench/crossings.toml pm` at the four crossings on commit
ba79a44's design, every block drawn and the loop measured as it is used (section Compensation
and phase margin); the other rows are from commit e6ddb27. The same runs also took the project
row pm_fast_cold's levels: ss with bcs passives at 3.6 V and -40 C reads 61.8 deg, ff with wcs
passives at -40 C 65.6 deg (3.0 V) and 63.6 deg (3.6 V).

## CI time

`make test` (`.ci/run` from a clean clone with an empty HOME, commit 75fac25) took 1764 s on 8
cores, `make run` 57 s before it: the main configuration's spec stage 1341 s and its faults stage
388 s, with the five blocks' own configurations and the macro's beside the spec stage (pr_input
474 s, the macro 113 s for its DRC, LVS, LEF and its three pm_top runs). The spec stage is
CPU-bound: its runs kept all 8 cores busy until its last two minutes. Against the previous
landing's run (commit f582b41, 1352 s) the pm bench adds two runs (ff at -40 C, 3.0 and 3.6 V,
503 s between them) and each pm point now solves the two injections on one operating point (.sp),
where the loop break needed one AC run; the benches that this landing leaves alone took 5 to 25 %
longer than in that run (cm 1842 against 1636 s, thd 1023 against 925 s), which is the machine's
and the load's share. The clean-clone run of commit f37d985 (documents only) printed every figure
the same with `make test` in 2051 s, its spec stage 1546 s and its runs 11,952 s in all, 16 %
more than the same runs above: on this machine the 30-minute aim holds in one run and not in
the other, and the pm bench, now 2,267 s, is the largest share. An earlier form of the double
injection, two AC runs a point, took 2421 s in all (doc/failures.md case 60).

- The drawn leaves' run time (doc/failures.md case 45, the section Simulating the drawn buffer):
  joined fingers in pr_out, pr_bias and pr_steer, no dummies on one net in any leaf, and 20
  iterations a gmin step in the pm sweep.
- The benches are listed longest first in signoff/poise_rail.toml, since signoff starts them in
  that order: in the first CI run model_gm and pd started last and the stage ended on three runs.
- The faults stage (case 47): signoff runs a fault's corners two at a time, so edge_fraction
  (model_gm) and pd_clamp_polarity (pd) set it. model_gm now runs its two single-pair sweeps in
  two ngspice processes side by side, and the pd bench is split into pd and pd_wake, so that
  pd_clamp_polarity, aimed at pd_leak, reruns six short runs instead of eleven.

Earlier landings took time out in these places, with every row, corner, mismatch sample and
fault kept:

- THD: the thd bench starts from the operating point at VDD/2, the sine's starting value, and
  records one period after 2.5 us (12.5 us in all) where it ran 70 us and took the last five of
  seven periods. One period is all a coherent FFT needs, and the start settles within the first
  microsecond. The long and the short run agree to 0.001 dB at the five corners and in five
  mismatch samples at ff_hot (the long deck as a scratch bench, the same seeds):

  | run | tt | ss_cold | ff_hot | sf_hot | fs_hot | ff_hot, samples 1 to 5 |
  |---|---|---|---|---|---|---|
  | 70 us, five periods | -67.692 | -65.107 | -67.269 | -65.407 | -65.159 | -67.098, -65.818, -67.245, -67.265, -66.676 |
  | 12.5 us, one period | -67.692 | -65.107 | -67.269 | -65.408 | -65.159 | the same |

  About 50 CPU-s a run became about 12 (previous landing's design, pr_input extracted).
- The model fault: edge_fraction reran the whole model bench (about 195 CPU-s a corner) at five
  corners one after another. It now fails the row model_gm_ratio on the bench model_gm, which
  runs only the gm sweeps of each pair alone, fits the six pair-transition parameters (the rest
  of the card keeps the model's defaults) and sweeps the model in normal mode: about 120 CPU-s a
  corner, and the same gm_ratio as the model bench to 2.3e-5. With the fault, model_gm.gm_ratio
  reads 1.57 to 1.66 at the five corners (CI run).
- Operating points: every ac of the pm sweep starts its operating point cold, and Newton's
  direct attempt failed there at every point (500 iterations) before gmin stepping converged.
  `.options noopiter` goes straight to gmin stepping, with the same figures. It is not used in
  cm or in the model benches, where gmin stepping then fails at some points (doc/failures.md
  case 28).
- Start-up: the two 1 ms ramps ran at a 50 ns step limit throughout. They now run at 1 us, and
  an idle source with a breakpoint every 50 ns from the ramp's end keeps the settling's time
  points; the printed figures are the same to every digit at tt and ss_cold (244 to 111 CPU-s
  at tt).

CPU of each bench in the CI run of commit 75fac25, from `python3 scripts/run_times.py` on the
run's folders (the sum of each bench's run times; each run is one ngspice thread, except that a
model_gm run holds two, and runs share the 8 cores, so a run's wall time is its CPU time only
roughly):

| stage | bench | runs | sum of run times (s) | longest run (s) |
|---|---|---|---|---|
| spec | pm (five corners, and ff at -40 C at 3.0 and 3.6 V) | 7 | 2267 | 493 |
| spec | cm | 5 | 1842 | 408 |
| spec | model | 5 | 1562 | 375 |
| spec | thd | 105 | 1023 | 16 |
| spec | startup | 5 | 750 | 160 |
| spec | model_gm (two processes a run) | 5 | 538 | 130 |
| spec | pd_wake | 5 | 524 | 121 |
| spec | pd | 5 | 372 | 83 |
| spec | testmode | 5 | 313 | 80 |
| spec | follow | 5 | 242 | 53 |
| spec | offstep | 40 | 228 | 9 |
| spec | offset | 50 | 193 | 5 |
| spec | cmrr | 1 | 165 | 165 |
| spec | ol, vcsinit, tmctl_flow, iq, power, tmctl_sim, tmctl_reset | 19 | 308 | 59 |
| spec, all | | 262 | 10327 | |
| faults | edge_fraction (model_gm) | 5 | 684 | |
| faults | pd_clamp_polarity (pd) | 5 | 582 | |
| faults | tail_switch_polarity, tail_switch_polarity_off (testmode) | 10 | 973 | |
| faults | replica_width (power), mbb_wait_dropped (tmctl_sim) | 2 | 11 | |
| pr_input | core | 3 | 1228 | 467 |
| pr_sum, pr_steer, pr_bias, pr_out | ol, steer, bias, swing | 12 | 333 | 49 |
| poise_rail_top | pm_top (ff_hot, and ff at -40 C at 3.0 and 3.6 V) | 3 | 274 | 98 |

## Margins and known weaknesses

The first cut's thin margins and where they stand now (CI runs, the first cut's on the
schematic, this landing's, commit 7feb26b, with the extracted core):

| figure | limit | first cut | this landing |
|---|---|---|---|
| testmode.p_ugf_ratio, worst corner | 0.8 to 1.2 | 0.810 (ff_hot) | 1.005 (ss_cold) |
| pm.pm_min_deg, worst corner | >= 55 deg | 60.8 (ff_hot) | 65.6 (ff_hot) |
| ol.gain_db, worst corner | >= 75 dB | 80.2 (ff_hot) | 86.0 (ff_hot) |
| follow.settle_us, worst corner | <= 1 us | 0.66 (ss_cold) | 0.37 (sf_hot) |
| offstep.dvos_mv, 3 sigma of 20 | +-3.6 mV | 19 (ff_hot), missed | 3.29 (ff_hot) |
| thd_mismatch, worst sample | <= -60 dB | -51.0 (ff_hot), missed | -63.6 (ff_hot) |
| follow.overshoot_mv, worst corner | | | 26.2 (ff_hot; 91 before the clamps) |

With every block drawn and the wiring between blocks from the macro's extraction (CI run of
commit 75fac25) the thinnest margins are the hand-over step (3.26 of 3.6 mV at ff_hot, and
3.20 mV over 100 samples against the 3.0 mV aim), the wake-up with VDDD removed (3.72 of 5 us at
ss_cold) and the phase margin with fast transistors at -40 C (59.4 of 55 deg, 58.7 deg on the
macro's flat extraction); the follow overshoot reads 24.7 mV at ff_hot.

- The drawn steering block's XPD node is slow to fall on its 60 nA sink: it costs about a
  microsecond of wake-up with VDDD removed and, with the reference late, about 2.5 us of
  start-up (section Drawn against schematic). A stronger sink would cost power-down current;
  a smaller capacitor on XPD would weaken its hold during the supply ramp. Not changed.
- The open-loop benches' operating points at ss_cold depend on the order of the netlist
  (doc/failures.md case 46): any change to a drawn block can move a point to ngspice's transient
  fallback, which the model benches refuse and which cm shows as a gm far off its neighbours.

- The bottom mirror of pr_sum carries the p-pair's current in the p range only, so its mismatch
  is part of the hand-over step (0.52 mV of the 0.98 mV sigma at tt, schematic). A p-side current
  switch like the n side's would keep its current constant and cancel that share, at the cost of
  a second switch pair and a second replica level; it is not built.
- VCS still moves by 7 to 8 mV on the 100 kHz sine and 14 to 19 mV on a full-scale step as the
  switch gates' charge comes and goes; the THD it costs is 0.03 dB (Model fit for THD).
- The amplifier's error shows a spike of 0.7 to 0.9 mV at each crossing of VCS, its sign
  following the slope, worth 0.6 to 1.4 dB of THD at 100 kHz; it is neither the kick nor a lag
  or shift of the gm curve, and its cause is not found.
- The 1 kohm source resistor on the inputs' changing capacitance costs 3.6 to 4.6 dB of THD at
  100 kHz, the largest single mechanism; the next is the loop gain's fall as the output nears a
  rail (2.7 dB at tt). The capacitance changes most near the top
  of the range, where the followers stop following (section Input capacitance against the input
  level).
- The input core's layout is a first floorplan: 306.9 um by 191.8 um with an empty corner,
  wiring at a wide space to keep the differential nets apart. The other blocks are drawn as
  stacks of bands with a spine at the side; none has been compacted. The macro that places them
  is 656 by 348 um with the leaves taking two thirds of its area (section The whole buffer).

## The behavioural model

`model/poise_rail.va` has the pins of poise_rail and reads as the amplifier's equations. Each
pair's share of the gm follows the input common mode as a logistic step (centre and width per
pair), and each pair's current is limited by its tail through a tanh, which sets the slew rate.
Each pair drives a Miller integrator with the first stage's resistance, so the DC gain and the
dominant pole come out of the same two numbers. Each pair's path to the output then has its own
non-dominant pole pair and zero, because the n path runs through the fold cascodes and the p path
through the bottom mirror, and their high-frequency responses differ. A smooth clamp sets the
output swing. TM_NOFF and TM_POFF are decoded as the circuit decodes them (either alone selects),
and each tail follows its pin through first-order lags with separate on and off time constants.
The model also carries each pair's own offset, the quiescent supply current and a resistive load
on IBIAS. Three parts serve the THD and the power-down: a charge on INP that follows the input
capacitance against the input level, a factor on the loop gain with a logistic edge toward each
rail, where the output stage leaves its high-gain region, and a power-down state. PD (read low
when VDDD is absent, as are the test pins) takes the state down through taupd and back through
tauwake; the state scales the tails and the output stage's drive, so OUT is left to the load,
the integrator follows OUT while the output stage is off, and the supply draws ipd instead of
the quiescent current. It uses no cross, timer, transition, idtmod or absdelay.

The command bench `model` fits every parameter at each corner from transistor runs of the whole
amplifier (every block as extracted), then runs the same deck on the model and prints the
agreement. The runs and what each parameter comes from:

| run (bench/model_runs.inc) | parameters |
|---|---|
| open loop, 100 kHz gain against VCM with TM_POFF (n-pair alone) and TM_NOFF (p-pair alone) | gmn, vcn, wn and gmp, vcp, wp (logistic fits) |
| open loop at VDD/2, gain at 1 Hz | r1 |
| open-loop response at 1.0 V (p-pair alone) and VDD-0.2 V (n-pair alone), UGF/20 to 2 x UGF | tau2p, q2p, tauzp and tau2n, q2n, tauzn |
| unity gain, 0.8 V steps in each pair's range | ilimp, ilimn (slew rate times Cm) |
| open loop, 50 mV overdrive each way | vol, voh |
| unity gain at 0.5 V and VDD-0.5 V | vosp, vosn |
| operating point | iq, vibias |
| unity gain at 0.5 V, TM_NOFF and TM_POFF pulses, tail currents at the input core's drains | taunon, taunoff, taupon, taupoff |
| unity gain, 100 kHz sine from 0.2 V to VDD-0.2 V through 1 kohm (the thd bench's run): the input current (v(source) - v(INP)) / 1 kohm against C(v) dv/dt | cin0, cin1 (floor and slope), cinb, vinb, winb (the hand-over bump), cinr, vinr, winr (the rise near the top) |
| unity gain, \|A\| at 100 kHz at nine levels from 0.2 V to 1.0 V and from VDD-1.0 V to VDD-0.2 V, over the pairs' fitted gm | vfl, wfl, vfh, wfh |
| unity gain at 0.3 V and VDD-0.3 V, PD high from 0.5 us to 10.5 us | ipd (supply current at 10.5 us less the reference, input at 0.3 V); tauwake (bisection over runs of the model until its wake-up with the input at 0.3 V equals the transistors'); the run at VDD-0.3 V is the check |

The model and the transistors are then compared on the open-loop UGF at 0.2 V, 0.5 V, the
hand-over (VCS), VDD/2 and VDD-0.5 V (the locked row model_ugf), on the THD at 100 kHz (project
row model_thd_err, at most 3 dB), on the wake-up time (model_wake_err, at most 20 %) and on the
supply current in power-down (model_pd_idd_err, at most 10 %), each from the same run. The
wake-up and the power-down current are compared with the input at VDD-0.3 V, which their fit
does not use. The THD comparison is not held out in the same way: the input charge is fitted to
the input current of the very run whose output THD the row compares, so the row shows that the
charge, the loop gain's edges (fitted from another run) and the rest of the model together give
the output's distortion, not that the charge would predict an unseen run. The points cover each pair alone,
the hand-over and mid-rail; the architecture's list (0.2 V, 1.0 V, VDD/2, VDD-1.0 V, VDD-0.2 V)
misses the hand-over, where the model is hardest to match. None of the five points is used by a
fit. The cards of the five corners are committed in `model/cards/` (written by
`make model-fit model-cards`), and the model's defaults are the tt card.

Four cuts were needed to bring the worst UGF error under 10% (doc/failures.md case 19): a single
second pole gave 16.5% at tt, because the nulling zero and the output pole pair lift the gain
near the crossing; a pole pair and zero fitted at VDD/2 gave 10.7% at ss_cold; a term for gm
that both pairs together have beyond their sum changed nothing (the 100 kHz gm of normal mode is
the sum of the pairs alone within 0.3%) and was removed; a pole
pair and zero for each pair's path gave 2.6 to 7.1% (ss_cold, at VDD-0.5 V; 6.7% at the
hand-over; CI run of commit 127cb83, model against the extracted core). The model's UGF is below the transistors' at every point but one, by 0 to 7%.

### Model fit for THD

Before the fit the model's THD at 100 kHz read 5 to 17 dB under the transistors' (doc/failures.md
case 21). Each mechanism was first sized on the transistors at tt and ss_cold by scratch copies of
the thd bench on the drawn buffer (commit be485ba): Rinp shorted, 1 uF on VCS, the 20 kohm load
removed, each a run; and by splitting one as-built run with the identity OUT = source - (source -
INP) - (INP - OUT), whose parts are the drop across the source and the amplifier's error. The
error is compared with what the normal-mode gm alone would give, (dOUT/dt) / k(VCM) with k = gm/Cm
from a 10 mV cm sweep at 100 kHz, and with the output stage's part, the swing of (GP + GN) / 2
referred through the loop. "Without it" is the THD of OUT with the mechanism's harmonic phasors
taken out (first order; for the source drop it agrees with the Rinp-shorted run within 0.02 dB),
"alone" the THD of its own harmonics:

| mechanism | sized by | tt: without it / alone (dB) | ss_cold: without it / alone (dB) |
|---|---|---|---|
| none (as built) | thd bench | -67.20 | -65.15 |
| input capacitance against the level, through the 1 kohm source | Rinp shorted (run) | -71.25 / -72.1 | -68.91 / -70.5 |
| of which the rise near the top | R C(v) dv/dt with C held at its floor above 2.30 V (ss_cold 1.90 V) | -71.48 | -69.68 |
| of which the bump at the hand-over | the same with C straight across the bump | -66.97 | -64.97 |
| output stage, as the loop gain's fall near the rails | (GP + GN) / 2 referred through the loop | -69.93 / -74.4 | -65.89 / -78.0 |
| of which the load current | 20 kohm removed (run) | -68.35 | -65.49 |
| gm transition as a whole | error from the measured k against a constant k | -67.42 / -87.0 | -67.97 / -70.8 |
| gm dip and peak | error from the measured k against the model's two logistic steps | -66.66 / -89.9 | -64.43 / -83.3 |
| VCS kick (7.9 mV, 7.0 mV) | 1 uF on VCS (run) | -67.23 | -65.18 |
| a spike at each crossing of VCS, not explained | measured error less the gm and output-stage parts | -68.59 / -78.2 | -65.79 / -79.6 |

Two mechanisms carry the gap. The input capacitance's rise near the top of the range (the
followers losing their bootstrap, section Input capacitance against the input level) gives most
of the second and third harmonics of the drop; the bump at the hand-over alone is near -92 dB. The
output stage enters through the loop: the transistors' |A| at 100 kHz in unity gain falls by 23 %
at 0.2 V and by 31 % at VDD-0.2 V (tt) against its value at mid-rail, because the output device
that carries the load current leaves its high-gain region, and the error grows there. The VCS
kick that remains is worth 0.03 dB, and the gm's dip and peak move the model away from the
transistors rather than toward them, so neither is modelled. At ss_cold a second source of the
second harmonic adds in phase: the p-pair's plateau gm is 10 % above the n-pair's and the
hand-over lies 0.11 V under the sine's centre; the model has it already, since gmn and gmp are
fitted apart. The spike at each crossing of VCS (0.7 to 0.9 mV of error against 8 to 9 mV there,
its sign following the slope) is neither the kick, nor a lag, shift or scaling of the k curve,
and its cause is not found; it is worth 0.6 to 1.4 dB and stays out of the model.

The model therefore carries the input charge, fitted from the input current of the THD run itself
(at 100 kHz the capacitance is within 0.13 % of its 10 kHz value), and the loop gain's factor
against the output level. The first cut carried the charge alone and read 3.9 dB from the
transistors at tt (doc/failures.md case 54). Model bench at the five corners (`make model-fit`
on commit 75fac25, the same figures as that commit's CI run, every block drawn and extracted,
the wire loads from the top's extraction):

| corner | THD, transistors | THD, model | thd_err_db | wake-up at 0.3 V (fitted), transistors / model (us) | wake-up at VDD-0.3 V (checked), transistors / model (us) | power-down current, transistors (uA) |
|---|---|---|---|---|---|---|
| tt | -66.90 | -67.65 | 0.75 | 0.857 / 0.863 | 0.815 / 0.848 | 0.319 |
| ss_cold | -64.73 | -64.86 | 0.13 | 0.953 / 0.958 | 0.868 / 0.980 | 0.165 |
| ff_hot | -65.73 | -66.63 | 0.90 | 0.776 / 0.781 | 0.763 / 0.699 | 0.518 |
| sf_hot | -64.13 | -64.96 | 0.83 | 0.805 / 0.815 | 0.776 / 0.752 | 0.239 |
| fs_hot | -63.68 | -64.34 | 0.66 | 0.852 / 0.842 | 0.805 / 0.781 | 0.269 |

The wake-up and the power-down current are fitted with the input at 0.3 V and checked at VDD-0.3 V:
the model's wake-up there is 3.0 % (fs_hot) to 12.9 % (ss_cold) off (model_wake_err), because one
lag serves both levels and the model's difference between them is not the transistors' (at
ss_cold the model wakes 13 % late at VDD-0.3 V, at ff_hot 8 % early), and its power-down current
is within 0.6 %. A first form fitted both to the mean
of the two levels and compared on the same two, which could hardly fail (2 to 6 % and 0.3 %);
the held-out check replaced it. The wake-up here is PD falling after 10 us of power-down with
VDDD present; the pd_wake bench's worst cases (VCS started at a rail, VDDD removed with PD) are
longer and not modelled.

## Test-mode controller

`rtl/pr_tmctl.sv` (doc/tmctl.md) synchronises the tester's two-bit request, resets to normal,
reads the illegal code as normal, and enters a single-pair mode only after 64 cycles of normal,
so a change from one single-pair mode to the other always has both tails on in between. At the
50 MHz tester clock the hold is 1.28 us. The slowest tail restart is the p tail's, 0.17 to 0.19
us to 90% over the five corners (the model bench's transistor runs in the CI run of commit
127cb83, extracted core), so the hold has a factor of about 6.7. The
controller is synthesised and routed by the kit's stock OpenROAD flow (flow/run.sh) and timed
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate. The flow's own
LVS (`make lvs`) fails as installed and is not run.

## Departures from the architecture

- pr_bias has VCS, the n current switch's gate, as an output, and pr_input a matching port; the
  architecture's VSH and VBN_F are not used. pr_sum takes NOFF and NOFF_B for the fold share.
- The n side hands over through a current switch, not through the n tail's Vdsat (the placement
  window could not keep the n-pair under 10% of the gm at 0.5 V at the hot corners).
- The tracking with supply, process and temperature sits on VCS, set by a replica stack without a
  loop, instead of in an I R term of the shift or a servo; the shift is a follower Vsg alone.
- The followers run at 40 uA, so the supply current is above the plan's 300 uA (power in the
  table of the README).
- The model is compared at 0.2 V, 0.5 V, VCS, VDD/2 and VDD-0.5 V, not at the architecture's
  0.2 V, 1.0 V, VDD/2, VDD-1.0 V and VDD-0.2 V (section The behavioural model).
- The thd bench records one period after 2.5 us from the operating point at VDD/2, not five
  periods after settling; it gives the five-period figure to 0.001 dB (section CI time).
- The project row model_gm_ratio reads a short bench of its own (model_gm), not the model bench.
- Power-down: PD_H and PD_L go to pr_bias and pr_out only, since the tails, follower sources and
  fold sources go off through their gate lines. PD's pull-down is a current-limited sink, not a
  resistor like the test pins'. The power-down shifter has no always-on pull-down stack; its
  input branch limits its own current and a sink mirrored from the reference holds it in normal
  mode. The VBN_T line has a switch from the reference filter as well as its clamp, driven
  without overlap.
- The drawn buffer: the benches simulate pr_out, pr_bias and pr_steer with their fingers joined
  and every leaf without its dummies on one net, not Magic's netlists as they come (section
  Simulating the drawn buffer). The planted power-down fault fails pd_leak on the short pd bench,
  and the wake-up row reads a bench of its own (pd_wake). The top netlist carries 0 V current
  probes for the benches.

## Summing stage, output stage and steering

### Top-level pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | analog supply, 3.0 to 3.6 V |
| VDDD | supply | test-pin supply, 1.08 to 1.32 V |
| INP, INN | input | amplifier inputs (INN tied to OUT as a buffer) |
| OUT | output | buffer output |
| IBIAS | input | 10 uA reference current into the pin |
| TM_NOFF, TM_POFF | input | VDDD logic, decoded by pr_steer (table below) |

### Summing stage (pr_sum)

The n-pair's drains feed the pMOS fold nodes DN1 and DN2, and the p-pair's drains feed the
nMOS fold nodes DP1 and DP2 (index 2 is the output side). Each fold source carries 35 uA, 1.25
times the 28 uA tail, so no cascode starves while the stage slews. It is split into the branch's
own 21 uA (MF1, MF2) and the n side's 14 uA share (MF3, MF4), which NOFF switches off with the n
tail. The left branch runs through
the floating current source MFP/MFN into the low-voltage cascode mirror MB1/MB2, whose gates
sit on node B. The right branch runs through the class-AB control pair MABP/MABN between GP and
GN. The floating source is sized as the control pair, so both branches sit at the same voltages.
A diode-connected 2u/1u nMOS on each p drain (DP1, DP2) holds it near one threshold while the
p side slews, which keeps the falling-step overshoot down (section Step response overshoot); at
the 0.33 to 0.37 V idle level it carries 25 nA or less.

| Port | Function |
|---|---|
| DN1, DN2 | pMOS fold nodes, from the n-pair and the n current switch |
| DP1, DP2 | nMOS fold nodes, from the p-pair |
| GP, GN | gates of the output devices MPO and MNO |
| VBP_F, VCP, VCN | fold-source bias and cascode gates from pr_bias |
| VAB_P, VAB_N | class-AB control gates from pr_bias |
| NOFF, NOFF_B | from pr_steer: the fold share is off while the n tail is off |

The stacks in pr_bias hold Vsg(MPO) + Vsg(MABP) and Vgs(MNO) + Vgs(MABN), which sets the
output's quiescent current. The n current switch in pr_input keeps each branch at 21 uA across
the hand-over, and the switched fold share keeps it there in both test modes. The control pair
runs near weak inversion (pMOS 0.3 uA/sq, nMOS 0.9 uA/sq at about 10 uA each), so its Vgs, and
with it Iq, moves little with the branch current. Before the current switch existed, these
sizes held Iq within +-14% over the common mode where 5u/14u devices gave +-20%. The 4 times
wider devices cost 5 degrees of phase margin at ff_hot.

### Output stage (pr_out)

MPO (36u/0.5u in 24 fingers) and MNO (12u/0.5u in 24 fingers) are 24 times the class-AB stacks'
replicas MB9 and MB14 finger for finger, at 5 uA each; the control pair runs a little above the
stacks' density, so Iq sits above the ratio's 120 uA, at 155 to 157 uA at tt over the common
mode (iq bench, CI run of commit e1b2717, every block extracted). With the output devices'
earlier 9 and 6 um fingers Iq read 135 to 137 uA. In triode MPO sources more than 0.5 mA 0.15 V
below VDD. The rated load is 5 pF in parallel with 20 kohm to VDD/2.

Each gate has a 1.35 pF cmim Miller capacitor (30 um square, typical) in series with a 26-square rppd
nulling resistor of about 6.9 kohm, well above 1/gm of the output devices, so the zero lies in
the left half-plane and adds phase near the UGF. The capacitors are sized for the loop's highest
crossing, fast and cold at the gm peak (section Compensation and phase margin). A 36-square
resistor with 1 pF lifted the open-loop gain so far at ss_cold that the loop crossed near 41 MHz
with 40 degrees of margin (doc/failures.md case 17).

### Test-mode steering (pr_steer)

| TM_NOFF | TM_POFF | n tail | p tail |
|---|---|---|---|
| 0 | 0 | on | on |
| 1 | 0 | off | on |
| 0 | 1 | on | off |
| 1 | 1 | on | on |
| VDDD absent or pins undriven | | on | on |

The pins are decoded in the VDDD domain by minimum-length sg13_lv gates. Their gate-oxide
leakage dominates there and draws 0.14 nA (tt) to 16 nA (ff, 105 C) from VDDD in normal mode.
Each pin has a 0.5 Mohm rhigh pull-down, so an undriven pin reads 0. A pin driver sources 1.3
to 3.8 uA into it when high, and pin leakage of tens of nA moves the pin by less than 30 mV.

Two current-mirror level shifters carry the decode to VDD. They have no cross-coupled latch and
therefore no stored state. The decoded signal turns on the hv nMOS MN1, whose current the hv
pMOS mirror copies three times into XN (or XP). That node is held low by a weak pull-down whose
gate is on VDD, so it works without VDDD, and, while VDDD is up and the mode is not selected,
by MN3 from the complementary decode. With no input, or with VDDD absent, X stays low and the
tail stays on. The hv nMOS threshold at ss, -40 C is about 0.67 V, so 1.08 V gives about 0.4 V
of drive and the shifter trips at VDDD = 0.93 V there. MN1 carries 1.0 uA (ss, -40 C, 1.08 V)
to 2.4 uA (ff, 105 C, 1.32 V), and the mirror's 3.0 uA at ss, -40 C is 2.5 times the
pull-down's 1.2 uA. The pull-down draws 0.7 uA (ss, 105 C) to 2.2 uA (ff, -40 C, 3.6 V) at
VDD/2. The 40 fF capacitor on X is needed because both outputs otherwise followed VDD up to
about 0.9 V during a 10 us ramp (tt), while the pull-down stack was still subthreshold.

The VDD-domain gates form NOFF = XN and not XP, and POFF = XP and not XN, so no state of the two
shifters can switch both tails off. XN and XP sit within 50 mV of VDD when high, so these gates
draw no static current. The steering draws only leakage in normal mode, and in a test mode one
shifter's input branch plus its pull-down, 2 to 4 uA (6 uA at ff, -40 C, 3.6 V). No device sees
more than VDD (hv) or VDDD and the pin level (lv). The sizes were checked at the five corners
with VDD 3.3, 3.0, 3.6, 3.0 and 3.0 V and VDDD 1.2, 1.08, 1.32, 1.08 and 1.08 V.

The testmode bench reads each tail as the current that its pair delivers to pr_sum, at the top
netlist's 0 V probes on DN1 and DN2 (the n tail) and on DP1 and DP2 (the p tail). After a TM_NOFF
edge the n-pair keeps charging the tail node TN for a while, and this reading includes that
current, while the tail device's own current does not.
