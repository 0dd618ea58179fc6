* pr_steer: test-mode steering, pin decode and VDDD-to-VDD level shifters

.subckt pr_steer VDD VSS VDDD TM_NOFF TM_POFF PD IBIAS NOFF NOFF_B POFF POFF_B PD_H PD_L

* pin pull-downs
XRPDN TM_NOFF VSS VSS rhigh w=0.5u l=34u b=4  ; ~0.5 Mohm: an undriven pin reads 0, pin leakage moves it < 30 mV
XRPDP TM_POFF VSS VSS rhigh w=0.5u l=34u b=4  ; as XRPDN
* PD sits high for long periods, so its pull-down is a current-limited sink of a few hundred nA
* instead of a resistor. It is off with VDDD absent, when the decode reads 0 anyway.
XPDD1 PD VDDD PDD VSS sg13_hv_nmos w=0.3u l=10u     ; W/L 0.3/20 in 2, 0.1 to 0.5 uA from a high driver
XPDD2 PDD VDDD VSS VSS sg13_hv_nmos w=0.3u l=10u    ; as XPDD1

* pin inverters, NB and PB
XNBP NB TM_NOFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; p twice n: mid-rail trip
XNBN NB TM_NOFF VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; small: gate leakage, load is 2 gates
XPBP PB TM_POFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XPBN PB TM_POFF VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN

* power-down inverters, PDB and PDI
XPDBP PDB PD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u   ; as XNBP
XPDBN PDB PD VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u   ; as XNBN
XPDIP PDI PDB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XPDIN PDI PDB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN

* n-off decode, SNB and SN; PD high blocks it
XSNBP1 SNB TM_NOFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSNBP2 SNB PB      VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSNBP3 SNB PDB     VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSNBN1 SNB TM_NOFF SNBM VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSNBN2 SNBM PB     SNBL VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSNBN3 SNBL PDB    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSNP SN SNB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; drives the hv MN1 gate (about 1 fF)
XSNN SN SNB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN

* p-off decode, SPB and SP; PD high blocks it
XSPBP1 SPB TM_POFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSPBP2 SPB NB      VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSPBP3 SPB PDB     VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSPBN1 SPB TM_POFF SPBM VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSPBN2 SPBM NB     SPBL VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSPBN3 SPBL PDB    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series stack, speed not needed
XSPP SP SPB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; drives the hv MN1 gate
XSPN SP SPB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN

* level shifter n, XN high turns the n tail off
XMN1N DN SN VSS VSS sg13_hv_nmos w=0.3u l=4u        ; 1.0 to 2.4 uA over corners, long L caps the test-mode current
XMP1N DN DN VDD VDD sg13_hv_pmos w=0.5u l=1u        ; mirror diode, small gate area keeps DN fast
XMP2N XN DN VDD VDD sg13_hv_pmos w=0.5u l=1u m=3    ; x3: 2.5 x the pull-down at ss -40 C
XMN3N XN SNB VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; clamps XN in normal mode, no static current
XPDN1 XN   VDD PDN1 VSS sg13_hv_nmos w=0.3u l=10u   ; weak pull-down, W/L 0.3/80 in 8, gate on VDD: ~1.2 uA
XPDN2 PDN1 VDD PDN2 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN3 PDN2 VDD PDN3 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN4 PDN3 VDD PDN4 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN5 PDN4 VDD PDN5 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN6 PDN5 VDD PDN6 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN7 PDN6 VDD PDN7 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDN8 PDN7 VDD VSS  VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
* XCXN holds XN low while VDD ramps below 1 V, because the pull-down is still off there and
* the ramp couples in through XMP2N and the gate inputs.
XCXN XN VSS cap_cmim w=5u l=5u                      ; ~40 fF, costs ~20 ns of rise

* level shifter p, XP high turns the p tail off
XMN1P DP SP VSS VSS sg13_hv_nmos w=0.3u l=4u        ; as XMN1N
XMP1P DP DP VDD VDD sg13_hv_pmos w=0.5u l=1u        ; as XMP1N
XMP2P XP DP VDD VDD sg13_hv_pmos w=0.5u l=1u m=3    ; as XMP2N
XMN3P XP SPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; as XMN3N
XPDP1 XP   VDD PDP1 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP2 PDP1 VDD PDP2 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP3 PDP2 VDD PDP3 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP4 PDP3 VDD PDP4 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP5 PDP4 VDD PDP5 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP6 PDP5 VDD PDP6 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP7 PDP6 VDD PDP7 VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XPDP8 PDP7 VDD VSS  VSS sg13_hv_nmos w=0.3u l=10u   ; as XPDN1
XCXP XP VSS cap_cmim w=5u l=5u                      ; as XCXN

* shifter output inverters
XIXNP XNB XN VDD VDD sg13_hv_pmos w=0.6u l=0.4u     ; one gate load
XIXNN XNB XN VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; minimum W
XIXPP XPB XP VDD VDD sg13_hv_pmos w=0.6u l=0.4u     ; as XIXNP
XIXPN XPB XP VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; as XIXNN

* interlock, NOFF = XN and not XP
XGNP1 NOFF_B XN  VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; drives NOFF_B in a few ns
XGNP2 NOFF_B XPB VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; as XGNP1
XGNN1 NOFF_B XN  GNM VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XGNN2 GNM    XPB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XONP NOFF NOFF_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; tail-switch gates (50 fF) in < 15 ns
XONN NOFF NOFF_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum W suffices

* interlock, POFF = XP and not XN
XGPP1 POFF_B XP  VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; as XGNP1
XGPP2 POFF_B XNB VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; as XGNP1
XGPN1 POFF_B XP  GPM VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XGPN2 GPM    XNB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XOPP POFF POFF_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; as XONP
XOPN POFF POFF_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; as XONN

* level shifter pd, XPD high powers the buffer down
* The input branch is limited by its own long devices, not by the reference, so PD works with
* the reference off as well. The sink is mirrored from the reference diode at IBIAS; with VDDD
* absent the input branch and the clamp are off and the sink holds XPD low.
XMPD1 DPD PDI PDS VSS sg13_hv_nmos w=0.3u l=10u      ; W/L 0.3/20 in 2, 0.1 to 0.5 uA while powered down
XMPD2 PDS PDI VSS VSS sg13_hv_nmos w=0.3u l=10u      ; as XMPD1
XMPD3 DPD DPD VDD VDD sg13_hv_pmos w=0.5u l=1u       ; mirror diode
XMPD4 XPD DPD VDD VDD sg13_hv_pmos w=0.5u l=1u m=3   ; x3: at least 0.3 uA against the sink
XMPD5 XPD IBIAS VSS VSS sg13_hv_nmos w=0.3u l=10u    ; W/L 1/167 of the reference diode, 60 nA
XMPD6 XPD PDB VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; clamps XPD while PD is low, so wake-up starts at once
XCXPD XPD VSS cap_cmim w=5u l=5u                     ; as XCXN

* power-down outputs, PD_L and PD_H
XIPDP PD_L XPD VDD VDD sg13_hv_pmos w=0.6u l=0.4u    ; nine gate inputs, tens of ns are enough
XIPDN PD_L XPD VSS VSS sg13_hv_nmos w=0.3u l=0.45u   ; as XIXNN
XOPDP PD_H PD_L VDD VDD sg13_hv_pmos w=1.2u l=0.4u   ; five clamp and gate inputs in pr_bias and pr_out
XOPDN PD_H PD_L VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; as XOPDP
.ends pr_steer
