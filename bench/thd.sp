* thd: total harmonic distortion in unity gain, 100 kHz sine from 0.2 V to VDD-0.2 V
* through 1 kohm, rated load. Two periods to settle, then five periods written on a uniform
* 10 ns grid to thd.txt; measure/thd.py (post) takes the coherent FFT of the last five periods.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vsig sig 0 dc {vdd/2} sin({vdd/2} {vdd/2-0.2} 100k)
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.control
set num_threads=1
tran 5n 70u 20u 10n
linearize v(out) v(sig)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.txt v(out) v(sig)
.endc
.end
