* sum_ol: open-loop DC gain at mid-rail, rated load, measured as bench/ol.sp does
* pr_sum is the configuration's cell (its extraction); the blocks around it are read in here.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/netlist/pr_bias.spice
.include $ROOT/netlist/pr_steer.spice
.include $ROOT/netlist/pr_input.spice
.include $ROOT/netlist/pr_out.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vcm cm 0 {vdd/2}
Vac cm inp_drv dc 0 ac 1
Rinp inp_drv inp 1k
.control
set num_threads=1
op
ac dec 10 0.5 10
let adb = db(v(out)/(v(inp)-v(inn)))
meas ac gain_db find adb at=1
.endc
.end
