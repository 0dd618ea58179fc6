* testmode: each pair alone through the buffer, and the switched-off tail
* Tail currents are read at the top netlist's current probes on the input core's drains (DN1 and
* DN2 for the n tail, DP1 and DP2 for the p tail), since the drawn leaves' device names are the
* extraction's. A UGF where the gain never reaches 1 is 0.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
.csparam vdddp={vddd}
.csparam vlo=0.5
.csparam vhi={vdd-0.5}
.csparam vhi2={vdd-0.2}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv tmn_x 0
Vtmn_edge tmn_x 0 pwl(0 0 1u 0 1.001u {vddd})
Vtmp tmp_drv 0 0
Vcm cm 0 {vdd/2}
Vac cm inp_drv dc 0 ac 1
Rinp inp_drv inp 1k
.control
set num_threads=1
save all
* cases k: vcm, TM_NOFF level, TM_POFF level
*   0 normal 0.5 V      1 TM_NOFF 0.5 V        (p alone, locked row)
*   2 normal 0.2 V      3 TM_POFF 0.2 V        (p off in its own range: off checks)
*   4 normal VDD-0.5 V  5 TM_POFF VDD-0.5 V    (n alone, locked row)
*   6 normal VDD-0.2 V  7 TM_NOFF VDD-0.2 V    (n off in its own range: off checks)
* The off checks sit 0.2 V inside the rails, where the other pair is off at every corner.
let cv = vector(8)
let cv[0] = vlo
let cv[1] = vlo
let cv[2] = 0.2
let cv[3] = 0.2
let cv[4] = vhi
let cv[5] = vhi
let cv[6] = vhi2
let cv[7] = vhi2
let cn = vector(8)*0
let cp = vector(8)*0
let cn[1] = vdddp
let cp[3] = vdddp
let cp[5] = vdddp
let cn[7] = vdddp
let ugfs = vector(8)*0 - 1
let itn = vector(8)*0 - 1
let itp = vector(8)*0 - 1
let k = 0
repeat 8
  let vv = cv[k]
  let vn = cn[k]
  let vp = cp[k]
  alter Vcm dc = $&vv
  alter Vtmn dc = $&vn
  alter Vtmp dc = $&vp
  op
  let itn[k] = i(v.xdut.vpdn1) + i(v.xdut.vpdn2)
  let itp[k] = i(v.xdut.vpdp1) + i(v.xdut.vpdp2)
  ac dec 20 1k 1g
  let adb = db(v(out)/(v(inp)-v(inn)))
  let amax = vecmax(adb)
  if amax > 0
    meas ac ugfk when adb=0 fall=1
    let ugfs[k] = ugfk
  else
    let ugfs[k] = 0
  end
  setplot const
  destroy all
  let k = k + 1
end
* a normal-mode UGF of 0 (a dead amplifier) must not divide by zero: floor it at 1 Hz,
* which turns the ratios into huge, failing numbers
let un = vector(4)
let un[0] = ugfs[0]
let un[1] = ugfs[2]
let un[2] = ugfs[4]
let un[3] = ugfs[6]
let j = 0
repeat 4
  if un[j] < 1
    let un[j] = 1
  end
  let j = j + 1
end
let ion = vector(2)
let ion[0] = itn[6]
let ion[1] = itp[2]
if ion[0] < 1e-12
  let ion[0] = 1e-12
end
if ion[1] < 1e-12
  let ion[1] = 1e-12
end
let p_ugf_ratio = ugfs[1]/un[0]
let n_ugf_ratio = ugfs[5]/un[2]
let noff_tail_pct = 100*abs(itn[7])/ion[0]
let poff_tail_pct = 100*abs(itp[3])/ion[1]
let noff_ugf_pct = 100*ugfs[7]/un[3]
let poff_ugf_pct = 100*ugfs[3]/un[1]
echo "p_ugf_ratio = $&p_ugf_ratio"
echo "n_ugf_ratio = $&n_ugf_ratio"
echo "noff_tail_pct = $&noff_tail_pct"
echo "poff_tail_pct = $&poff_tail_pct"
echo "noff_ugf_pct = $&noff_ugf_pct"
echo "poff_ugf_pct = $&poff_ugf_pct"
* pin edge: TM_NOFF rises at 1 us with the common mode at VDD-0.2 V (n-pair conducting)
alter Vcm dc = $&vhi2
alter Vtmp dc = 0
alter Vtmn dc = 0
tran 1n 2.2u 0 5n
let itnt = i(v.xdut.vpdn1) + i(v.xdut.vpdn2)
meas tran itn1 find itnt at=2u
let noff_tail_1us_pct = 100*abs(itn1)/ion[0]
echo "noff_tail_1us_pct = $&noff_tail_1us_pct"
.endc
.end
