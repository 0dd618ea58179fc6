* pd: power-down supply current, output leakage and wake-up
* Runs k (PD is driven through 1 kohm with 10 ns edges):
*   0, 1: input 0.3 V, VDD-0.3 V; PD high from 0.5 us to 10.5 us; supply current and the
*         class-AB control pair's current at 10.5 us (at the top netlist's probe on GP, which
*         also carries the off cascode's leakage); wake-up after 10.5 us
*   2, 3: as 0 with TM_NOFF, then TM_POFF, high throughout; supply current at 10.5 us
*   4..7: powered down from the start with VCS at 0 V (4, 5) or VDD (6, 7), inputs 0.3 V and
*         VDD-0.3 V; PD falls at 0.5 us; wake-up after it
*   8:    powered down, no load, OUT forced to 0.1 V and, from 5 us, to VDD-0.1 V; OUT current
*         at 4.9 us and 10 us
*   9:    as 0, but VDDD is removed together with PD at 10.5 us: the buffer must wake as well
*   10:   as 0 with the reference off: supply current at 10.5 us (idd_noref_ua, for the record)
* The supply current is VDD's and VDDD's; the reference comes from its own source, the pins from
* theirs. Wake-up runs write wkK (post: measure/settle.py, the time after PD falls until
* |OUT - IN| stays within 1 mV, the 6 us left of the run if never).
.include $ROOT/netlist/poise_rail.spice
.options method=gear reltol=1e-4
.csparam vddp={vdd}
.csparam vdddp={vddd}
.param vinlev=0.3 tmnv=0 tmpv=0 pdinit=0 pdup=0.5u pddown=10.5u vcs0=0 rl=20k rf=1e12 vf2=0.1
.param vdddend=1 iref=10u
.ic v(xdut.vcs)={vcs0}
Vdd vdd 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} {pddown} {vddd} {pddown+10n} {vddd*vdddend})
Vref vref 0 {vdd}
Iref vref ibias {iref}
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid {rl}
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Vtmn tmn_drv 0 {tmnv}
Vtmp tmp_drv 0 {tmpv}
Rtmn tmn_drv tmn 1k
Rtmp tmp_drv tmp 1k
Vpd pd_drv 0 pwl(0 {pdinit*vddd} {pdup} {pdinit*vddd} {pdup+10n} {vddd} {pddown} {vddd} {pddown+10n} 0)
Rpd pd_drv pd 1k
Vsig sig 0 {vinlev}
Rinp sig inp 1k
Vfb out inn 0

* output forcing, open (rf = 1e12) except in run 8
Vforce force 0 pwl(0 0.1 5u 0.1 5.01u {vf2})
Rforce force forceam {rf}
Vam forceam out 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point of normal mode, for the runs that keep VCS where it is
op
let vcsop = v(xdut.vcs)
set vcsfin = "$&vcsop"
setplot const

* the runs: input, test pins, start in power-down, VCS start (0: as it is, 1: 0 V, 2: VDD),
* length in us, kind (0: supply current, 1: wake-up, 2: both, 3: OUT current, 4: supply current
* without the reference)
compose vins   values 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3
let vins[1] = vddp - 0.3
let vins[5] = vddp - 0.3
let vins[7] = vddp - 0.3
compose tmns   values 0 0 1 0 0 0 0 0 0 0 0
compose tmps   values 0 0 0 1 0 0 0 0 0 0 0
compose starts values 0 0 0 0 1 1 1 1 1 0 0
compose vcsk   values 0 0 0 0 1 1 2 2 2 0 0
compose tends  values 16.5 16.5 10.6 10.6 6.5 6.5 6.5 6.5 10.1 16.5 10.6
compose kinds  values 2 2 0 0 1 1 1 1 3 1 4

* failing values until measured
let isups = vector(11)*0 + 1e3
let leak = vector(2)*0 + 1e3
let pins = vector(2)*0 + 1e3
let pairs = vector(2)*0 + 1e3
let k = 0
repeat 11
  let vk = vins[k]
  let tnk = tmns[k]*vdddp
  let tpk = tmps[k]*vdddp
  let sk = starts[k]
  alterparam vinlev = $&vk
  alterparam tmnv = $&tnk
  alterparam tmpv = $&tpk
  alterparam pdinit = $&sk
  alterparam vcs0 = $vcsfin
  if vcsk[k] = 1
    alterparam vcs0 = 0
  end
  if vcsk[k] = 2
    alterparam vcs0 = $&vddp
  end
  alterparam pdup = 0.5u
  alterparam pddown = 10.5u
  if sk = 1
    alterparam pdup = 0.2u
    alterparam pddown = 0.5u
  end
  alterparam rl = 20k
  alterparam rf = 1e12
  alterparam vf2 = 0.1
  if k = 8
    alterparam pddown = 20u
    alterparam rl = 1e12
    alterparam rf = 1
    let vhi = vddp - 0.1
    alterparam vf2 = $&vhi
  end
  alterparam vdddend = 1
  if k = 9
    alterparam vdddend = 0
  end
  alterparam iref = 10u
  if k = 10
    alterparam iref = 0
  end
  let tend = tends[k]*1e-6
  reset
  save all
  * With a step limit of 50 ns or more ngspice's timestep collapsed at IBIAS as the VBN_T
  * switch closed on wake-up (tt, and a fault copy), so the runs keep 20 ns.
  tran 10n $&tend 0 20n

  let isup = -(i(Vdd) + i(Vddd))
  if kinds[k] = 0
    meas tran iddk find isup at=10.5u
    let isups[k] = iddk*1e6
  end
  if kinds[k] = 2
    meas tran iddk find isup at=10.5u
    let isups[k] = iddk*1e6
    let ipin = -i(Vpd)
    meas tran ipink find ipin at=10.5u
    let iab = abs(i(v.xdut.vpgp))
    meas tran iabk find iab at=10.5u
    let pins[k] = ipink*1e6
    let pairs[k] = iabk*1e6
  end
  if kinds[k] = 4
    meas tran iddk find isup at=10.5u
    let isups[k] = iddk*1e6
  end
  if kinds[k] = 3
    let iout = abs(i(Vam))
    meas tran ilo find iout at=4.9u
    meas tran ihi find iout at=10u
    let leak[0] = ilo*1e6
    let leak[1] = ihi*1e6
  end
  if kinds[k] > 0
    if kinds[k] < 3
      linearize v(out) v(sig)
      wrdata wk$&k v(out) v(sig)
    end
  end
  setplot const
  destroy all
  let k = k + 1
end

let idd_ua = vecmax(isups[0,3])
let out_leak_ua = vecmax(leak)
let pd_pin_ua = vecmax(pins)
let abpair_ua = vecmax(pairs)
let idd_noref_ua = isups[10]
echo "idd_ua = $&idd_ua"
echo "out_leak_ua = $&out_leak_ua"
echo "abpair_ua = $&abpair_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "idd_noref_ua = $&idd_noref_ua"
.endc
.end
