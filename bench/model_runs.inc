* model bench runs, the same for the transistors and for the model (bench/model_fixture.inc):
*   sweep.txt   mode vcm k ugf: open-loop |A| at 100 kHz times 2 pi 100 kHz (gm/Cm) against
*               VCM, in normal mode (0), TM_NOFF (1, p-pair alone) and TM_POFF (2, n-pair
*               alone); the UGF only in the model's normal-mode sweep (else 0)
*   outlev.txt  vcm k: normal-mode |A| at 100 kHz times 2 pi 100 kHz in unity gain, OUT at the
*               input level, near each rail, where the output stage's gain falls
*   ugf.txt     vcm ugf phase: open-loop UGF and phase there, normal mode, at the five points
*   resp_p.txt, resp_n.txt   frequency hdb hph: open-loop response, 100 kHz to 1 GHz, at 1.0 V
*               (p-pair alone) and VDD-0.2 V (n-pair alone)
*   dc.txt      name value: hand-over level, DC gain at VDD/2, supply current, IBIAS pin,
*               output swing at each rail (open loop, 50 mV overdrive), rated load; unity-gain
*               offset (out - in) at 0.5 V and VDD-0.5 V, where one pair works alone
*   slew.txt    unity-gain transient: 0.8 V steps in the p-pair's range, then in the n-pair's
*   tails.txt   unity-gain transient at 0.5 V (the p tail in full, the n tail through its
*               current switch): TM_NOFF pulse, then TM_POFF pulse; the tail currents read at
*               the top netlist's probes on the input core's drains (transistors only)
*   thd.txt     unity gain, 100 kHz sine from 0.2 V to VDD-0.2 V through the 1 kohm source as
*               in the thd bench: one settled period of OUT, INP and the source (inp_drv), and
*               VCS for the transistors
*   pd0.txt, pd1.txt   unity gain at 0.3 V and VDD-0.3 V, PD high from 0.5 us to 10.5 us as in
*               the pd bench: OUT and INP; pd.txt the supply current at 10.5 us less the
*               reference, for each
* The operating point (bench/model_op.inc) and the gm sweeps (bench/model_sweep.inc) are
* shared with the model_gm bench (bench/model_gm.inc).
* Each ac analysis finds its own operating point (no op before it).
* Needs .csparam vmax (VDD), vdddp (VDDD), vho (hand-over VCM, or -1: read VCS), xtor (1 for
* the transistors).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
if xtor = 1
  save all
end
.include model_op.inc
let vpts = vector(5)

* DC gain at VDD/2
ac dec 10 0.5 10
let adb = db(v(out)/(v(inp)-v(inn)))
meas ac gdb find adb at=1
let res[3] = gdb
setplot const
destroy all

* output swing: open loop, 50 mV overdrive each way, servo off
alter Gsv gain = 0
alter Vac dc = -0.05
op
let res[4] = v(out)
alter Vac dc = 0.05
op
let res[5] = v(out)
alter Vac dc = 0
alter Gsv gain = 1u
setplot const
destroy all
let gdbv = res[3]
let vhi = res[4]
let vlo = res[5]
echo "gain_db $&gdbv" >> dc.txt
echo "vout_hi $&vhi" >> dc.txt
echo "vout_lo $&vlo" >> dc.txt

.include model_sweep.inc


* UGF and phase at the five points, normal mode
let vpts[0] = 0.2
let vpts[1] = 0.5
let vpts[2] = vhov
let vpts[3] = vmax/2
let vpts[4] = vmax - 0.5
echo "vcm ugf phase" > ugf.txt
let k = 0
repeat 5
  let vv = vpts[k]
  alter Vcm dc = $&vv
  ac dec 40 10k 1g
  let h = v(out)/(v(inp)-v(inn))
  let adb = db(h)
  let aph = 180/pi*cph(h)
  meas ac ugfk when adb=0
  meas ac phk find aph at=ugfk
  echo "$&vv $&ugfk $&phk" >> ugf.txt
  setplot const
  destroy all
  let k = k + 1
end

