* pd_wake: wake-up from power-down, PD falling to OUT staying within 1 mV of its input
* Runs (the table of bench/pd_runs.inc): 0, 1 (inputs 0.3 V and VDD-0.3 V, PD high from 0.5 us to
* 10.5 us), 4 to 7 (powered down from the start with VCS at 0 V or VDD, PD falling at 0.5 us) and
* 9 (as 0 with VDDD removed together with PD). Each writes wkK for the post, measure/settle.py.
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/pd.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
compose runs values 0 1 4 5 6 7 9
let wake = 1
.include $ROOT/bench/pd_runs.inc
.endc
.end
