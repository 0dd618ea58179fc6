* three fingers of one pMOS (drain and source alternating), one finger with another gate, a dummy, a MIM
.subckt blk VDD OUT G H
X0 VDD G OUT VDD sg13_hv_pmos ad=0.3p pd=2u as=0.1p ps=1u w=1.5u l=0.5u pre_layout=0
X1 OUT G VDD VDD sg13_hv_pmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1.5u l=0.5u pre_layout=0
X2 VDD G OUT VDD sg13_hv_pmos ad=0.3p pd=2u as=0.1p ps=1u w=1.5u l=0.5u pre_layout=0
X3 OUT H VDD VDD sg13_hv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.5u l=0.5u pre_layout=0
X4 VDD VDD VDD VDD sg13_hv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.5u l=0.5u pre_layout=0
X5 G OUT cap_cmim l=5u w=5u
C0 OUT VDD 1.5f
.ends blk
