* pr_sum: folded-cascode summing stage with floating class-AB control

.subckt pr_sum VDD VSS DN1 DN2 DP1 DP2 GP GN VBP_F VCP VCN VAB_P VAB_N NOFF NOFF_B

* fold sources
* Each is split into the branch's own 21 uA and the n side's 14 uA; the latter is switched off
* with the n tail, so the branches, the class-AB control and Iq keep their current in test mode.
XMF1 DN1 VBP_F VDD VDD sg13_hv_pmos w=42u l=2u ng=8     ; 21 uA, the branch current; 5.25 um fingers, inside the model's 10 um
XMF2 DN2 VBP_F VDD VDD sg13_hv_pmos w=42u l=2u ng=8     ; as XMF1
XMF3 DN1 FGS VDD VDD sg13_hv_pmos w=28u l=2u ng=4       ; 14 uA, the n-pair's share; 35 uA in all, 1.25 x the tail
XMF4 DN2 FGS VDD VDD sg13_hv_pmos w=28u l=2u ng=4       ; as XMF3

* fold share switch
XMSW7 VBP_F NOFF_B FGS VSS sg13_hv_nmos w=1u l=0.5u     ; transmission gate from VBP_F
XMSW8 VBP_F NOFF FGS VDD sg13_hv_pmos w=1u l=0.5u       ; transmission gate from VBP_F
XMSW9 FGS NOFF_B VDD VDD sg13_hv_pmos w=1u l=0.5u       ; pulls the share's gate up when NOFF is high

* pmos cascodes, wells on their sources
XMC3 A VCP DN1 DN1 sg13_hv_pmos w=14u l=1u ng=2         ; W/L 14 at 21 uA in every mode
XMC4 GP VCP DN2 DN2 sg13_hv_pmos w=14u l=1u ng=2        ; as XMC3

* floating current source
XMFP B VAB_P A A sg13_hv_pmos w=35u l=1u ng=4           ; as XMABP, so both branches look alike
XMFN A VAB_N B VSS sg13_hv_nmos w=12.5u l=1u ng=2       ; as XMABN

* class-AB control pair
XMABP GN VAB_P GP GP sg13_hv_pmos w=35u l=1u ng=4       ; ~10 uA at 0.3 uA/sq: near weak inversion, Vsg barely moves with the branch current
XMABN GP VAB_N GN VSS sg13_hv_nmos w=12.5u l=1u ng=2    ; ~10 uA at 0.9 uA/sq, as XMABP

* nmos cascodes
XMC5 B VCN DP1 VSS sg13_hv_nmos w=20u l=1u ng=2         ; W/L 20 at the branch current
XMC6 GN VCN DP2 VSS sg13_hv_nmos w=20u l=1u ng=2        ; as XMC5

* bottom mirror
XMB1 DP1 B VSS VSS sg13_hv_nmos w=42u l=2u ng=8         ; branch plus p drain, 22 to 38 uA at tt; large gate area for the step, L 2 um for gain
XMB2 DP2 B VSS VSS sg13_hv_nmos w=42u l=2u ng=8         ; as XMB1

* p drain clamps
* A falling step puts the whole p tail into DP2 while the mirror sinks only the branch current,
* so MC6 turns off and DP2 rises toward the p tail node. The clamps hold DP1 and DP2 within one
* threshold of VSS, so the p path gets its signal back before OUT overshoots.
XMCL1 DP1 DP1 VSS VSS sg13_hv_nmos w=2u l=1u           ; ~10 uA at 0.3 V of overdrive; 25 nA at the 0.37 V idle level at ff_hot
XMCL2 DP2 DP2 VSS VSS sg13_hv_nmos w=2u l=1u           ; as XMCL1
.ends pr_sum
