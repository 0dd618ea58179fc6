* vcsinit: the hand-over level VCS started from each rail
.include $ROOT/netlist/poise_rail.spice
.options method=gear reltol=1e-4
.csparam vddp={vdd}
.param vcs0=0
.ic v(xdut.vcs)={vcs0}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd ibias 10u
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Rtmn tmn 0 1k
Rtmp tmp 0 1k
Rpd pd 0 1k
Vin sig 0 {vdd/2}
Rinp sig inp 1k
Vfb out inn 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.vcs)
let starts = vector(2)
let starts[1] = vddp
let k = 0

* reference level
op
let vcsop = v(xdut.vcs)
set vcsfin = "$&vcsop"
echo "vcs_v = $vcsfin"
setplot const

* one run from each rail
* Without uic the transient's operating point holds VCS at the .ic level, so every other node
* starts settled around the forced VCS and only VCS's own recovery is timed.
repeat 2
  let st = starts[k]
  alterparam vcs0 = $&st
  reset
  tran 10n 30u 0 50n
  let vref = v(xdut.vcs)*0 + $vcsfin
  let vstart = v(xdut.vcs)*0 + st
  wrdata vcsinit$&k v(xdut.vcs) vref vstart
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
