* cm: total input gm and unity-gain frequency against the input common mode (open loop)
* VCM from 0 V to VDD in 50 mV steps, both ends included; OUT held at VDD/2 by the servo.
* gm is taken from the Miller integrator's gain at 100 kHz, gm = 2 pi f Cm |A|, with the
* nominal Cm = 2 pF (two 1 pF Miller capacitors; Cm cancels in gm_ratio). UGF from an AC sweep.
* Each point writes a row of cm.txt; measure/sweep.py (post) prints gm_ratio and ugf_min_mhz,
* and a failing figure if any point is missing.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
.csparam vmax={vdd}
.csparam npts={floor(vdd/0.05+0.5)+1}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vcm cm 0 {vdd/2}
Vac cm inp_drv dc 0 ac 1
Rinp inp_drv inp 1k
.control
set num_threads=1
echo "vcm ok gm ugf" > cm.txt
let k = 0
repeat $&npts
  let vv = k*0.05
  if vv > vmax
    let vv = vmax
  end
  alter Vcm dc = $&vv
  op
  ac dec 20 10k 1g
  let adb = db(v(out)/(v(inp)-v(inn)))
  meas ac a100k find adb at=100k
  meas ac ugf when adb=0
  let gm = 2*pi*1e5*2e-12*10^(a100k/20)
  echo "$&vv 1 $&gm $&ugf" >> cm.txt
  destroy all
  let k = k + 1
end
.endc
.end
