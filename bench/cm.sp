* cm: total input gm and unity-gain frequency against the input common mode (open loop)
* VCM from 0 V to VDD in 50 mV steps, both ends included; OUT held at VDD/2 by the servo.
* gm is taken from the Miller integrator's gain at 100 kHz, gm = 2 pi f Cm |A|, with
* Cm = 2.66 pF, a fixed scale 2% under the two Miller capacitors' typical 2.71 pF (Cm cancels in
* gm_ratio). UGF from an AC sweep.
* Each point writes a row of cm.txt; measure/sweep.py (post) prints gm_ratio and ugf_min_mhz,
* and a failing figure if any point is missing. The sweep itself is bench/cm_sweep.inc, shared
* with bench/core.sp (the same sweep on the drawn and extracted input core).
* First the hand-over figures, printed for the record (node voltages only, so they hold on
* the extracted core):
*   vcs_v        the n side's hand-over level VCS
*   shift_v      the follower's shift V(GPP) - V(INP) with the input common mode at VCS
*   align_mv     VCS + shift_v - VA_P: the real follower against its replica in pr_bias
*   tail_vds_v   the n tail's drain voltage with VCM = 0 (switch carrying the tail): its headroom
*   src_vsd_v    VDD - V(GPP) with VCM at VCS: the follower source's headroom at the hand-over
*   fol_gain     small-signal gain from INP to the p gate at 10 kHz, VCM = 0.3 V
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vcm cm 0 {vdd/2}
Vac cm inp_drv dc 0 ac 1
Rinp inp_drv inp 1k
.control
set num_threads=1
let res = vector(6)
alter Vcm dc = 0
op
let res[3] = v(xdut.xin.tn)
let vc = v(xdut.vcs)
alter Vcm dc = $&vc
op
let res[0] = v(xdut.vcs)
let res[1] = v(xdut.xin.gpp) - v(inp)
let res[2] = (v(xdut.vcs) + v(xdut.xin.gpp) - v(inp) - v(xdut.xbias.va_p))*1e3
let res[4] = v(vdd) - v(xdut.xin.gpp)
alter Vcm dc = 0.3
op
ac lin 1 10k 10k
let res[5] = mag(v(xdut.xin.gpp)/v(inp))
setplot const
destroy all
let vcs_v = res[0]
let shift_v = res[1]
let align_mv = res[2]
let tail_vds_v = res[3]
let src_vsd_v = res[4]
let fol_gain = res[5]
echo "vcs_v = $&vcs_v"
echo "shift_v = $&shift_v"
echo "align_mv = $&align_mv"
echo "tail_vds_v = $&tail_vds_v"
echo "src_vsd_v = $&src_vsd_v"
echo "fol_gain = $&fol_gain"
.endc
.include $ROOT/bench/cm_sweep.inc
.end
