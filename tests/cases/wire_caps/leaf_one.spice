* leaf_one, extracted: MID holds 5.5 fF, IN 3 fF
.subckt leaf_one VDD VSS IN MID
C0 MID VSS 4f
C1 MID IN 1f
C2 IN VSS 2e-15
C3 n1 MID 0.5f
.ends leaf_one
