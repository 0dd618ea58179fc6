* model bench: power-down at 0.3 V and VDD-0.3 V in unity gain, PD high from 0.5 us to 10.5 us
* as in the pd bench: the supply current less the reference at 10.5 us (pd.txt), then the
* wake-up (pd0.txt, pd1.txt). Run last in bench/model_runs.inc, and alone for the model's
* wake-up lag (measure/model_bench.py).
alter Rinn resistance = 1e12
alter Rfb resistance = 1m
let vpds = vector(2)
let vpds[0] = 0.3
let vpds[1] = vmax - 0.3
let ipds = vector(2)
alter @Vpd[pwl] = [ 0 0 0.5u 0 0.51u $&vdddp 10.5u $&vdddp 10.51u 0 ]
let k = 0
repeat 2
  let vv = vpds[k]
  alter Vcm dc = $&vv
  tran 10n 16.5u 0 20n
  let isup = -(i(vdd) + i(vddd)) - 10u
  meas tran ipdk find isup at=10.5u
  let ipds[k] = ipdk
  linearize v(out) v(inp)
  if k = 0
    wrdata pd0.txt v(out) v(inp)
  else
    wrdata pd1.txt v(out) v(inp)
  end
  setplot const
  destroy all
  let k = k + 1
end
alter @Vpd[pwl] = [ 0 0 1 0 ]
let ipd0 = ipds[0]
let ipd1 = ipds[1]
echo "name value" > pd.txt
echo "ipd_lo $&ipd0" >> pd.txt
echo "ipd_hi $&ipd1" >> pd.txt
