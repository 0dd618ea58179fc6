* offstep: the random offset step between the pairs, one mismatch sample a run.
* Unity gain; offset (out - in) with the input at 0.5 V (p-pair alone) and at VDD-0.5 V
* (n-pair alone); dvos_mv = vos(0.5 V) - vos(VDD-0.5 V). The output steps by this much as
* the signal crosses the hand-over; a 100 kHz sine from 0.2 V to VDD-0.2 V crossing near
* 0.7 V carries harmonics of about 0.29 x the step (rectangular error wave, duty 0.27), so
* -60 dB THD allows a step of at most 3.6 mV.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.options method=gear reltol=1e-5
.csparam vhi={vdd-0.5}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv 0 0
Vtmp tmp_drv 0 0
Vin sig 0 0.5
Rinp sig inp 1k
Vfb out inn 0
* starting guess for the first operating point (unity gain: OUT near its input)
.nodeset v(out)=0.5
.control
set num_threads=1
let vos = vector(2)
op
let vos[0] = v(out) - v(sig)
alter Vin dc = $&vhi
op
let vos[1] = v(out) - v(sig)
setplot const
let dvos_mv = (vos[0] - vos[1])*1e3
echo "dvos_mv = $&dvos_mv"
.endc
.end
