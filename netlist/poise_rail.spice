* poise_rail: top level, wiring of the leaf blocks

.subckt poise_rail VDD VSS VDDD INP INN OUT IBIAS TM_NOFF TM_POFF PD
XBIAS VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS PD_H PD_L pr_bias
XSTEER VDD VSS VDDD TM_NOFF TM_POFF PD IBIAS NOFF NOFF_B POFF POFF_B PD_H PD_L pr_steer
XIN VDD VSS INP INN DN1 DN2 DP1 DP2 VBN_T VBP_T VCS NOFF NOFF_B POFF POFF_B pr_input
XSUM VDD VSS DN1 DN2 DP1 DP2 GP GN VBP_F VCP VCN VAB_P VAB_N NOFF NOFF_B pr_sum
XOUT VDD VSS GP GN OUT PD_H PD_L pr_out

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