* open-loop response of each pair's path: the p-pair alone at 1.0 V, the n-pair alone at
* VDD-0.2 V (normal mode), for the non-dominant poles and zeros
let vrp = 1.0
let vrn = vmax - 0.2
alter Vcm dc = $&vrp
ac dec 40 100k 1g
let h = v(out)/(v(inp)-v(inn))
let hdb = db(h)
let hph = 180/pi*cph(h)
wrdata resp_p.txt hdb hph
setplot const
destroy all
alter Vcm dc = $&vrn
ac dec 40 100k 1g
let h = v(out)/(v(inp)-v(inn))
let hdb = db(h)
let hph = 180/pi*cph(h)
wrdata resp_n.txt hdb hph
setplot const
destroy all

* unity gain from here on
alter Rinn resistance = 1e12
alter Rfb resistance = 1m

* gm/Cm near each rail in unity gain, where OUT is at the input level: |A| = |out/(inp-inn)|
* holds in the loop as well
compose dlev values 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 1.0
echo "vcm k" > outlev.txt
let k = 0
repeat 18
  if k > 8
    let vv = vmax - dlev[k-9]
  else
    let vv = dlev[k]
  end
  alter Vcm dc = $&vv
  ac lin 1 100k 100k
  let kk = 2*pi*1e5*mag(v(out)/(v(inp)-v(inn)))
  echo "$&vv $&kk" >> outlev.txt
  setplot const
  destroy all
  let k = k + 1
end
let vlo1 = 0.5
let vhi1 = vmax - 0.5
alter Vcm dc = $&vlo1
op
let res[6] = (v(out) - v(inp))
alter Vcm dc = $&vhi1
op
let res[7] = (v(out) - v(inp))
setplot const
destroy all
let vosp = res[6]
let vosn = res[7]
echo "vos_lo $&vosp" >> dc.txt
echo "vos_hi $&vosn" >> dc.txt
alter Vcm dc = 0
let lo1 = 0.2
let hi1 = 1.0
let lo2 = vmax - 1.0
let hi2 = vmax - 0.2
alter @Vstep[pwl] = [ 0 $&lo1 1u $&lo1 1.01u $&hi1 2u $&hi1 2.01u $&lo1 3u $&lo1 3.01u $&lo2 4u $&lo2 4.01u $&hi2 5u $&hi2 5.01u $&lo2 6u $&lo2 ]
tran 1n 6u 0 2n
linearize v(out) v(inp)
wrdata slew.txt v(out) v(inp)
setplot const
destroy all

* tail restart and turn-off
alter @Vstep[pwl] = [ 0 0 1 0 ]
let vt = 0.5
alter Vcm dc = $&vt
alter @Vtmn_edge[pwl] = [ 0 0 1u 0 1.01u $&vdddp 3u $&vdddp 3.01u 0 ]
alter @Vtmp_edge[pwl] = [ 0 0 5u 0 5.01u $&vdddp 7u $&vdddp 7.01u 0 ]
if xtor = 1
  tran 2n 9u 0 5n
  let itn = i(v.xdut.vpdn1) + i(v.xdut.vpdn2)
  let itp = i(v.xdut.vpdp1) + i(v.xdut.vpdp2)
  linearize itn itp
  wrdata tails.txt itn itp
  setplot const
  destroy all
end

* THD at 100 kHz
alter @Vtmn_edge[pwl] = [ 0 0 1 0 ]
alter @Vtmp_edge[pwl] = [ 0 0 1 0 ]
let vmid = vmax/2
let amp = vmax/2 - 0.2
alter Vcm dc = $&vmid
alter @Vsin[sin] = [ 0 $&amp 100k ]
tran 5n 12.5u 2.5u 20n
if xtor = 1
  linearize v(out) v(inp) v(inp_drv) v(xdut.vcs)
  wrdata thd.txt v(out) v(inp) v(inp_drv) v(xdut.vcs)
else
  linearize v(out) v(inp) v(inp_drv)
  wrdata thd.txt v(out) v(inp) v(inp_drv)
end
setplot const
destroy all
alter @Vsin[sin] = [ 0 0 100k ]

.include model_pd.inc
.endc
