* pm: phase margin in unity gain against the input common mode
* The loop stays closed as in use, OUT driving INN, the input through 1 kohm and the rated load
* on OUT; it is read by double injection at the OUT-INN junction (bench/pm_point.inc). VCM from
* 0.2 V to VDD-0.2 V in 50 mV steps, plus a 10 mV grid over VCS +- 0.45 V, where the pairs hand
* over and the gm peaks (VCS read from the first operating point). Rows go to pm.txt;
* measure/sweep.py (post) prints pm_min_deg, failing if any point is missing.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
* Every point's .sp finds its own operating point from scratch, where Newton's direct attempt
* fails at every point (500 iterations) before gmin stepping converges: go straight to gmin
* stepping, and let each gmin step give up after 20 iterations instead of 50 (a quarter fewer).
.options noopiter itl2=20
.csparam vlo=0.2
.csparam vhi={vdd-0.2}
.csparam ncoarse={floor((vdd-0.4)/0.05+0.5)+1}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vcm cm 0 {vdd/2}
Rinp cm inp 1k
* injection ports of bench/pm_point.inc: OUT to INN (1 ohm reference, no DC current) and OUT
* to ground (1 Gohm reference, its source set to the input level, so no DC current either)
Vtv out inn dc 0 portnum 1 z0 1
Vti out 0 dc 0 portnum 2 z0 1e9
.control
set num_threads=1
echo "vcm ok pm ugf" > pm.txt
let fine = vector(2)
op
let fine[0] = v(xdut.vcs) - 0.45
setplot const
destroy all
let vfine = fine[0]
let k = 0
let nall = ncoarse + 91
repeat $&nall
  if k < ncoarse
    let vv = vlo + k*0.05
  else
    let vv = vfine + (k-ncoarse)*0.01
  end
  if vv > vhi
    let vv = vhi
  end
  if vv < vlo
    let vv = vlo
  end
  .include $ROOT/bench/pm_point.inc
  let k = k + 1
end
.endc
.end
