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
*   VCS       gate of the n current switch in pr_input: the n side's hand-over level
*
* Every current comes from IBIAS through mirrors; there is no self-biased loop besides the
* shift servo (MO1..MO5), whose only stable state has the replica p gate on its target:
* with VSH at VDD (It = 0) the servo's error pulls VSH down, with VSH at VSS it pulls it up.
* Current budget at tt: 10 (reference) + 4 x 5 (line diodes) + 2 x 5 (class-AB stacks)
* + 2 x 3.5 (VCS, VB_N) + 1.2 (p edge replica) + ~10 (shifter replica) + 4 (servo) ~ 62 uA
* (the plan's 60 uA is exceeded by the second VCS stack and the larger shift current).

.subckt pr_bias VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VSH VCS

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
*      and of the control device (12.5u of 35u, 4.5u of 12.5u: its density at ~14 uA; the
*      control pair runs at ~10 uA, so its Vgs is a little lower and Iq ~15% above 100 uA).
*      Wells tied to their sources.
XMB9 VABP_M VABP_M VDD VDD sg13_hv_pmos w=1.5u l=0.5u
XMB10 VAB_P VAB_P VABP_M VABP_M sg13_hv_pmos w=12.5u l=1u ng=2
XMB11 VAB_P VBN_T VSS VSS sg13_hv_nmos w=5u l=2u
XMB12 VAB_N VBP_T VDD VDD sg13_hv_pmos w=10u l=2u
XMB13 VAB_N VAB_N VABN_M VSS sg13_hv_nmos w=4.5u l=1u
XMB14 VABN_M VABN_M VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* ---- hand-over levels. The n side's is set by the current switch: VCS, where the n-pair and
*      the switch share the tail equally. The p side's is a replica of the p-pair where its
*      tail carries 0.35 of its current, where the p-pair (moderate inversion, gm ~ I^0.7) gives
*      about half of its plateau gm (aligning half-current points left a gm peak of 1.48 at tt).
*      The servo puts the p side's level, shifted, on the n side's.
* VCS: Vgs of a quarter pair device at the pair's full density (3.5 uA) plus 0.3 V across an
*      rhigh (86 kohm): the tail's Vdsat plus margin, so the tail stays saturated when the
*      switch carries it; the n-pair is then off at 0.5 V at every corner
XMR1 VCS VBP_T VDD VDD sg13_hv_pmos w=7u l=2u
XMR2 VCS VCS VCSM VSS sg13_hv_nmos w=10u l=1u
XRR3 VCSM VSS VSS rhigh w=1e-6 l=63e-6
* CCS: 1 pF cmim holds VCS while the switch devices' gate capacitance kicks it
XCCS VCS VSS cap_cmim w=26e-6 l=26e-6
* VB_N: the same stack again for the shift servo's replica follower, so that the kicks on VCS
*      from a fast input step do not reach the servo and the shift
XMR3 VB_N VBP_T VDD VDD sg13_hv_pmos w=7u l=2u
XMR10 VB_N VB_N VBNM VSS sg13_hv_nmos w=10u l=1u
XRR4 VBNM VSS VSS rhigh w=1e-6 l=63e-6
* VA: the p-pair's edge, as a gate level = VDD - Vds(p tail in triode) - Vsg(p, 4.9 uA a device):
*     replicas 1/4 of a pair device and 1/8 of the tail, at 0.35 x 28 uA / 8 = 1.22 uA
XMR4 VA_P VBN_T VSS VSS sg13_hv_nmos w=1.22u l=2u
XMR5 VA_P VA_P VA_T VA_T sg13_hv_pmos w=14.5u l=0.4u
XMR6 VA_T VBP_T VDD VDD sg13_hv_pmos w=7u l=2u

* ---- shifter replica at half scale: follower MR7 (half of MS1) at 2 uA fixed (MR8) plus It/2
*      (MR9, half of MS3) through 2 x R (two RSP in series, 108 kohm rppd). Its p-gate node GR is servoed
*      onto VA with the follower's gate at VB.
XMR7 VSS VB_N SR SR sg13_hv_pmos w=40u l=0.5u ng=4
XMR8 SR VBP_T VDD VDD sg13_hv_pmos w=4u l=2u
XMR9 GR VSH VDD VDD sg13_hv_pmos w=100u l=4u ng=10
XRR1 GR RMID VSS rppd w=2e-6 l=415e-6
XRR2 RMID SR VSS rppd w=2e-6 l=415e-6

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
