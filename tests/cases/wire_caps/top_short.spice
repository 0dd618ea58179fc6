* chip, extracted flat, but with less on A than its leaves hold
.subckt chip VDD VSS P
C0 A VSS 5f
C4 P VSS 3f
.ends chip
