* pd: power-down supply current and output leakage (the wake-up runs are bench/pd_wake.sp)
* Runs 0 to 3, 8 and 10 of the table in bench/pd_runs.inc, each stopped at 10.6 us where a
* wake-up would follow.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/pd.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
compose runs values 0 1 2 3 8 10
let wake = 0
.include $ROOT/bench/pd_runs.inc

let idd_ua = vecmax(isups[0,3])
let out_leak_ua = vecmax(leak)
let pd_pin_ua = vecmax(pins)
let abpair_ua = vecmax(pairs)
let idd_noref_ua = isups[10]
echo "idd_ua = $&idd_ua"
echo "out_leak_ua = $&out_leak_ua"
echo "abpair_ua = $&abpair_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "idd_noref_ua = $&idd_noref_ua"
.endc
.end
