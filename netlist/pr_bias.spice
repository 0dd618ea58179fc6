* pr_bias: reference, bias lines, class-AB stacks and the hand-over level VCS

.subckt pr_bias VDD VSS IBIAS VBN_T VBP_T VBP_F VCP VCN VAB_P VAB_N VCS PD_H PD_L

* reference
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u            ; 10 uA at 1 uA/um, the nMOS unit of every sink
XRF0 IBIAS VBN_R VSS rppd w=1e-6 l=77e-6                    ; 20 kohm, filters the pin with the line's gate load
XMPS0 VBN_R SWG VBN_T VSS sg13_hv_nmos w=1u l=0.45u         ; opens in power-down, so the clamp on VBN_T leaves the reference diode its 10 uA

* pMOS lines
XMB1 VBP_T VBN_T VSS VSS sg13_hv_nmos w=5u l=2u             ; 5 uA
XMB2 VBP_T VBP_T VDD VDD sg13_hv_pmos w=10u l=2u            ; 0.5 uA/um, the pMOS unit of tails and sources
XMB3 VBP_F VBN_T VSS VSS sg13_hv_nmos w=5u l=2u             ; 5 uA
XMB4 VBP_F VBP_F VDD VDD sg13_hv_pmos w=10u l=2u            ; own diode, so tail-switch kicks miss the folds

* cascode gates
XMB5 VCP VBN_T VSS VSS sg13_hv_nmos w=5u l=2u               ; 5 uA
XMB6 VCP VCP VDD VDD sg13_hv_pmos w=1u l=2u                 ; 10 uA/sq, leaves the fold sources ~0.35 V
XMB7 VCN VBP_T VDD VDD sg13_hv_pmos w=10u l=2u              ; 5 uA
XMB8 VCN VCN VSS VSS sg13_hv_nmos w=1u l=3u                 ; 15 uA/sq, leaves the bottom mirror ~0.3 V

* class-AB stacks, wells on their sources
XMB9 VABP_M VABP_M VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1  ; one finger of MPO at 5 uA
XMB10 VAB_P VAB_P VABP_M VABP_M sg13_hv_pmos w=12.5u l=1u ng=2 ; control pMOS at its density near 14 uA
XMB11 VAB_P VBN_T VSS VSS sg13_hv_nmos w=5u l=2u            ; 5 uA
XMB12 VAB_N VBP_T VDD VDD sg13_hv_pmos w=10u l=2u           ; 5 uA
XMB13 VAB_N VAB_N VABN_M VSS sg13_hv_nmos w=4.5u l=1u       ; control nMOS at its density near 14 uA
XMB14 VABN_M VABN_M VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 ; one finger of MNO at 5 uA

* hand-over level VCS
* The sink forces 0.35 of the tail replica's current, so MR6 sits in triode as the p tail does
* at the p-pair's edge, where the pair gives about half its plateau gm. VA_P is the p gate level
* there, and VCS hangs one follower Vsg below it. The n side hands over at VCS, so the two edges
* meet at every supply, process and temperature without a loop.
* The switch gates take and return their channel charge as the input crosses VCS. The stack is
* therefore four units wide at the units' current densities, which keeps the level and divides
* its resistance by four, and a 7.4 pF cmim shares the charge of a full-scale step.
XMR6 VA_T VBP_T VDD VDD sg13_hv_pmos w=56u l=2u ng=8        ; the p tail's W/L, 28 uA if saturated
XMR5 VA_P VA_P VA_T VA_T sg13_hv_pmos w=436u l=1.5u ng=48   ; two p-pair devices at 9.8 uA
XMR7 VCS VCS VA_P VA_P sg13_hv_pmos w=147u l=1.5u ng=16     ; follower replica, 9.8 of 40 uA
XMR4 VCS VBN_T VSS VSS sg13_hv_nmos w=9.8u l=2u ng=4        ; 9.8 uA = 0.35 x 28 uA
XCCS VCS VSS cap_cmim w=70e-6 l=70e-6                       ; 7.4 pF, full-scale step kick 16 mV at tt

* power-down clamps
* Every gate line goes to its off rail, so no branch conducts, and VCS is left floating on its
* capacitor. The VBN_T switch and its clamp never conduct together: two cross-coupled NOR gates
* open the switch before the clamp closes and release the clamp before the switch closes. When
* both conducted with PD_H half-way (VDDD removed in power-down), the clamp pulled IBIAS down
* through the filter and starved the sink that holds the power-down shifter low, a stable
* half-powered-down state.
XNS1 SWM PD_H VDD VDD sg13_hv_pmos w=0.6u l=0.4u            ; switch gate SWG = PD_H nor CLG
XNS2 SWG CLG SWM VDD sg13_hv_pmos w=0.6u l=0.4u             ; as XNS1
XNS3 SWG PD_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u           ; as XNS1
XNS4 SWG CLG VSS VSS sg13_hv_nmos w=0.3u l=0.45u            ; as XNS1
XNC1 CLM PD_L VDD VDD sg13_hv_pmos w=0.6u l=0.4u            ; clamp gate CLG = PD_L nor SWG
XNC2 CLG SWG CLM VDD sg13_hv_pmos w=0.6u l=0.4u             ; as XNC1
XNC3 CLG PD_L VSS VSS sg13_hv_nmos w=0.3u l=0.45u           ; as XNC1
XNC4 CLG SWG VSS VSS sg13_hv_nmos w=0.3u l=0.45u            ; as XNC1
XMPC1 VBN_T CLG VSS VSS sg13_hv_nmos w=0.3u l=0.45u         ; gate loads only, any size holds them
XMPC2 VCN   PD_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; as XMPC1
XMPC3 VAB_N PD_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; as XMPC1
XMPC4 VBP_T PD_L VDD VDD sg13_hv_pmos w=1u l=0.4u           ; wider: VBP_T carries about 4 pF of gates, mostly the follower sources'
XMPC5 VBP_F PD_L VDD VDD sg13_hv_pmos w=0.6u l=0.4u         ; as XMPC1
XMPC6 VCP   PD_L VDD VDD sg13_hv_pmos w=0.6u l=0.4u         ; as XMPC1
XMPC7 VAB_P PD_L VDD VDD sg13_hv_pmos w=0.6u l=0.4u         ; as XMPC1
.ends pr_bias
