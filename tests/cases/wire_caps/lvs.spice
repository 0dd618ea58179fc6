* two leaves joined by A; P is a pin on the first
.subckt chip VDD VSS P
X1 VDD VSS P A leaf_one
X2 VDD VSS A leaf_two
.ends chip
