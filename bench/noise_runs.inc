* noise_runs.inc: the runs of bench/noise.sp, shared with the known-answer deck
* tests/cases/noise_known.sp. Needs the parameter vdd, the source Vsig (ac 1) on node inp, and
* the nodes out and xdut.vcs. One table a level, `frequency onoise gain vos_col`.
.csparam vdd_now={vdd}
.control
* No save line: with one, ngspice 45 saves no noise data and the noise analysis stops.
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let levels = vector(3)
let levels[0] = vdd_now/2
let levels[1] = 0.5
let levels[2] = vdd_now - 0.5
let k = 0

* VDD/2 (the rated level), 0.5 V (the p-pair alone) and VDD-0.5 V (the n-pair alone)
foreach table noise.txt noise_p.txt noise_n.txt
  let vcm = levels[k]
  alter Vsig dc = $&vcm
  op
  let vos = v(out) - v(inp)
  let vcs = v(xdut.vcs)
  set vos_now = "$&vos"
  echo "$table: level $&vcm V, out - in $&vos V, VCS $&vcs V"

  ac dec 10 10 10meg
  set acplot = $curplot
  noise v(out) Vsig dec 10 10 10meg

* noise leaves its integrated plot current: step back to the densities
  setplot previous
  let onoise = onoise_spectrum
  let gain = mag({$acplot}.v(out))
  let vos_col = onoise*0 + $vos_now
  wrdata $table onoise gain vos_col
  let k = k + 1
end
.endc
