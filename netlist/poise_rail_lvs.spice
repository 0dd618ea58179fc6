* poise_rail for layout versus schematic: the five leaves as netlist/poise_rail.spice wires them,
* with each net that a 0 V probe splits there given one name and no wire-load estimate

.subckt poise_rail VDD VSS VDDD INP INN OUT IBIAS TM_NOFF TM_POFF PD
XBIAS VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS PD_H PD_L pr_bias
XSTEER VDD VSS VDDD TM_NOFF TM_POFF PD IBIAS NOFF NOFF_B POFF POFF_B PD_H PD_L pr_steer
XIN VDD VSS INP INN DN1 DN2 DP1 DP2 VBN_T VBP_T VCS NOFF NOFF_B POFF POFF_B pr_input
XSUM VDD VSS DN1 DN2 DP1 DP2 GP GN VBP_F VCP VCN VAB_P VAB_N NOFF NOFF_B pr_sum
XOUT VDD VSS GP GN OUT PD_H PD_L pr_out
.ends poise_rail
