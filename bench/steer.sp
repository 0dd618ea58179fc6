* steer: the steering block's six outputs in every pin state, with VDDD present and absent
* pr_steer is the configuration's cell (its extraction); the blocks around it are read in here,
* so IBIAS sees the reference diode of pr_bias and the outputs their loads in the buffer.
* The supplies and the reference ramp up from 0 V in 10 us, so the run starts from a trivial
* operating point (the buffer's own one needed source stepping). Then states k, each held for
* hold (the last for hold8), pins driven through 1 kohm:
*   0..7: TM_NOFF = bit 0, TM_POFF = bit 1, PD = bit 2 of k, VDDD present
*   8:    VDDD removed and every pin low at the same edge; XPD then falls on its sink alone
* State 0 begins with the ramp and lasts until start + hold. Each output is read 50 ns before
* its state ends and compared with the rail of the decode: NOFF = TM_NOFF and not TM_POFF and
* not PD, POFF likewise, PD_H = PD, NOFF_B, POFF_B and PD_L their complements, and state 8 as
* state 0.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/netlist/pr_bias.spice
.include $ROOT/netlist/pr_input.spice
.include $ROOT/netlist/pr_sum.spice
.include $ROOT/netlist/pr_out.spice
.options method=gear reltol=1e-4
.csparam vddp={vdd}
.param ramp=10u start=20u hold=5u hold8=20u
.csparam startp={start}
.csparam holdp={hold}
.csparam hold8p={hold8}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd} {start+8*hold} {vddd} {start+8*hold+10n} 0)
Iref vdd ibias pwl(0 0 {ramp} 10u)
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Esig sig 0 vdd 0 0.5
Rinp sig inp 1k
Vfb out inn 0

* pin drivers: k counts in binary, every pin low again in state 8
Vtmn tmn_drv 0 pwl(0 0
+ {start+hold} 0 {start+hold+10n} {vddd} {start+2*hold} {vddd} {start+2*hold+10n} 0
+ {start+3*hold} 0 {start+3*hold+10n} {vddd} {start+4*hold} {vddd} {start+4*hold+10n} 0
+ {start+5*hold} 0 {start+5*hold+10n} {vddd} {start+6*hold} {vddd} {start+6*hold+10n} 0
+ {start+7*hold} 0 {start+7*hold+10n} {vddd} {start+8*hold} {vddd} {start+8*hold+10n} 0)
Vtmp tmp_drv 0 pwl(0 0
+ {start+2*hold} 0 {start+2*hold+10n} {vddd} {start+4*hold} {vddd} {start+4*hold+10n} 0
+ {start+6*hold} 0 {start+6*hold+10n} {vddd} {start+8*hold} {vddd} {start+8*hold+10n} 0)
Vpd pd_drv 0 pwl(0 0
+ {start+4*hold} 0 {start+4*hold+10n} {vddd} {start+8*hold} {vddd} {start+8*hold+10n} 0)
Rtmn tmn_drv tmn 1k
Rtmp tmp_drv tmp 1k
Rpd pd_drv pd 1k

.control
set num_threads=1
save v(xdut.noff) v(xdut.noff_b) v(xdut.poff) v(xdut.poff_b) v(xdut.pd_h) v(xdut.pd_l)
let tend = startp + 8*holdp + hold8p
tran 10n $&tend 0 20n

* expected levels in VDD, states 0 to 8
compose enoff values 0 1 0 0 0 0 0 0 0
compose epoff values 0 0 1 0 0 0 0 0 0
compose epdh  values 0 0 0 0 1 1 1 1 0
let errs = vector(54)*0 + 1e3
let k = 0
repeat 9
  let tk = startp + (k + 1)*holdp - 50n
  if k = 8
    let tk = tend - 50n
  end
  meas tran vnoff find v(xdut.noff) at=$&tk
  meas tran vnoffb find v(xdut.noff_b) at=$&tk
  meas tran vpoff find v(xdut.poff) at=$&tk
  meas tran vpoffb find v(xdut.poff_b) at=$&tk
  meas tran vpdh find v(xdut.pd_h) at=$&tk
  meas tran vpdl find v(xdut.pd_l) at=$&tk
  let j = 6*k
  let errs[j] = abs(vnoff - enoff[k]*vddp)
  let j = j + 1
  let errs[j] = abs(vnoffb - (1 - enoff[k])*vddp)
  let j = j + 1
  let errs[j] = abs(vpoff - epoff[k]*vddp)
  let j = j + 1
  let errs[j] = abs(vpoffb - (1 - epoff[k])*vddp)
  let j = j + 1
  let errs[j] = abs(vpdh - epdh[k]*vddp)
  let j = j + 1
  let errs[j] = abs(vpdl - (1 - epdh[k])*vddp)
  let k = k + 1
end
let level_err_pct = 100*vecmax(errs)/vddp
echo "level_err_pct = $&level_err_pct"
.endc
.end
