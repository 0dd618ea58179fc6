* pr_input: complementary input pairs, four-transistor level shifter, tails and tail switches

.subckt pr_input VDD VSS INP INN DN1 DN2 DP1 DP2 VBN_T VBP_T VCS NOFF NOFF_B POFF POFF_B

* n-pair
XMN1 DN2 INP TN VSS sg13_hv_nmos w=120u l=3u ng=12     ; W/L 40 at 14 uA, gm/ID ~15; 360 um2 for 0.5 mV of step
XMN2 DN1 INN TN VSS sg13_hv_nmos w=120u l=3u ng=12     ; as XMN1

* n current switch
* Its drains split onto both fold nodes, so the fold branches keep their current across the
* hand-over. It must stay at the pair's density, because VCS is then the n side's half point.
XMCS1 DN1 VCS TN VSS sg13_hv_nmos w=120u l=3u ng=12    ; a pair device; its mismatch is an offset of the p range only
XMCS2 DN2 VCS TN VSS sg13_hv_nmos w=120u l=3u ng=12    ; as XMCS1

* n tail and its switch
XMTN TN TGN VSS VSS sg13_hv_nmos w=28u l=2u ng=2       ; 28 uA at 1 uA/um, Vdsat ~0.17 V
XMSW1 VBN_T NOFF_B TGN VSS sg13_hv_nmos w=1u l=0.5u    ; transmission gate from VBN_T
XMSW2 VBN_T NOFF TGN VDD sg13_hv_pmos w=1u l=0.5u      ; transmission gate from VBN_T
XMSW3 TGN NOFF VSS VSS sg13_hv_nmos w=1u l=0.5u        ; pulls the tail gate down when NOFF is high

* p-pair, wells on the common source
XMP1 DP2 GPP TP TP sg13_hv_pmos w=218u l=1.5u ng=24    ; W/L 145 so gm_p times follower gain = gm_n; L 1.5 um for the dl share
XMP2 DP1 GPN TP TP sg13_hv_pmos w=218u l=1.5u ng=24    ; as XMP1

* p tail and its switch
XMTP TP TGP VDD VDD sg13_hv_pmos w=56u l=2u ng=4       ; 28 uA at 0.5 uA/um, no cascode to keep V_off high
XMSW4 VBP_T POFF_B TGP VSS sg13_hv_nmos w=1u l=0.5u    ; transmission gate from VBP_T
XMSW5 VBP_T POFF TGP VDD sg13_hv_pmos w=1u l=0.5u      ; transmission gate from VBP_T
XMSW6 TGP POFF_B VDD VDD sg13_hv_pmos w=1u l=0.5u      ; pulls the tail gate up when POFF is high

* level shifter
* The p gates sit one follower Vsg above the inputs and nothing else. Supply, process and
* temperature are tracked on the n side instead, where pr_bias puts VCS one replica follower Vsg
* under the p-pair's edge, so no separately matched drop sits in either path.
XMS1 VSS INP GPP GPP sg13_hv_pmos w=600u l=1.5u ng=60  ; 0.1 uA/sq, weak inversion; own well on its source
XMS2 VSS INN GPN GPN sg13_hv_pmos w=600u l=1.5u ng=60  ; as XMS1
XMS3 GPP VBP_T VDD VDD sg13_hv_pmos w=160u l=4u ng=16  ; 40 uA sets the follower pole; L 4 um for matching
XMS4 GPN VBP_T VDD VDD sg13_hv_pmos w=160u l=4u ng=16  ; as XMS3
.ends pr_input
