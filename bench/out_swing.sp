* out_swing: the output stage's swing at rated load, open loop with 100 mV of differential drive
* pr_out is the configuration's cell (its extraction); the blocks around it are read in here.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/netlist/pr_bias.spice
.include $ROOT/netlist/pr_steer.spice
.include $ROOT/netlist/pr_input.spice
.include $ROOT/netlist/pr_sum.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
.csparam vsup={vdd}
.control
set num_threads=1
let vlow = vsup/2 - 0.1
let vhigh = vsup/2 + 0.1
dc Vinp $&vlow $&vhigh 0.2
let vol = v(out)[0]
let voh = v(out)[1]
let top_mv = 1000*(vsup - voh)
let bottom_mv = 1000*vol
let headroom_mv = top_mv
if bottom_mv > top_mv
  let headroom_mv = bottom_mv
end
echo "headroom_mv = $&headroom_mv"
echo "top_mv = $&top_mv"
echo "bottom_mv = $&bottom_mv"
.endc
.end
