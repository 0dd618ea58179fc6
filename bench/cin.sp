* cin: the buffer's input capacitance against the input level, unity gain (outside CI)
* OUT tied to INN as in the thd bench, rated load, test pins low; the source drives INP through
* the 1 kohm Rinp. The sweep (bench/cin_sweep.inc) steps the source's DC level from 0.2 V to
* VDD-0.2 V in 50 mV, both ends included; at each level an operating point gives the DC check
* (OUT - source) and the hand-over level VCS, then an ac analysis at 10 kHz, 100 kHz and 1 MHz
* gives the input admittance Y = I(Rinp)/V(inp): C = Im(Y)/(2 pi f), G = Re(Y).
* Rows go to cin.txt; measure/cin.py (post) counts the points and prints the figures.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vsig sig 0 dc {vdd/2} ac 1
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.include $ROOT/bench/cin_sweep.inc
.end
