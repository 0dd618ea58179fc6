* follow: the whole buffer in unity gain following a staircase of telemetry levels through
* 1 kohm with 10 ns edges, rated load. Levels: VDD/2, 0.2 V, VDD-0.2 V (full scale up),
* VDD/2, 0.45 V and 1.05 V (both sides of the pairs' hand-over), 0.2 V, VDD-0.2 V, 0.2 V
* (full scale both ways). Each level lasts 3 us. measure/settle.py (post) prints err_mv (worst
* settled |out - in|), settle_us (worst time until out stays within 1 mV of its settled value)
* and overshoot_mv (largest excursion of out past its new settled level).
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
.param lo=0.2 hi={vdd-0.2} md={vdd/2} ha=0.45 hb=1.05 te=10n
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vsig sig 0 pwl(0 {md} 3u {md} {3u+te} {lo} 6u {lo} {6u+te} {hi} 9u {hi} {9u+te} {md}
+ 12u {md} {12u+te} {ha} 15u {ha} {15u+te} {hb} 18u {hb} {18u+te} {lo} 21u {lo} {21u+te} {hi}
+ 24u {hi} {24u+te} {lo})
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.control
set num_threads=1
tran 2n 27u 0 5n
linearize v(out) v(sig)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata follow.txt v(out) v(sig)
.endc
.end
