* cm: total input gm and unity-gain frequency against the input common mode (open loop)
* VCM from 0 V to VDD in 50 mV steps, both ends included; OUT held at VDD/2 by the servo.
* gm is taken from the Miller integrator's gain at 100 kHz, gm = 2 pi f Cm |A|, with the
* nominal Cm = 2 pF (two 1 pF Miller capacitors; Cm cancels in gm_ratio). UGF from an AC sweep.
* Each point writes a row of cm.txt; measure/sweep.py (post) prints gm_ratio and ugf_min_mhz,
* and a failing figure if any point is missing.
* First the shifter's own figures (design review R1, R2), printed for the record:
*   shift_req_v  the replica's target: p-pair edge gate level VA minus n-pair edge VB
*   shift_v      the real shift, V(GPP) - V(INP), with the input common mode at VB
*   floor_v      the follower's Vsg there (the shifter's floor; shift - floor is the I R part)
*   ifol_ua      the follower's current there (fixed part plus It)
*   fol_gain     small-signal gain from INP to the p gate at 10 kHz, VCM = 0.3 V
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
save all @n.xdut.xin.xms1.nsg13_hv_pmos[ids]
let res = vector(5)
op
let res[0] = v(xdut.xbias.va_p) - v(xdut.xbias.vb_n)
let vb = v(xdut.xbias.vb_n)
alter Vcm dc = $&vb
op
let res[1] = v(xdut.xin.gpp) - v(inp)
let res[2] = v(xdut.xin.sp) - v(inp)
let res[3] = abs(@n.xdut.xin.xms1.nsg13_hv_pmos[ids])*1e6
alter Vcm dc = 0.3
op
ac lin 1 10k 10k
let res[4] = mag(v(xdut.xin.gpp)/v(inp))
setplot const
destroy all
let shift_req_v = res[0]
let shift_v = res[1]
let floor_v = res[2]
let ifol_ua = res[3]
let fol_gain = res[4]
echo "shift_req_v = $&shift_req_v"
echo "shift_v = $&shift_v"
echo "floor_v = $&floor_v"
echo "ifol_ua = $&ifol_ua"
echo "fol_gain = $&fol_gain"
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
