* pr_input: complementary input pairs with the tracking four-transistor DC level shifter,
* tails and tail switches. Poise-Rail, IHP SG13G2, sg13_hv devices.
*
* Ports
*   VDD VSS      analog supply
*   INP INN      inputs (non-inverting, inverting), 0 V to VDD
*   DN1 DN2      n-pair drains into pr_sum's pMOS fold nodes; 1 = left (mirror side),
*                2 = right (output side). The INP device drains into the right side.
*   DP1 DP2      p-pair drains into pr_sum's nMOS fold nodes, same sides
*   VBN_T        nMOS current-sink bias (L = 2 um, 1 uA per um of W)
*   VBP_T        pMOS current-source bias (L = 2 um, 0.5 uA per um of W)
*   VSH          gate of the shifter's tracking sources MS3/MS4 (set by pr_bias's replica servo)
*   VCS          gate of the n current switch: the n side's hand-over level (from pr_bias)
*   NOFF NOFF_B  VDD-level: NOFF high switches the n tail off
*   POFF POFF_B  VDD-level: POFF high switches the p tail off
*
* The technique. Without a shifter the n-pair conducts above V_on and the p-pair below V_off,
* and total gm doubles between. The followers MS1/MS2 drive the p gates at
*     V(GPx) = V(INx) + Vsg(MS1) + It * RSx
* so that the p-pair's hand-over falls on the n-pair's (each at about half its gm). The
* follower runs at a fixed current (MS5/MS6) plus It and sits in weak inversion; all of the
* tracking with supply, process and temperature is in It * R, where It is mirrored from the
* replica servo in pr_bias (same R, same follower, same sources). It can run down to zero.
* RSx (kit rppd) is bypassed by CBx so the p gate follows the input at high frequency; the pole-zero
* doublet this leaves is spaced by Cgate/CB (about 10%, near 2 MHz).
* The n-pair shares its tail with the current switch MCS1/MCS2, whose gate VCS sits at the
* n-pair's full-current edge: the n-pair turns off as a differential pair would, within a few
* nUT, not through the tail's slow triode region, so it is off at 0.5 V at every corner.
* Followers, the p-pair and their replicas each sit in an n-well tied to their own source
* (no body effect).

.subckt pr_input VDD VSS INP INN DN1 DN2 DP1 DP2 VBN_T VBP_T VSH VCS NOFF NOFF_B POFF POFF_B

