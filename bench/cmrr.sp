* cmrr: input offset against the common mode, 0.2 V to VDD-0.2 V in 50 mV steps. The amplifier
* follows in unity gain, so OUT sits at VCM; offset = out - in at each converged point.
* Rows go to cmrr.txt; measure/sweep.py (post) prints cmrr_db = 20 log10(range / p-p offset)
* and the worst incremental CMRR.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-5
.csparam vlo=0.2
.csparam npts={floor((vdd-0.4)/0.05+0.5)+1}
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
echo "vcm ok vos" > cmrr.txt
let k = 0
repeat $&npts
  let vv = vlo + k*0.05
  alter Vin dc = $&vv
  op
  let vos = v(out) - v(sig)
  echo "$&vv 1 $&vos" >> cmrr.txt
  destroy all
  let k = k + 1
end
.endc
.end
