* pr_sum: folded-cascode summing stage with floating class-AB control. Poise-Rail,
* IHP SG13G2, sg13_hv devices.
*
* Ports
*   VDD VSS          analog supply
*   DN1 DN2          pMOS fold nodes, fed by the n-pair's drains (1 left, 2 right = output side)
*   DP1 DP2          nMOS fold nodes, fed by the p-pair's drains
*   GP GN            gates of the output devices MPO and MNO (pr_out)
*   VBP_F VCP VCN    fold-source bias and cascode gates from pr_bias
*   VAB_P VAB_N      class-AB control gates from pr_bias
*
* The fold sources carry 35 uA each (1.25 x the 28 uA tail, so no cascode starves while
* slewing). The left branch runs through the floating current source MFP/MFN (biased as the
* class-AB pair, so both branches look alike) into the low-voltage cascode mirror MB1/MB2,
* whose gates sit on node B. The right branch runs through the class-AB control pair MABP/MABN
* between GP and GN: Vsg(MPO) + Vsg(MABP) and Vgs(MNO) + Vgs(MABN) are held by the stacks in
* pr_bias, which sets the output's quiescent current.

.subckt pr_sum VDD VSS DN1 DN2 DP1 DP2 GP GN VBP_F VCP VCN VAB_P VAB_N

* ---- fold sources: 35 uA at 0.5 uA/um, L = 2 um
XMF1 DN1 VBP_F VDD VDD sg13_hv_pmos w=70u l=2u ng=7
XMF2 DN2 VBP_F VDD VDD sg13_hv_pmos w=70u l=2u ng=7
* ---- pMOS cascodes: 21 uA (35 uA with the n tail off in test mode) at W/L = 14; wells tied
*      to their sources
XMC3 A VCP DN1 DN1 sg13_hv_pmos w=14u l=1u ng=2
XMC4 GP VCP DN2 DN2 sg13_hv_pmos w=14u l=1u ng=2

* ---- floating current source (left branch), sized as the control pair
XMFP B VAB_P A A sg13_hv_pmos w=35u l=1u ng=4
XMFN A VAB_N B VSS sg13_hv_nmos w=12.5u l=1u ng=2
* ---- class-AB control pair (right branch), ~half of the branch current each (~10 uA).
*      The n current switch in pr_input keeps the branch at 21 uA across the hand-over; only
*      the test mode with the n tail off moves it to 35 uA. Wide devices near weak inversion
*      (pMOS 0.3, nMOS 0.9 uA/sq) keep the change of their Vgs, and so of the output's
*      quiescent current, small: before the switch they held Iq within +-14% over VCM where
*      5u/14u devices gave +-20% (4x wider cost 5 deg of phase margin at ff_hot)
XMABP GN VAB_P GP GP sg13_hv_pmos w=35u l=1u ng=4
XMABN GP VAB_N GN VSS sg13_hv_nmos w=12.5u l=1u ng=2

* ---- nMOS cascodes: the branch current, 21 uA (35 uA with the n tail off), at W/L = 20
XMC5 B VCN DP1 VSS sg13_hv_nmos w=20u l=1u ng=2
XMC6 GN VCN DP2 VSS sg13_hv_nmos w=20u l=1u ng=2
* ---- bottom mirror: branch plus p-pair drain, 21 to 35 uA (49 uA with the n tail off), L = 2 um
XMB1 DP1 B VSS VSS sg13_hv_nmos w=42u l=2u ng=4
XMB2 DP2 B VSS VSS sg13_hv_nmos w=42u l=2u ng=4

* ---- wire-load estimates (replaced by extraction once drawn)
CW1 A VSS 10f
CW2 B VSS 10f
CW3 GP VSS 20f
CW4 GN VSS 20f
.ends pr_sum
