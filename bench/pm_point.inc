* one point of the phase-margin sweep (bench/pm.sp, bench/pm_top.sp), inside their loops: the
* unity-gain loop measured where OUT drives INN, by double injection at that junction (Vtst in
* series from OUT to INN, Iinj into OUT), its crossing and margin appended to pm.txt as
* "vcm ok pm ugf".
* Voltage run: Tv = -v(out)/v(inn). Current run: of the current injected into OUT, i(Vtst) flows
* on into INN and the rest into the amplifier's output, Ti = (1 - i(Vtst))/i(Vtst). The loop
* gain is T = (Tv Ti - 1)/(Tv + Ti + 2), and PM = 180 + arg T at |T| = 1.
alter Vcm dc = $&vv
alter @vtst[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10k 1g
let tv = -v(out)/v(inn)
set vrun = $curplot
alter @vtst[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10k 1g
let ti = (1 - i(vtst))/i(vtst)
let tvi = {$vrun}.tv
let t = (tvi*ti - 1)/(tvi + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
let pmv = 180 + phu
echo "$&vv 1 $&pmv $&ugf" >> pm.txt
destroy all
