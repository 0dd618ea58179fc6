* Test input for tests/test_sweep.py: a cm table as ngspice's echo writes it, where the
* second point's meas failed: ngspice echoes an undefined vector as nothing, so that row is
* one field short. The script must count it as a missing point, not shift the columns.
* Run: cd tests/cases && ngspice -b cm_failed_meas.sp
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
let v1 = 0.05
let g1 = 1.2e-4
let u1 = 9.1e6
echo "vcm ok gm ugf" > cm_failed_meas.txt
echo "0 1 $&g1 $&u1" >> cm_failed_meas.txt
meas dc gbad find v(a) when v(a)=10
echo "$&v1 0 $&gbad $&u1" >> cm_failed_meas.txt
echo "0.1 1 1.3e-4 9.3e6" >> cm_failed_meas.txt
.endc
.end
