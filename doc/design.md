# Poise-Rail design notes (first cut)

All figures here are from ngspice 45 runs of the hand-written schematics (no layout yet) with the
IHP SG13G2 models; each names the run that made it. "The CI run" is `make test` (pytest, then
`signoff run signoff/poise_rail.toml`, five locked corners) of this landing, run once from a clean
clone with an empty HOME on 2026-12-25; the README's table comes from it. Other runs are
`signoff sim` of one bench at one corner, or scratch decks, as named in doc/failures.md.

## Device data before sizing

`scripts/devsweep.py` (writes `doc/devices.md`; `make devices`) sweeps sg13_hv nMOS and pMOS at
the five locked corners. Constant-current thresholds (W 40u, L 1u): nMOS 0.601 V at tt, 0.702 V
ss_cold, 0.474 V ff_hot; pMOS 0.676, 0.801, 0.524 V. Between ss_cold and ff_hot, Vth_n + Vth_p
moves by 0.5 V and VDD by 0.6 V, so the required shift moves by about 1.1 V. The first-order
estimate at the full-current edges (devices.md) was 0.83 V at ss_cold 3.0 V and 1.74 V at ff_hot
3.6 V, with a follower floor (Vsg at 8 uA) of 0.77 V and 0.49 V.

## Where the two pairs hand over

- **n side: a current switch.** The n-pair shares its tail with MCS1/MCS2 (together the size of
  the pair), whose gate VCS sits at the n-pair's full-current edge (Vgs at the pair's density
  plus 0.3 V). Below VCS the switch takes the tail's current: the n-pair turns off like a
  differential pair, within a few nUT, instead of through the tail's slow triode region, which at
  the hot corners left it carrying 28% of the gm at 0.5 V (test mode p failed; doc/failures.md
  case 6). The switch's drains split onto both fold nodes, so the fold branches, the class-AB
  control current and the output's quiescent current do not move across the hand-over (Iq within
  +-1.4% over VCM, CI run, iq bench).
- **p side: the four-transistor level shifter (the technique).** Each follower (MS1, MS2: pMOS
  80u/0.5u in weak inversion, well on its source) runs at a fixed 4 uA (MS5, MS6) plus the tracking
  current It; It flows from MS3/MS4 through a 54 kohm rhigh from the p gate down to the follower's
  source:

      V(p gate) = V(in) + Vsg(follower) + It * R.

  It comes from a servo in pr_bias: a half-scale replica of the shifter has its follower gate on
  VB (a copy of VCS), and a small OTA sets VSH (the gate of every It source) so that the replica's
  p gate sits on VA, the p-pair's edge from a replica stack (p tail in triode carrying 0.35 of its
  current, where the p-pair, in moderate inversion, gives about half of its plateau gm). It can
  run down to zero, so the floor is the follower's Vsg. This form keeps the follower at a fixed,
  weak-inversion operating point (the replica-forced follower starves at ss_cold, design review
  R1) and puts all of the tracking in one term that the replica sets exactly at every corner and
  supply.

Alignment: aligning the full-current edges (the plan) or the half-current points (the second
review) leaves a gm peak, because the pairs are in moderate inversion: half-current alignment gave
gm_ratio 1.48 at tt. With the switch on the n side and the p replica at 0.35 of the tail current,
gm_ratio is 1.11 to 1.20 over the five corners (CI run; `doc/gm_vcm.png`). A p replica at 0.30
gave 1.10 to 1.17 in single-bench runs; not taken into this cut, because it moves the hand-over
and was not run against the other rows.

Shifter figures printed by the cm bench (CI run; shift_req_v, shift_v, floor_v, ifol_ua, fol_gain):

| corner | required shift VA - VB | actual shift at VCM = VB | follower Vsg (floor) | I R part | follower current | follower gain at 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold, 3.0 V | 0.853 V | 0.854 V | 0.726 V | 0.13 V | 6.4 uA | 0.996 |
| tt, 3.3 V | 1.568 V | 1.569 V | 0.659 V | 0.91 V | 21.2 uA | 0.994 |
| ff_hot, 3.6 V | 2.301 V | 2.301 V | 0.561 V | 1.74 V | 39.8 uA | 0.989 |
| sf_hot, 3.0 V | 1.424 V | 1.425 V | 0.530 V | 0.90 V | 19.1 uA | 0.993 |
| fs_hot, 3.0 V | 1.406 V | 1.408 V | 0.585 V | 0.82 V | 17.9 uA | 0.993 |

At ss_cold 3.0 V the required shift stays 0.13 V above the follower floor (the rule asks for
0.1 V). At ff_hot the tracking current is large (about 36 uA a side): the resistor had to come
down to 54 kohm for settling (below), and It * R must still reach 1.7 V there.

