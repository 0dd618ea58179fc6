* noise: input-referred noise density in unity gain at the rated load, .noise at three input levels
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4 sparse
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
* The source drives INP directly (0 ohm). The 1 kohm source of the thd and cin benches would add
* its own 4.07 nV/rtHz at 27 C, which belongs to the source and not to the buffer.
Vsig inp 0 dc {vdd/2} ac 1
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.include $ROOT/bench/noise_runs.inc
.end
