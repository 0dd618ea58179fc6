* one point of the phase-margin sweep (bench/pm.sp, bench/pm_top.sp), inside their loops: the
* loop gain T = -v(out)/v(inn) from 10 kHz to 1 GHz at the input level vv, its crossing and
* margin appended to pm.txt as "vcm ok pm ugf"
alter Vcm dc = $&vv
ac dec 20 10k 1g
let t = -v(out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pmv = 180 + phu
echo "$&vv 1 $&pmv $&ugf" >> pm.txt
destroy all
