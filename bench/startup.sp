* startup: time for the unity-gain output to reach its input after power-up.
* Runs (event = end of the VDD ramp, or the reference's arrival in run 4):
*   0: VDD ramp 0 -> VDD in 10 us, input 0.3 V      1: same, input VDD-0.3 V
*   2: VDD ramp in 1 ms, input 0.3 V                3: same, input VDD-0.3 V
*   4: VDD ramp in 10 us, IBIAS 50 us late, VDDD absent (0 V), input 0.3 V
* The input at VDD-0.3 V follows the ramp (it can't exceed the supply). Each run writes
* suK (no extension); measure/settle.py (post) prints settle_us: after the event, the time until
* |OUT - IN| stays within 1 mV, the run length if never (a dead output at VDD/2 is far off).
* The deck also prints, as project rows, the worst deviation 20 us after the event from the
* value 60 us after it, of the supply current (idd_dev_pct) and of every bias line measured
* from its own rail (bias_dev_pct).
.include $ROOT/netlist/poise_rail.spice
.options method=gear reltol=1e-4
.param tr=10u tib=0 vinhi=0 vdddon=1 tbrk=1
Vdd vdd 0 pwl(0 0 {tr} {vdd})
Vddd vddd 0 pwl(0 0 {tr} {vddd*vdddon})
Iref vdd ibias pwl(0 0 {tib} 0 {tib+10n} 10u)
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Rtmn tmn 0 1k
Rtmp tmp 0 1k
Rpd pd 0 1k
Bsig sig 0 V = {vinhi} > 0.5 ? max(V(vdd)-0.3, 0) : min(0.3, V(vdd))
Rinp sig inp 1k
Vfb out inn 0
* The 1 ms ramps run at a 1 us step limit; from the ramp's end this idle source's breakpoints,
* every 50 ns, give the settling the same time points as the 10 us runs.
Vbrk brk 0 pwl(0 0 50n 0) r=0 td={tbrk}
Rbrk brk 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let trs = vector(5)
let trs[0] = 10e-6
let trs[1] = 10e-6
let trs[2] = 1e-3
let trs[3] = 1e-3
let trs[4] = 10e-6
let hi = vector(5)*0
let hi[1] = 1
let hi[3] = 1
* worst[0]: bias lines, worst[1]: supply current, deviation in %
let worst = vector(2)*0
let k = 0
repeat 5
  let trk = trs[k]
  let hik = hi[k]
  let tev = trk
  let tibk = 0
  let vdk = 1
  if k = 4
    let tibk = trk + 50e-6
    let tev = tibk
    let vdk = 0
  end
  alterparam tr = $&trk
  alterparam tib = $&tibk
  alterparam vinhi = $&hik
  alterparam vdddon = $&vdk
  reset
  let tend = tev + 60e-6
  let t20 = tev + 20e-6
  let tlast = tend - 20e-9
  if trk > 100e-6
    alterparam tbrk = $&trk
    reset
    tran 10n $&tend 0 1u
  else
    alterparam tbrk = 1
    reset
    tran 10n $&tend 0 50n
  end
  let y = -i(Vdd)
  meas tran ya find y at=$&t20
  meas tran yb find y at=$&tlast
  let dev = 100*abs(ya - yb)/abs(yb)
  if dev > worst[1]
    let worst[1] = dev
  end
  foreach net vbn_t vcn vab_n vcs
    let y = v(xdut.$net)
    meas tran ya find y at=$&t20
    meas tran yb find y at=$&tlast
    let dev = 100*abs(ya - yb)/abs(yb)
    if dev > worst[0]
      let worst[0] = dev
    end
  end
  foreach net vbp_t vbp_f vcp vab_p
    let y = v(vdd) - v(xdut.$net)
    meas tran ya find y at=$&t20
    meas tran yb find y at=$&tlast
    let dev = 100*abs(ya - yb)/abs(yb)
    if dev > worst[0]
      let worst[0] = dev
    end
  end
  linearize v(out) v(sig)
  wrdata su$&k v(out) v(sig)
  setplot const
  destroy all
  let k = k + 1
end
let bias_dev_pct = worst[0]
let idd_dev_pct = worst[1]
echo "bias_dev_pct = $&bias_dev_pct"
echo "idd_dev_pct = $&idd_dev_pct"
.endc
.end
