* chip, extracted flat: A holds 11.5 fF (2.5 fF more than its ports in the leaves), P 4.5 fF
* (1.5 fF more)
.subckt chip VDD VSS P
C0 A VSS 9.5e-15
C1 a P 1f
C2 A x1_n1 0.5f
C3 A VDD 0.5f
C4 P VSS 2f
C5 P VDD 1.5f
X0 a p vss vss sg13_hv_nmos w=1u l=1u
.ends chip
