* one point of the phase-margin sweep (bench/pm.sp, bench/pm_top.sp), inside their loops: the
* unity-gain loop at the input level vv, measured where OUT drives INN, its crossing and margin
* appended to pm.txt as "vcm ok pm ugf".
* Tian's double injection, both runs solved on one operating point: port 1 (Vtv) is the series
* voltage injection from OUT to INN, port 2 (Vti) the current injection into OUT, and .sp gives
* the admittances Y of the loop at those two ports. Voltage run (port 2 open):
* Tv = -v(out)/v(inn) = -Y21/(Y21 + Y22). Current run (port 1 shorted), the part of the injected
* current flowing into the amplifier's output over the part flowing on into INN:
* Ti = -(Y22 + Y12)/Y12. Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), PM = 180 + arg T at |T| = 1.
alter Vcm dc = $&vv
alter Vti dc = $&vv
sp dec 20 10k 1g
let tv = -y_2_1/(y_2_1 + y_2_2)
let ti = -(y_2_2 + y_1_2)/y_1_2
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* first fall through 0 dB, interpolated as ngspice's meas does; meas itself crashes on .sp data
let f = real(frequency)
let ugf = 0
let phu = 0
let j = 1
while j < length(f)
  let jm = j - 1
  if ugf = 0
    if tdb[$&j] <= 0
      if tdb[$&jm] > 0
        let x = tdb[$&jm]/(tdb[$&jm] - tdb[$&j])
        let ugf = f[$&jm] + x*(f[$&j] - f[$&jm])
        let phu = tph[$&jm] + x*(tph[$&j] - tph[$&jm])
      end
    end
  end
  let j = j + 1
end
let pmv = 180 + phu
echo "$&vv 1 $&pmv $&ugf" >> pm.txt
destroy all
