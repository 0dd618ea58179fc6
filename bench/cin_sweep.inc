* cin_sweep.inc: the input-level sweep of bench/cin.sp, shared with the known-answer deck
* tests/cases/cin_known.sp. Needs the parameter vdd, the source Vsig (ac 1) driving node inp
* through a 1 kohm resistor from node sig, the nodes out and xdut.vcs.
* Levels 0.2 V to VDD-0.2 V in 50 mV steps (both ends included). At each level:
*   op:  vos = V(out) - V(sig) (the unity-gain operating point), vcs = V(xdut.vcs)
*   ac at 10 kHz, 100 kHz, 1 MHz (one point a decade), with ac 1 on the source:
*        Y = I_in / V(inp), I_in = (V(sig) - V(inp)) / 1 kohm, the current through Rinp,
*        C = Im(Y) / (2 pi f) in F, G = Re(Y) in S.
* One row a level in cin.txt:  vin ok vos vcs c10k c100k c1m g10k g100k g1m
* Every point starts from failing values (ok = 0, vos = 9 V, vcs = -1 V, C = G = 0) and keeps
* them if its op or ac does not run (their lines then fail to evaluate and assign nothing); ok
* is set from the ac's own frequency vector, so a stale point can't pass.
.csparam vlo=0.2
.csparam npts={floor((vdd-0.4)/0.05+0.5)+1}
.csparam rinp=1k
.control
set num_threads=1
save v(sig) v(inp) v(out) v(xdut.vcs)
let okv = vector(npts)*0
let vinv = vector(npts)*0
let vosv = vector(npts)*0 + 9
let vcsv = vector(npts)*0 - 1
let c0 = vector(npts)*0
let c1 = vector(npts)*0
let c2 = vector(npts)*0
let g0 = vector(npts)*0
let g1 = vector(npts)*0
let g2 = vector(npts)*0
let k = 0
repeat $&npts
  let vv = vlo + k*0.05
  let vinv[k] = vv
  alter Vsig dc = $&vv
  op
  let vosv[k] = v(out) - v(sig)
  let vcsv[k] = v(xdut.vcs)
  setplot const
  destroy all
  ac dec 1 10k 1meg
  let yin = (v(sig) - v(inp))/rinp/v(inp)
  let cx = imag(yin)/(2*pi*real(frequency))
  let gx = real(yin)
  let c0[k] = cx[0]
  let c1[k] = cx[1]
  let c2[k] = cx[2]
  let g0[k] = gx[0]
  let g1[k] = gx[1]
  let g2[k] = gx[2]
  let okv[k] = length(frequency) eq 3
  setplot const
  destroy all
  let k = k + 1
end
echo "vin ok vos vcs c10k c100k c1m g10k g100k g1m" > cin.txt
let k = 0
repeat $&npts
  let r0 = vinv[k]
  let r1 = okv[k]
  let r2 = vosv[k]
  let r3 = vcsv[k]
  let r4 = c0[k]
  let r5 = c1[k]
  let r6 = c2[k]
  let r7 = g0[k]
  let r8 = g1[k]
  let r9 = g2[k]
  echo "$&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9" >> cin.txt
  let k = k + 1
end
.endc
