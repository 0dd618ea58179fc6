* cm_sweep.inc: the input common-mode sweep shared by bench/cm.sp and bench/core.sp.
* VCM from 0 V to VDD in 50 mV steps, both ends included, with OUT held at VDD/2 by the servo
* (bench/servo.inc); each point writes "vcm ok gm ugf" to cm.txt, which measure/sweep.py cm reads.
* gm = 2 pi f Cm |A| at 100 kHz with Cm = 2.66 pF as in bench/cm.sp (Cm cancels in gm_ratio); UGF where
* the open-loop gain crosses 0 dB. The ac analysis finds its own operating point, so no op
* precedes it. Node voltages only (no device probes), so it runs on an
* extracted netlist too. Needs the sources Vcm (common mode) and the nodes inp, inn, out.
.csparam vmax={vdd}
.csparam npts={floor(vdd/0.05+0.5)+1}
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
  ac dec 20 10k 1g
  let adb = db(v(out)/(v(inp)-v(inn)))
  meas ac a100k find adb at=100k
  meas ac ugf when adb=0
  let gm = 2*pi*1e5*2.66e-12*10^(a100k/20)
  echo "$&vv 1 $&gm $&ugf" >> cm.txt
  destroy all
  let k = k + 1
end
.endc