Tracking with supply (`make tracking`: `signoff sim signoff/poise_rail.toml cm --corner tt --at
vdd=3.0|3.3|3.6`, run once on this landing's design, schematic):

| VDD | shift | gm_ratio | ugf_min |
|---|---|---|---|
| 3.0 V | 1.275 V | 1.158 | 15.32 MHz |
| 3.3 V | 1.569 V | 1.165 | 15.50 MHz |
| 3.6 V | 1.863 V | 1.171 | 15.66 MHz |

The shift moves 0.294 V for each 0.3 V of supply: one for one, as the technique needs (the
first cut's design before the current switch gave 1.698, 1.996, 2.294 V).

The bypass capacitor CB (1.5 pF across R) makes the p gate follow the input at high frequency;
it leaves a pole-zero doublet near 2 MHz with a spacing of about 10%, not the plan's "above
UGF/3 with < 5%" (that needs R * CB of 30 ns with CB 20 x the gate capacitance: It of about
80 uA a side). The doublet's tail sets the follow bench's settling (doc/failures.md cases 5, 10):
0.37 to 0.66 us over the corners (CI run).

## Blocks and sizes (reasons are beside each device in netlist/)

- pr_input: n-pair 40u/1u (14 uA each), current switch 2 x 40u/1u, n tail 28 uA at Vov 0.17 V;
  p-pair 58u/0.4u (W/L 145, so its gm times the follower gain matches the n plateau at tt), p tail
  56u/2u; tail switches are transmission gates on the tail gates with a pull-down / pull-up, so
  no switch sits in series with a tail.
- pr_bias: 10 uA reference diode; 5 uA line diodes for VBP_T, VBP_F, VCP, VCN; class-AB stacks
  (1/20 replicas of the output devices); VCS and its copy VB; the p edge replica and the
  half-scale shifter replica; the shift servo (4 uA, 1 pF compensation). About 62 uA, above the
  plan's 60 uA. There is no self-biased loop apart from the servo, which has one stable state (or
  It = 0 where the floor is reached), so there is no start-up circuit; the start-up bench shows the
  buffer within 1 mV of its input 0.52 to 0.65 us after the ramp or the reference (CI run).
- pr_sum: fold sources 35 uA (1.25 x the tail), pMOS and nMOS cascodes, floating current source
  and class-AB control pair of the same sizes (35u/1u pMOS, 12.5u/1u nMOS), low-voltage cascode
  bottom mirror.
- pr_out: MPO 30u/0.5u, MNO 10u/0.5u at 113 to 116 uA quiescent at tt (iq bench, CI run; the
  plan's 100 uA by the stacks' ratio); 1 pF Miller capacitor on each
  gate with a 5 kohm rppd nulling resistor (the zero moves into the left half-plane).
- pr_steer: lv decode in the VDDD domain, two current-mirror level shifters whose no-input state is
  "tail on", VDD-domain gates that can never switch both tails off (details in the netlist).

Power at tt: 0.971 mW (CI run). The shifter draws about 2 x 20 uA at tt, above the plan's
2 x 8 uA, because the resistor was cut to 54 kohm for settling.

## Known weaknesses of this cut (also in signoff/pending)

- Random hand-over step (offstep.dvos_mv): 3 sigma 15 mV at tt and 19 mV at ff_hot (CI run,
  20 samples each) against 3.6 mV. Both sides' I R drops and the followers' and p-pair's Vsg
  add to the p-pair's offset and not to the n-pair's (doc/failures.md case 7). The I R form
  needs a tracking term common to both sides to meet it.
- Test mode p at ff_hot: 0.810 against 0.8. In the p-alone mode the n tail's current leaves the
  fold nodes, Iq drops from 118 to 94 uA and the output pole moves down.
- Some operating points (an offset sample, the testmode case with the p tail off at 0.2 V, where
  the amplifier has no input gm and the servo can't hold OUT) converge only through ngspice's
  transient fallback; signoff notes them.
- The testmode bench reads the tail currents as device parameters by their schematic names
  (@n.xdut.xin.xmtn...); once pr_input is drawn and extracted those names change, and the bench
  must read the currents another way.
- Not built: layout, Verilog-A model, test-mode controller (signoff/pending).

## Departures from the architecture

- pr_bias has a ninth output, VCS (the n current switch's gate), and pr_input a matching port;
  the architecture's VBN_F has no use in this design (the fold's bottom is the mirror, the top is
  biased by VBP_F) and is not a port.
- The n side's hand-over is set by a current switch, not by the n tail's Vdsat (the plan's
  placement window could not keep the n-pair under 10% of the gm at 0.5 V at the hot corners).
- The shifter draws about 2 x 20 uA at tt (plan: 2 x 8 uA), and pr_bias about 62 uA (plan: 60 uA).
- The shifter's doublet sits near 2 MHz with about 10% spacing (plan: above UGF/3, < 5%).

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

MPO (36u/0.5u) and MNO (12u/0.5u) run at about 140 uA with an overdrive near 0.3 V, 24 times the
class-AB stacks' replicas at 5 uA; the control pair runs a little above the stacks' density, so
Iq sits above the ratio's 120 uA. In triode MPO sources more than 0.5 mA 0.15 V below VDD. The
rated load is 5 pF in parallel with 20 kohm to VDD/2.

Each gate has a 1.2 pF cmim Miller capacitor in series with a 26-square rppd nulling resistor of
about 6.9 kohm, well above 1/gm of the output devices, so the zero lies in the left half-plane
and adds phase near the UGF. A 36-square resistor with 1 pF lifted the open-loop gain so far at
ss_cold that the loop crossed near 41 MHz with 40 degrees of margin (doc/failures.md case 17).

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

The testmode bench reads each tail as the current that its pair delivers to pr_sum: the n tail
as the fold sources' current minus the pMOS cascodes' (MF1 + MF2 + MF3 + MF4 - MC3 - MC4), and the p tail as
the bottom mirror's minus the nMOS cascodes' (MB1 + MB2 - MC5 - MC6). These devices keep their
names when pr_input is extracted. After a TM_NOFF edge the n-pair keeps charging the tail node
TN for a while, and this reading includes that current, while the tail device's own current
does not.
