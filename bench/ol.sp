* ol: open-loop DC gain at mid-rail, rated load; VCM = VDD/2, OUT held at VDD/2 by the servo.
* Gain at 1 Hz from the differential input voltage (the servo's own loop is far below 1 Hz).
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
op
ac dec 10 0.5 10
let adb = db(v(out)/(v(inp)-v(inn)))
meas ac gain_db find adb at=1
.endc
.end
