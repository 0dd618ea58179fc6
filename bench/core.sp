* core: the drawn input core's total gm against the input common mode (open loop)
* The cm bench's sweep (bench/cm_sweep.inc: VCM 0 V to VDD in 50 mV steps, OUT held at VDD/2 by
* the servo, gm from the Miller integrator's gain at 100 kHz) on the whole buffer, where pr_input
* is the cell of signoff/pr_input.toml (its extraction, "c") and the blocks around it are their
* schematics, read in here: pr_bias biases it, pr_sum and pr_out load it, pr_steer sets the tail
* switches for normal mode. measure/sweep.py cm (post) prints gm_ratio (judged: core.gm_ratio)
* and ugf_min_mhz (for the record). Node voltages only: the extraction renumbers devices.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/netlist/pr_bias.spice
.include $ROOT/netlist/pr_steer.spice
.include $ROOT/netlist/pr_sum.spice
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
.include $ROOT/bench/cm_sweep.inc
.end
