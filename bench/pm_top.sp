* pm_top: phase margin over the hand-over on the whole buffer as drawn and extracted
* The loop is read as in bench/pm.sp (double injection at the OUT-INN junction, bench/pm_point.inc)
* at 11 input levels from VCS - 0.2 V to VCS + 0.2 V (VCS read from the first operating point),
* closest from VCS to 0.1 V above it, where the margin is lowest. Rows go to pm.txt;
* measure/sweep.py pm (post) prints pm_min_deg.
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
.options noopiter itl2=20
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
let level = vector(2)
op
let level[0] = v(xdut.vcs)
setplot const
destroy all
compose offsets values (-0.2) (-0.1) (-0.05) 0 0.02 0.04 0.06 0.08 0.1 0.15 0.2
let k = 0
let n = length(offsets)
repeat $&n
  let vv = level[0] + offsets[k]
  .include $ROOT/bench/pm_point.inc
  let k = k + 1
end
.endc
.end
