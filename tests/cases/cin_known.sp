* Known answer for tests/test_cin.py: the cin bench's sweep (bench/cin_sweep.inc) on a known
* input admittance in place of the buffer. INP sees a capacitor of charge
*   Q(V) = 0.5p V + 0.4p (V - 1.6)^3 / 3,  so  C(V) = dQ/dV = 0.5 pF + 0.4 pF/V^2 (V - 1.6)^2,
* in parallel with 500 Mohm (G = 2 nS); OUT follows INP (a unity-gain copy) and VCS is 1.9 V.
* At VDD 3.3 V: 59 levels, C 500 fF at 1.6 V, 1284 fF at 0.2 V, 1400 fF at 3.1 V. (The cube is
* written as a product: ngspice's ^ loses the sign of a negative base.)
* The test runs it in a scratch folder: cd DIR && ngspice -b .../tests/cases/cin_known.sp
.param vdd=3.3
.subckt known_dut inp out
Cq inp 0 Q = '0.5p*V(inp) + 0.4p*(V(inp) - 1.6)*(V(inp) - 1.6)*(V(inp) - 1.6)/3'
Rg inp 0 500meg
Eout out 0 inp 0 1
Vvcs vcs 0 1.9
.ends known_dut
Xdut inp out known_dut
Vsig sig 0 dc {vdd/2} ac 1
Rinp sig inp 1k
.include ../../bench/cin_sweep.inc
.end
