* pr_steer -- Poise-Rail test-mode steering (IHP SG13G2)
*
* Decode (VDDD domain, sg13_lv):  n tail off iff TM_NOFF=1 and TM_POFF=0,
*                                  p tail off iff TM_POFF=1 and TM_NOFF=0.
* Both low, both high, VDDD absent (0 V or floating), pins undriven: both tails on.
* Two current-mirror VDDD-to-VDD level shifters (no cross-coupled latch, so no
* stored state): the decoded VDDD signal turns on an hv nMOS whose current an hv
* pMOS mirror copies (x3) into node XN / XP; that node is held low by a weak
* always-on pull-down (gate at VDD, independent of VDDD) and, while VDDD is up and
* the mode is not selected, by an hv nMOS driven from the complementary decode.
* No input (decode low, or VDDD absent) -> X low -> "tail on".
* VDD-domain gates make NOFF = XN and not XP, POFF = XP and not XN, so no
* combination of the two shifters can switch both tails off.
* Static current: zero in normal mode (leakage only); in a test mode one
* shifter's input branch plus its pull-down, about 2 to 4 uA (6 uA at ff -40 C 3.6 V).
* Every device sees at most VDD (hv) or VDDD / the pin level (lv).
* Sizes were checked by ngspice runs at tt 27 C, ss -40 C, ff 105 C, sf 105 C,
* fs 105 C (VDD 3.3/3.0/3.6/3.0/3.0 V, VDDD 1.2/1.08/1.32/1.08/1.08 V).
*
.subckt pr_steer VDD VSS VDDD TM_NOFF TM_POFF NOFF NOFF_B POFF POFF_B

* ---- pin pull-downs: rhigh, about 0.5 Mohm typical (leff about 173 um in 5 legs).
* Works with VDDD and VDD both absent; an undriven pin reads 0. Pin driver sources
* 1.3 to 3.8 uA when high (wcs cold to bcs hot); pin leakage of tens of nA moves it < 30 mV.
XRPDN TM_NOFF VSS VSS rhigh w=0.5u l=34u b=4
XRPDP TM_POFF VSS VSS rhigh w=0.5u l=34u b=4

* ---- decode, VDDD domain (sg13_lv). Speed is not needed (ns against a 200 ns
* budget); minimum L and small W keep gate-oxide leakage, which dominates here,
* at 0.14 nA (tt) and 16 nA (ff 105 C) from VDDD in normal mode.
* NB = not TM_NOFF, PB = not TM_POFF
XNBP NB TM_NOFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; p twice n: mid-rail trip
XNBN NB TM_NOFF VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; small: leakage, load is 2 gates
XPBP PB TM_POFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XPBN PB TM_POFF VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN
* SNB = NAND(TM_NOFF, PB): low only in n-off mode; SN = not SNB
XSNBP1 SNB TM_NOFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSNBP2 SNB PB      VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSNBN1 SNB TM_NOFF SNBM VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series pair, speed not needed
XSNBN2 SNBM PB     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series pair, speed not needed
XSNP SN SNB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; drives hv MN1 gate (about 1 fF)
XSNN SN SNB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN
* SPB = NAND(TM_POFF, NB): low only in p-off mode; SP = not SPB
XSPBP1 SPB TM_POFF VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSPBP2 SPB NB      VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; as XNBP
XSPBN1 SPB TM_POFF SPBM VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series pair, speed not needed
XSPBN2 SPBM NB     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; series pair, speed not needed
XSPP SP SPB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u  ; drives hv MN1 gate
XSPN SP SPB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u  ; as XNBN

