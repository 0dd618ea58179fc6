* thd: total harmonic distortion in unity gain, 100 kHz sine from 0.2 V to VDD-0.2 V through 1 kohm, rated load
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
save v(out) v(xdut.vcs)

* The run starts from the operating point at the sine's starting value (VDD/2) and records one
* period after 2.5 us. That settles it: the hand-over level's kicks recover in about 0.5 us, and
* one period is all the coherent FFT (post) needs. A 20 ns step limit gives the 10 ns limit's
* thd_db within 0.01 dB at the five corners and in 20 samples at fs_hot, in two thirds of the time.
tran 5n 12.5u 2.5u 20n

* hand-over level's kick over the recorded period
let vcs_kick_mv = 1e3*(vecmax(v(xdut.vcs)) - vecmin(v(xdut.vcs)))
echo "vcs_kick_mv = $&vcs_kick_mv"

* output on a uniform 5 ns grid
linearize v(out)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd.txt v(out)
.endc
.end
