* offset: input offset in unity gain at VDD/2, out - in, one mismatch sample a run.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-5
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vin sig 0 {vdd/2}
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.control
set num_threads=1
op
let vos_mv = (v(out) - v(sig))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
