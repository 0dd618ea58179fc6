* pd_runs.inc: the power-down runs that a deck lists in runs (indices into the table below),
* inside its .control; wake = 1 writes the wake-up runs' waveforms (wkK) and runs them to their
* end, wake = 0 stops the runs of both kinds at 10.6 us, after the supply current is read.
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
let i = 0
let nruns = length(runs)
repeat $&nruns
  let k = runs[i]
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
  if wake = 0
    if kinds[k] = 2
      let tend = 10.6e-6
    end
  end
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
  if wake = 1
    if kinds[k] > 0
      if kinds[k] < 3
        linearize v(out) v(sig)
        wrdata wk$&k v(out) v(sig)
      end
    end
  end
  setplot const
  destroy all
  let i = i + 1
end

