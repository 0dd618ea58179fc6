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

* wire-load estimates of the wiring between leaves, which no leaf's extraction holds; they
* stand until the top is drawn and extracted
CWGP GP VSS 20f
CWGN GN VSS 20f
CWOUT OUT VSS 30f
CWVBNT VBN_T VSS 20f
CWVBPT VBP_T VSS 20f
CWVBPF VBP_F VSS 20f
CWVCP VCP VSS 20f
CWVCN VCN VSS 20f
CWVABP VAB_P VSS 20f
CWVABN VAB_N VSS 20f
CWVCS VCS VSS 20f
CWNOFF NOFF VSS 3f
CWNOFFB NOFF_B VSS 3f
CWPOFF POFF VSS 3f
CWPOFFB POFF_B VSS 3f
CWPDH PD_H VSS 5f
CWPDL PD_L VSS 5f
.ends poise_rail
