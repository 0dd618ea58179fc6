* ol.inc: the open-loop DC gain at mid-rail, shared by bench/ol.sp and bench/sum_ol.sp; VCM =
* VDD/2, OUT held at VDD/2 by the servo, gain at 1 Hz from the differential input voltage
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
