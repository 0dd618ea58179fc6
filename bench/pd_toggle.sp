* pd_toggle: five power-down periods at a 20 us period, PD high from 5 us for 10 us of every 20
* Runs k: input 0.3 V (0) and VDD-0.3 V (1). Each writes tgK for the wake-up after every falling
* edge (post: measure/settle.py with a window up to the next rising edge). At the end of every
* normal window the deck reads both tails and the output devices at the top netlist's current
* probes (as the testmode bench does), and prints the least of each over all windows and runs as a fraction of
* its value before the first power-down (tails_min_ratio, out_min_ratio). The p tail has no
* path at VDD-0.3 V, where the p-pair is off, so it is judged in run 0 alone, where under 1 uA
* before the first power-down reads as a ratio of 0.
.include $ROOT/netlist/poise_rail.spice
.options method=gear reltol=1e-4
.csparam vddp={vdd}
.param vinlev=0.3
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref 0 {vdd}
Iref vref ibias 10u
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Rtmn tmn 0 1k
Rtmp tmp 0 1k
Vpd pd_drv 0 pulse(0 {vddd} 5u 10n 10n 10u 20u 5)
Rpd pd_drv pd 1k
Vsig sig 0 {vinlev}
Rinp sig inp 1k
Vfb out inn 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let vins = vector(2)
let vins[0] = 0.3
let vins[1] = vddp - 0.3
* least[0]: tails, least[1]: output devices
let least = vector(2)*0 + 1e3
let k = 0
repeat 2
  let vk = vins[k]
  alterparam vinlev = $&vk
  reset
  save all
  tran 10n 105u 0 20n
  let itn = i(v.xdut.vpdn1) + i(v.xdut.vpdn2)
  let itp = i(v.xdut.vpdp1) + i(v.xdut.vpdp2)
  let ipo = abs(i(v.xdut.vpoutp))
  let ino = abs(i(v.xdut.vpoutn))

  * values before the first power-down
  meas tran tn0 find itn at=4.9u
  meas tran tp0 find itp at=4.9u
  meas tran po0 find ipo at=4.9u
  meas tran no0 find ino at=4.9u

  * end of every normal window
  let w = 0
  repeat 5
    let tw = 24.9e-6 + 20e-6*w
    meas tran tnw find itn at=$&tw
    meas tran tpw find itp at=$&tw
    meas tran pow find ipo at=$&tw
    meas tran now find ino at=$&tw
    let ratios = vector(4)*0 + 1e3
    let ratios[0] = tnw/tn0
    if k = 0
      let ratios[1] = 0
      if tp0 > 1e-6
        let ratios[1] = tpw/tp0
      end
    end
    let ratios[2] = pow/po0
    let ratios[3] = now/no0
    foreach j 0 1 2 3
      let kind = floor($j/2)
      if ratios[$j] < least[kind]
        let least[kind] = ratios[$j]
      end
    end
    let w = w + 1
  end
  linearize v(out) v(sig)
  wrdata tg$&k v(out) v(sig)
  setplot const
  destroy all
  let k = k + 1
end
let tails_min_ratio = least[0]
let out_min_ratio = least[1]
echo "tails_min_ratio = $&tails_min_ratio"
echo "out_min_ratio = $&out_min_ratio"
.endc
.end
