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
.include $ROOT/bench/ol.inc
.end
