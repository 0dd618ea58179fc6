* pr_out: class-AB common-source output stage with Miller compensation. Poise-Rail,
* IHP SG13G2, sg13_hv devices.
*
* Ports: VDD VSS, GP GN (gates from pr_sum), OUT.
* Rated load: 5 pF in parallel with 20 kohm to VDD/2. Quiescent current set by the class-AB
* stacks in pr_bias (1/20 replicas of MPO and MNO at 5 uA, i.e. 100 uA by ratio); the control
* pair's branch current, above the stacks' density, puts it at 113 to 116 uA at tt (iq bench).

.subckt pr_out VDD VSS GP GN OUT
* MPO: ~115 uA at W/L = 60 (Vov ~ 0.3 V at tt); in triode it sources > 0.5 mA 0.15 V from VDD
XMPO OUT GP VDD VDD sg13_hv_pmos w=30u l=0.5u ng=3
* MNO: ~115 uA at W/L = 20 (Vov ~ 0.3 V)
XMNO OUT GN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2
* Miller capacitors, 1 pF cmim each (26 um square), with rppd nulling resistors (19 squares,
* ~5 kohm, well above 1/gm of the output devices, ~1.5 kohm) that move the zero into the left
* half-plane, where it adds phase near the UGF
XCMP GP CMPX cap_cmim w=26e-6 l=26e-6
XRZP CMPX OUT VSS rppd w=1e-6 l=19e-6
XCMN GN CMNX cap_cmim w=26e-6 l=26e-6
XRZN CMNX OUT VSS rppd w=1e-6 l=19e-6
* ---- wire-load estimates (replaced by extraction once drawn)
CW1 OUT VSS 30f
.ends pr_out