* ---- n-pair: 14 uA each; W/L = 40 puts it at 0.35 uA/sq, near weak inversion (gm/ID ~ 15 /V)
*      for gm ~ 200 uS; 40 um2 a device for the offset budget. Body is the substrate.
XMN1 DN2 INP TN VSS sg13_hv_nmos w=40u l=1u ng=4
XMN2 DN1 INN TN VSS sg13_hv_nmos w=40u l=1u ng=4
* ---- n current switch: MCS1/MCS2 (together the size of the pair) share the n tail; below VCS
*      they take the tail's current. Their drains split onto both fold nodes, so the fold
*      branches carry the same current whichever side takes the tail (the class-AB control and
*      the output's quiescent current do not move across the hand-over).
XMCS1 DN1 VCS TN VSS sg13_hv_nmos w=40u l=1u ng=4
XMCS2 DN2 VCS TN VSS sg13_hv_nmos w=40u l=1u ng=4
* ---- n tail: 28 uA at 1 uA/um (Vdsat ~ 0.17 V, under the 0.3 V VCS leaves it); gate switched
XMTN TN TGN VSS VSS sg13_hv_nmos w=28u l=2u ng=2
* n tail switch: transmission gate from VBN_T, pull-down when NOFF is high
XMSW1 VBN_T NOFF_B TGN VSS sg13_hv_nmos w=1u l=0.5u
XMSW2 VBN_T NOFF TGN VDD sg13_hv_pmos w=1u l=0.5u
XMSW3 TGN NOFF VSS VSS sg13_hv_nmos w=1u l=0.5u

* ---- p-pair: 14 uA each; pMOS at the same density is deeper in strong inversion than nMOS,
*      so W/L = 145 (W 58u, L 0.4u, the shortest for hv pMOS: least gate capacitance, which
*      sets the shifter's doublet) matches the n plateau (gm_p times the follower's gain,
*      about 0.99). Well tied to the common source TP.
XMP1 DP2 GPP TP TP sg13_hv_pmos w=58u l=0.4u ng=6
XMP2 DP1 GPN TP TP sg13_hv_pmos w=58u l=0.4u ng=6
* ---- p tail: 28 uA at 0.5 uA/um (Vdsat ~ 0.2 V); no cascode, to keep V_off high
XMTP TP TGP VDD VDD sg13_hv_pmos w=56u l=2u ng=4
* p tail switch: transmission gate from VBP_T, pull-up when POFF is high
XMSW4 VBP_T POFF_B TGP VSS sg13_hv_nmos w=1u l=0.5u
XMSW5 VBP_T POFF TGP VDD sg13_hv_pmos w=1u l=0.5u
XMSW6 TGP POFF_B VDD VDD sg13_hv_pmos w=1u l=0.5u

* ---- level shifter, INP side (MS1 follower, MS5 fixed source, MS3 tracking source)
* MS1: wide and short for weak inversion (6 to 53 uA over the corners, gm/ID ~ 20 /V): its Vsg
*      is the shifter's floor (0.72 V at ss_cold, 0.13 V under the shift there); own well tied
*      to its source SP.
XMS1 VSS INP SP SP sg13_hv_pmos w=80u l=0.5u ng=8
* MS5: fixed 4 uA at 0.5 uA/um
XMS5 SP VBP_T VDD VDD sg13_hv_pmos w=8u l=2u
* MS3: tracking current It (~16 uA at tt, ~49 uA at ff_hot, ~2 uA at ss_cold): W/L = 50 so it
*      stays saturated with the ~0.45 V left above the p gate at ff_hot; L = 4 um for matching
XMS3 GPP VSH VDD VDD sg13_hv_pmos w=200u l=4u ng=20
* RSP: 54 kohm rppd (208 squares at 2 um wide): its mismatch adds to the p-pair's offset as a
*      share of the ~1 V I R drop; rppd at 830 um2 left a 5.0 mV sigma hand-over step where rhigh
*      at 160 um2 left 7.2 mV (offstep, tt). It * RSP is the tracking part of the shift
XRSP GPP SP VSS rppd w=2e-6 l=415e-6
* CBP: bypass, 1.5 pF cmim (31.6 um square). RSP*CBP = 0.08 us sets how fast the shift settles
*      after a fast input step: the p gate gets Cgate/CB of the step late through RSP, and the
*      two sides (INP at once, INN after the output's slew) differ. CB narrows the doublet, R*CB
*      shortens its tail (290k/3 pF: 2.3 us; 145k/1 pF: 1.36 us at ss_cold; 54k/1.5 pF: 0.80 us rhigh, 0.66 us rppd)
XCBP GPP SP cap_cmim w=31.6e-6 l=31.6e-6

* ---- level shifter, INN side (MS2, MS6, MS4): same as the INP side
XMS2 VSS INN SN SN sg13_hv_pmos w=80u l=0.5u ng=8
XMS6 SN VBP_T VDD VDD sg13_hv_pmos w=8u l=2u
XMS4 GPN VSH VDD VDD sg13_hv_pmos w=200u l=4u ng=20
XRSN GPN SN VSS rppd w=2e-6 l=415e-6
XCBN GPN SN cap_cmim w=31.6e-6 l=31.6e-6

* ---- wire-load estimates (replaced by extraction once drawn)
CW1 DN1 VSS 15f
CW2 DN2 VSS 15f
CW3 DP1 VSS 15f
CW4 DP2 VSS 15f
CW5 GPP VSS 10f
CW6 GPN VSS 10f
CW7 TN VSS 10f
CW8 TP VSS 10f
.ends pr_input
