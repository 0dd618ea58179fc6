* leaf_two, extracted: X holds 3.5 fF
.subckt leaf_two VDD VSS X
C0 X VSS 3f
C1 X VDD 0.5f
.ends leaf_two
