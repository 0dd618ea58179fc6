* pr_out: class-AB common-source output stage with Miller compensation

.subckt pr_out VDD VSS GP GN OUT PD_H PD_L

* output devices
XMPO OUT GP VDD VDD sg13_hv_pmos w=36u l=0.5u ng=24     ; 24 x the stack's replica MB9, finger for finger; ~156 uA at tt, > 0.5 mA in triode 0.15 V from VDD
XMNO OUT GN VSS VSS sg13_hv_nmos w=12u l=0.5u ng=24     ; 24 x the stack's replica MB14, finger for finger; ~156 uA at tt

* power-down clamps, both output devices off
XMPCP GP PD_L VDD VDD sg13_hv_pmos w=0.6u l=0.4u        ; off-state leakage under 1 nA on the high-impedance GP
XMPCN GN PD_H VSS VSS sg13_hv_nmos w=0.3u l=0.45u       ; as XMPCP

* miller compensation
XCMP GP CMPX cap_cmim w=30e-6 l=30e-6                   ; 1.35 pF at typical, so the fast, cold crossover at the gm peak stays under the summing stage's node lags
XRZP CMPX OUT VSS rppd w=1e-6 l=26e-6                   ; 26 sq, ~6.9 kohm, above 1/gm of MPO and MNO: a left-half-plane zero near the UGF
XCMN GN CMNX cap_cmim w=30e-6 l=30e-6                   ; as XCMP
XRZN CMNX OUT VSS rppd w=1e-6 l=26e-6                   ; as XRZP
.ends pr_out
