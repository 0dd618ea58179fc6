# Poise-Rail design notes (first cut)

All figures here are from ngspice 45 runs of the hand-written schematics (no layout yet) with the
IHP SG13G2 models; each names the run that made it. "Run 1" is `signoff run
signoff/poise_rail.toml` of the first cut (five locked corners), as in the README's table.

## Device data before sizing

`scripts/devsweep.py` (written to `docs/devices.md`; `make devices`) sweeps sg13_hv nMOS and pMOS at
the five locked corners. Constant-current thresholds (W 40u, L 1u): nMOS 0.601 V at tt, 0.702 V
ss_cold, 0.474 V ff_hot; pMOS 0.676, 0.801, 0.524 V. Between ss_cold and ff_hot, Vth_n + Vth_p
moves by 0.5 V, and VDD by 0.6 V: the required shift moves by about 1.1 V. Its first-order
estimate at the full-current edges (devices.md) was 0.83 V at ss_cold 3.0 V and 1.74 V at ff_hot
3.6 V, with a follower floor (Vsg at 8 uA) of 0.77 V and 0.49 V.

## The shifter: tracking form chosen, and the numbers

Form: the plan's I R form. Each follower (MS1, MS2: pMOS W 40u L 0.5u, weak inversion) runs at a fixed 4 uA (MS5, MS6) plus the tracking
current It; It flows from MS3/MS4 through a 145 kohm rhigh resistor from the p gate down to the
follower's source, so

    V(p gate) = V(in) + Vsg(follower) + It * R.

It comes from a servo in pr_bias: a half-scale replica of the shifter (same follower, resistor,
sources) has its follower gate on VB, the n-pair's edge from a replica stack, and a small OTA sets
VSH (the gate of every It source) so that the replica's p gate sits on VA, the p-pair's edge gate
level from a second replica stack. It runs down to zero, so the floor is the follower's Vsg.
Chosen because it keeps the follower at a fixed, weak-inversion operating point (the replica-forced
follower starves at ss_cold, design review R1) and puts all of the tracking in one term that a
replica can set exactly at every corner and supply.

Alignment target: the plan aligned the full-current edges, the second review (doc/design_review.rst,
case 2) the half-current points. Both leave a gm peak here, because the pairs are in moderate
inversion (gm grows as about I^0.7): aligning half-current points gave gm_ratio 1.48 at tt. The
replicas therefore sit where each tail carries 0.35 of its current, where each pair gives about
half of its plateau gm (0.29 left a dip at ss_cold and sf_hot, 0.40 a peak of 1.24 at ss_cold).

Shifter figures printed by the cm bench (run 1 data; `cm` prints shift_req_v, shift_v, floor_v,
ifol_ua, fol_gain):

| corner | required shift VA - VB | actual shift at VCM = VB | follower Vsg (floor) | I R part | follower current | follower gain at 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold, 3.0 V | 1.468 V | 1.469 V | 0.766 V | 0.70 V | 7.3 uA | 0.994 |
| tt, 3.3 V | 1.996 V | 1.996 V | 0.673 V | 1.32 V | 12.7 uA | 0.991 |
| ff_hot, 3.6 V | 2.571 V | 2.571 V | 0.582 V | 1.99 V | 24.5 uA | 0.984 |

The required shift at ss_cold stays 0.70 V above the follower floor (the rule asks for 0.1 V).

Tracking with supply (`make tracking`: `signoff sim signoff/poise_rail.toml cm --corner tt --at
vdd=3.0|3.3|3.6`, run once, schematic):

| VDD | shift | gm_ratio | ugf_min |
|---|---|---|---|
| 3.0 V | 1.698 V | 1.099 | 14.13 MHz |
| 3.3 V | 1.996 V | 1.101 | 14.33 MHz |
| 3.6 V | 2.294 V | 1.117 | 14.52 MHz |

The shift moves 0.298 V for each 0.3 V of supply: one for one, as the technique needs.

The bypass capacitor CB (1 pF across R) makes the p gate follow the input at high frequency; it
leaves a pole-zero doublet near 1 MHz with a spacing of about 15%, not the plan's "above UGF/3
with < 5%": meeting both at the shifter's current needs R * CB of 30 ns with CB 20 x the gate
capacitance, i.e. R of about 16 kohm and It of 80 uA. The doublet's settling tail and the
recovery of CB after a high common mode (where MS3 and MS5 leave saturation and the shift
collapses) set the follow bench's settling: 3 pF gave 2.3 us, 1 pF 0.69 us at tt (docs/failures.md).

## Blocks and sizes (reasons are beside each device in netlist/)

- pr_input: n-pair 40u/1u (14 uA each, 0.35 uA/sq), n tail 28 uA at Vov 0.17 V; p-pair 72u/0.5u
  (W/L 144, so its gm times the follower gain matches the n plateau at tt), p tail 56u/2u;
  tail switches are transmission gates on the tail gates with a pull-down / pull-up, so no switch
  sits in series with a tail.
- pr_bias: 10 uA reference diode; 5 uA line diodes for VBP_T, VBP_F, VCP, VCN; class-AB stacks
  (1/20 replicas of the output devices); the two edge replicas and the half-scale shifter replica;
  the shift servo (4 uA, 1 pF compensation). There is no self-biased loop apart from the servo,
  which has one stable state (argued in the netlist's header), so no start-up circuit is needed:
  the start-up bench shows the buffer within 1 mV of its input 0.67 to 1.32 us after the ramp.
- pr_sum: fold sources 35 uA (1.25 x the tail), pMOS and nMOS cascodes, floating current source
  and class-AB control pair of the same sizes, low-voltage cascode bottom mirror.
- pr_out: MPO 30u/0.5u, MNO 10u/0.5u at 100 uA quiescent; 1 pF Miller capacitor on each gate with
  a 5 kohm rppd nulling resistor (the zero is moved into the left half-plane; in the scratch open-loop sweep at tt the phase
  at the UGF improved from 57 to 69 deg of margin).
- pr_steer: lv decode in the VDDD domain, two current-mirror level shifters whose no-input state is
  "tail on", VDD-domain gates that can never switch both tails off (details in the netlist).

Current at tt: 262 uA from VDD (0.864 mW with the reference). The shifter draws about 2 x 12.7 uA
at tt, above the plan's 2 x 8 uA, because It was doubled to halve R (settling).

## Known weaknesses of this cut (also in signoff/pending)

- testmode_p at ff_hot and fs_hot (0.716 against 0.8): the n-pair turns on in weak inversion from
  about 0.4 V at the hot corners, so at 0.5 V it carries about 28% of the gm in normal mode. The
  placement window of the plan (n-pair < 10% of the gm at 0.5 V) is not met at the hot corners.
- Random hand-over step (offstep.dvos_mv): sigma 12.6 mV at tt. Both sides' I R drops (1.3 V at tt)
  and the followers' Vsg add to the p-pair's offset but not to the n-pair's; see docs/failures.md.
- Not built: layout, Verilog-A model, test-mode controller (signoff/pending).
