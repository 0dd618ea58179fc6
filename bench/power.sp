* power: supply power idle in unity gain at VDD/2, 10 uA reference included.
* mw = -mean(VDD i(Vdd) + VDDD i(Vddd)) over 10 us after 20 us of transient; ngspice counts a
* delivering source's current negative, hence the minus sign. A power that is not positive is
* a failed measurement and prints a failing figure.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vin sig 0 {vdd/2}
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the operating point (unity gain: OUT near its input)
.nodeset v(out)={vdd/2}
.control
set num_threads=1
tran 10n 30u 0 50n
let p = -(v(vdd)*i(Vdd) + v(vddd)*i(Vddd))
meas tran pavg avg p from=20u to=30u
if pavg > 0
  let mw = pavg*1e3
else
  let mw = 1e6
  echo "power: supply power not positive, failed measurement"
end
echo "mw = $&mw"
.endc
.end
