* poise_rail: top level of the Poise-Rail rail-to-rail unity-gain buffer amplifier.
* It only wires the leaves (netlist/pr_*.spice).
*
* Pins: VDD VSS (3.0 to 3.6 V), VDDD (1.08 to 1.32 V test-pin supply), INP INN, OUT,
*       IBIAS (10 uA into the pin), TM_NOFF TM_POFF (VDDD logic: 1 switches that tail off).

.subckt poise_rail VDD VSS VDDD INP INN OUT IBIAS TM_NOFF TM_POFF
XBIAS VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VSH VCS pr_bias
XSTEER VDD VSS VDDD TM_NOFF TM_POFF NOFF NOFF_B POFF POFF_B pr_steer
XIN VDD VSS INP INN DN1 DN2 DP1 DP2 VBN_T VBP_T VSH VCS NOFF NOFF_B POFF POFF_B pr_input
XSUM VDD VSS DN1 DN2 DP1 DP2 GP GN VBP_F VCP VCN VAB_P VAB_N pr_sum
XOUT VDD VSS GP GN OUT pr_out
.ends poise_rail
