* chip: top level
.subckt chip VDD VSS P
X1 VDD VSS P A leaf_one
X2 VDD VSS A leaf_two
* wire-load estimates, which stand until the top is extracted
CWA A VSS 20f
.ends chip