* ---- level shifter N (VDDD -> VDD): XN high = n tail must be off
* hv nMOS threshold at ss -40 C is about 0.67 V (at 100 nA * W/L), so 1.08 V gives
* about 0.4 V of drive; the shifter trips at VDDD = 0.93 V there (150 mV margin).
XMN1N DN SN VSS VSS sg13_hv_nmos w=0.3u l=4u        ; input: 1.0 uA at ss -40 C 1.08 V, 2.4 uA at ff 105 C 1.32 V; long L caps the test-mode current
XMP1N DN DN VDD VDD sg13_hv_pmos w=0.5u l=1u        ; mirror diode, Vsg about 1.05 V; small gate area keeps the DN node fast
XMP2N XN DN VDD VDD sg13_hv_pmos w=0.5u l=1u m=3    ; mirror x3: 3.0 uA into XN at ss -40 C, 2.5x the pull-down (worst ratio)
XMN3N XN SNB VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; active pull-down from the complement: clamps XN in normal mode, discharges it in ns on exit; no static current (MP2 off)
* weak always-on pull-down: 8 x (0.3/10) in series = W/L 0.3/80, gate at VDD
* (not VDDD): about 1.2 uA at XN = VDD/2 (0.7 uA ss 105 C, 2.2 uA ff -40 C 3.6 V);
* holds XN low when VDDD is absent; longer would need more stack, shorter more current.
XPDN1 XN   VDD PDN1 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 1/8
XPDN2 PDN1 VDD PDN2 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 2/8
XPDN3 PDN2 VDD PDN3 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 3/8
XPDN4 PDN3 VDD PDN4 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 4/8
XPDN5 PDN4 VDD PDN5 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 5/8
XPDN6 PDN5 VDD PDN6 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 6/8
XPDN7 PDN6 VDD PDN7 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 7/8
XPDN8 PDN7 VDD VSS  VSS sg13_hv_nmos w=0.3u l=10u   ; stack 8/8
* about 40 fF on XN: while VDD ramps below 1 V the stack is subthreshold and the
* ramp couples into XN through MP2 and the gate inputs; without it both outputs
* followed VDD up to about 0.9 V during a 10 us ramp (tt). Costs about 20 ns of rise.
XCXN XN VSS cap_cmim w=5u l=5u

* ---- level shifter P (VDDD -> VDD): XP high = p tail must be off (same sizes)
XMN1P DP SP VSS VSS sg13_hv_nmos w=0.3u l=4u        ; as XMN1N
XMP1P DP DP VDD VDD sg13_hv_pmos w=0.5u l=1u        ; as XMP1N
XMP2P XP DP VDD VDD sg13_hv_pmos w=0.5u l=1u m=3    ; as XMP2N
XMN3P XP SPB VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; as XMN3N
XPDP1 XP   VDD PDP1 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 1/8, as XPDN*
XPDP2 PDP1 VDD PDP2 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 2/8
XPDP3 PDP2 VDD PDP3 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 3/8
XPDP4 PDP3 VDD PDP4 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 4/8
XPDP5 PDP4 VDD PDP5 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 5/8
XPDP6 PDP5 VDD PDP6 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 6/8
XPDP7 PDP6 VDD PDP7 VSS sg13_hv_nmos w=0.3u l=10u   ; stack 7/8
XPDP8 PDP7 VDD VSS  VSS sg13_hv_nmos w=0.3u l=10u   ; stack 8/8
XCXP XP VSS cap_cmim w=5u l=5u                      ; as XCXN

* ---- VDD-domain gates with interlock (sg13_hv, minimum L)
* XN, XP sit within 50 mV of VDD when high, so these gates carry no static current.
XIXNP XNB XN VDD VDD sg13_hv_pmos w=0.6u l=0.4u     ; XNB = not XN; small, one gate load
XIXNN XNB XN VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; minimum W
XIXPP XPB XP VDD VDD sg13_hv_pmos w=0.6u l=0.4u     ; XPB = not XP
XIXPN XPB XP VSS VSS sg13_hv_nmos w=0.3u l=0.45u    ; minimum W
* NOFF_B = NAND(XN, XPB); NOFF = not NOFF_B
XGNP1 NOFF_B XN  VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; drives NOFF_B load (50 fF) in a few ns
XGNP2 NOFF_B XPB VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; as XGNP1
XGNN1 NOFF_B XN  GNM VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XGNN2 GNM    XPB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XONP NOFF NOFF_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; output: tail-switch gates (50 fF) in < 15 ns
XONN NOFF NOFF_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; output pull-down, minimum W suffices
* POFF_B = NAND(XP, XNB); POFF = not POFF_B
XGPP1 POFF_B XP  VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; as XGNP1
XGPP2 POFF_B XNB VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; as XGNP1
XGPN1 POFF_B XP  GPM VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XGPN2 GPM    XNB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; series pair at 2x W
XOPP POFF POFF_B VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; as XONP
XOPN POFF POFF_B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; as XONN

* wire-load estimate, replaced by extraction
CWNOFF  NOFF   VSS 3f
* wire-load estimate, replaced by extraction
CWNOFFB NOFF_B VSS 3f
* wire-load estimate, replaced by extraction
CWPOFF  POFF   VSS 3f
* wire-load estimate, replaced by extraction
CWPOFFB POFF_B VSS 3f
.ends pr_steer
