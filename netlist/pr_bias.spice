* pr_bias: bias distribution of Poise-Rail. IHP SG13G2, sg13_hv devices.
*
* Ports
*   VDD VSS   analog supply
*   IBIAS     10 uA reference flowing into the pin, sunk to VSS by the diode MB0
*   VBN_T     nMOS current-sink bias: L = 2 um, 1 uA per um of W (Vov ~ 0.17 V)
*   VBP_T     pMOS current-source bias for tails and shifter: L = 2 um, 0.5 uA per um of W
*   VBP_F     pMOS current-source bias for the fold sources (same density, own line so the
*             tail switch's kick does not reach the folds)
*   VCP VCN   cascode gate voltages of pr_sum's pMOS and nMOS cascodes
*   VAB_P     class-AB control pMOS gate: VDD - Vsg(MPO replica) - Vsg(MABP replica)
*   VAB_N     class-AB control nMOS gate: Vgs(MNO replica) + Vgs(MABN replica)
*   VSH       gate of the shifter's tracking sources MS3/MS4 in pr_input
*
* Every current comes from IBIAS through mirrors; there is no self-biased loop besides the
* shift servo (MO1..MO5), whose only stable state has the replica p gate on its target:
* with VSH at VDD (It = 0) the servo's error pulls VSH down, with VSH at VSS it pulls it up.
* Current budget at tt: 10 (reference) + 4 x 5 (line diodes) + 2 x 5 (class-AB stacks)
* + 2 x 1.2 (edge replicas) + ~6 (shifter replica) + 4 (servo) ~ 52 uA.

.subckt pr_bias VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VSH

* ---- reference: 10 uA at 1 uA/um, L = 2 um (the nMOS unit of every sink)
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u
* VBN_T: the reference diode's gate, through a 20 kohm rppd that with the line's gate
*        capacitance filters what the pin picks up outside
XRF0 IBIAS VBN_T VSS rppd w=1e-6 l=77e-6
* ---- VBP_T: 5 uA sunk by MB1 into the pMOS diode MB2 (0.5 uA/um)
XMB1 VBP_T VBN_T VSS VSS sg13_hv_nmos w=5u l=2u
XMB2 VBP_T VBP_T VDD VDD sg13_hv_pmos w=10u l=2u
* ---- VBP_F: same, own diode
XMB3 VBP_F VBN_T VSS VSS sg13_hv_nmos w=5u l=2u
XMB4 VBP_F VBP_F VDD VDD sg13_hv_pmos w=10u l=2u
* ---- VCP: pMOS diode at 10 uA/sq (W/L = 0.5 at 5 uA), Vsg = Vth + ~0.65 V, so the pMOS
*      cascodes (2 uA/sq, Vov ~ 0.3 V) leave the fold sources ~0.35 V of Vsd
XMB5 VCP VBN_T VSS VSS sg13_hv_nmos w=5u l=2u
XMB6 VCP VCP VDD VDD sg13_hv_pmos w=1u l=2u
* ---- VCN: nMOS diode at 15 uA/sq (W/L = 1/3 at 5 uA), Vgs = Vth + ~0.47 V, so the nMOS
*      cascodes (~1.75 uA/sq) leave the bottom mirror ~0.3 V of Vds
XMB7 VCN VBP_T VDD VDD sg13_hv_pmos w=10u l=2u
XMB8 VCN VCN VSS VSS sg13_hv_nmos w=1u l=3u

* ---- class-AB stacks: 5 uA each, replicas of the output device (1/20 of its W at 1/20 of Iq)
*      and of the control device (at its density at ~14 uA: 12.5u of 35u, 4.5u of 12.5u).
*      Wells tied to their sources.
XMB9 VABP_M VABP_M VDD VDD sg13_hv_pmos w=1.5u l=0.5u
XMB10 VAB_P VAB_P VABP_M VABP_M sg13_hv_pmos w=12.5u l=1u ng=2
XMB11 VAB_P VBN_T VSS VSS sg13_hv_nmos w=5u l=2u
XMB12 VAB_N VBP_T VDD VDD sg13_hv_pmos w=10u l=2u
XMB13 VAB_N VAB_N VABN_M VSS sg13_hv_nmos w=4.5u l=1u
XMB14 VABN_M VABN_M VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- shift target: replicas of the input stage where each pair gives about half of its
*      plateau gm. The pairs sit in moderate inversion (gm grows as about I^0.7), so that is
*      where the tail carries 0.35 of its current (not 0.5: aligning the half-current points
*      left a gm peak of 1.48 at tt; 0.29 left a dip at ss_cold and sf_hot). Replicas are 1/4 of
*      a pair device and 1/8 of a tail, at 0.35 of the tail current / 8 = 1.22 uA.
* VB: the n-pair's edge = Vgs(n, 2.45 uA) + Vds(n tail in triode at 0.35 of its current)
XMR1 VB_N VBP_T VDD VDD sg13_hv_pmos w=2.45u l=2u
XMR2 VB_N VB_N VB_T VSS sg13_hv_nmos w=10u l=1u
XMR3 VB_T VBN_T VSS VSS sg13_hv_nmos w=3.5u l=2u
* VA: the p-pair's edge, as a gate level = VDD - Vds(p tail in triode) - Vsg(p, 2.45 uA)
XMR4 VA_P VBN_T VSS VSS sg13_hv_nmos w=1.22u l=2u
XMR5 VA_P VA_P VA_T VA_T sg13_hv_pmos w=18u l=0.5u
XMR6 VA_T VBP_T VDD VDD sg13_hv_pmos w=7u l=2u

* ---- shifter replica at half scale: follower MR7 (half of MS1) at 2 uA fixed (MR8) plus It/2
*      (MR9, half of MS3) through 2 x R (two RSP in series, 290 kohm). Its p-gate node GR is servoed
*      onto VA with the follower's gate at VB.
XMR7 VSS VB_N SR SR sg13_hv_pmos w=20u l=0.5u ng=2
XMR8 SR VBP_T VDD VDD sg13_hv_pmos w=4u l=2u
XMR9 GR VSH VDD VDD sg13_hv_pmos w=40u l=4u ng=4
XRR1 GR RMID VSS rhigh w=1e-6 l=106.5e-6
XRR2 RMID SR VSS rhigh w=1e-6 l=106.5e-6

* ---- shift servo: 5-transistor OTA, 4 uA tail; GR on the mirror side, so VSH rises when GR
*      is high (less It, lower GR): negative feedback. Dominant pole at VSH (CSH + gates).
XMO1 OA GR OT VSS sg13_hv_nmos w=4u l=2u
XMO2 VSH VA_P OT VSS sg13_hv_nmos w=4u l=2u
XMO3 OA OA VDD VDD sg13_hv_pmos w=4u l=2u
XMO4 VSH OA VDD VDD sg13_hv_pmos w=4u l=2u
XMO5 OT VBN_T VSS VSS sg13_hv_nmos w=4u l=2u
* CSH: 1 pF cmim to VDD (the sources' reference), loop compensation
XCSH VDD VSH cap_cmim w=26e-6 l=26e-6

* ---- wire-load estimates (replaced by extraction once drawn)
CW1 VBN_T VSS 20f
CW2 VBP_T VSS 20f
CW3 VBP_F VSS 20f
CW4 VCP VSS 20f
CW5 VCN VSS 20f
CW6 VAB_P VSS 20f
CW7 VAB_N VSS 20f
CW8 VSH VSS 20f
.ends pr_bias
