* a MOS line without its width
.subckt blk VDD OUT G
X0 VDD G OUT VDD sg13_hv_pmos ad=0.3p pd=2u as=0.1p ps=1u l=0.5u pre_layout=0
.ends blk
