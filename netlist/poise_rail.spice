* poise_rail: top level, wiring of the leaf blocks

.subckt poise_rail VDD VSS VDDD INP INN OUT IBIAS TM_NOFF TM_POFF PD
XBIAS VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS PD_H PD_L pr_bias
XSTEER VDD VSS VDDD TM_NOFF TM_POFF PD IBIAS NOFF NOFF_B POFF POFF_B PD_H PD_L pr_steer
XIN VDD VSS INP INN DN1_IN DN2_IN DP1_IN DP2_IN VBN_T VBP_T VCS NOFF NOFF_B POFF POFF_B pr_input
XSUM VDD VSS DN1 DN2 DP1 DP2 GP_SUM GN VBP_F VCP VCN VAB_P VAB_N NOFF NOFF_B pr_sum
XOUT VDD_OUT VSS_OUT GP GN OUT PD_H PD_L pr_out

* current probes (0 V) where the benches read branch currents, since the drawn leaves' devices
* carry the extraction's names: the tails at the input core's drains, the output stage's supply
* and ground, and GP between the summing stage and the output stage; the top's LVS netlist
* leaves them out
VPDN1 DN1 DN1_IN 0
VPDN2 DN2 DN2_IN 0
VPDP1 DP1_IN DP1 0
VPDP2 DP2_IN DP2 0
VPOUTP VDD VDD_OUT 0
VPOUTN VSS_OUT VSS 0
VPGP GP_SUM GP 0

* wire loads between the leaves and to the pins, which no leaf's extraction holds: each
* net's capacitance in the top's flat extraction less the leaves' own on its ports, lumped
* to VSS; written by scripts/wire_caps.py from build/extracted/poise_rail.spice (make wire-caps)
CWIBIAS IBIAS VSS 15.9f
CWVBNT VBN_T VSS 19.1f
CWVBPT VBP_T VSS 21.2f
CWVBPF VBP_F VSS 17.3f
CWVCP VCP VSS 13.8f
CWVCN VCN VSS 13.9f
CWVABP VAB_P VSS 14.9f
CWVABN VAB_N VSS 20.5f
CWVCS VCS VSS 17.4f
CWPDH PD_H VSS 34.0f
CWPDL PD_L VSS 28.8f
CWTMNOFF TM_NOFF VSS 16.5f
CWTMPOFF TM_POFF VSS 17.0f
CWPD PD VSS 9.1f
CWNOFF NOFF VSS 41.2f
CWNOFFB NOFF_B VSS 39.8f
CWPOFF POFF VSS 34.0f
CWPOFFB POFF_B VSS 28.7f
CWINP INP VSS 6.3f
CWINN INN VSS 6.2f
CWDN1 DN1 VSS 5.4f
CWDN2 DN2 VSS 5.3f
CWDP1 DP1 VSS 6.3f
CWDP2 DP2 VSS 6.2f
CWGP GP VSS 7.5f
CWGN GN VSS 6.9f
CWOUT OUT VSS 10.8f
.ends poise_rail
