* iq: the output stage's quiescent current against the input common mode (design review R4)
* Open loop, OUT held at VDD/2 by the servo, DC sweep of VCM from 0 V to VDD in 50 mV steps.
* iq_dev_pct = 100 (max - min) / (max + min) of I(MPO), read at the top netlist's probe on the
* output stage's supply: the +- deviation about the middle.
* Also prints iq_min_ua and iq_max_ua. A point the sweep could not reach leaves the vector
* short, which fails the count check below.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
.csparam npts={floor(vdd/0.05+0.5)+1}
.csparam vmax={vdd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vcm cm 0 0
Rinp cm inp 1k
.control
set num_threads=1
save all
dc Vcm 0 $&vmax 0.05
let ip = abs(i(v.xdut.vpoutp))
let n = length(ip)
if n < npts
  echo "iq: only $&n of $&npts sweep points were computed"
  let iq_dev_pct = 1000
else
  let imax = vecmax(ip)
  let imin = vecmin(ip)
  let iq_dev_pct = 100*(imax - imin)/(imax + imin)
  let iq_min_ua = imin*1e6
  let iq_max_ua = imax*1e6
  echo "iq_min_ua = $&iq_min_ua"
  echo "iq_max_ua = $&iq_max_ua"
end
echo "iq_dev_pct = $&iq_dev_pct"
.endc
.end
