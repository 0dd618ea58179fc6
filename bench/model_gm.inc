* model_gm bench runs: the model bench's operating point (dc.txt, its first three rows) and gm
* sweeps (sweep.txt), for the transistors and for the model alike (bench/model_fixture.inc).
* Needs the .csparam lines of bench/model_runs.inc.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
.include model_op.inc
.include model_sweep.inc
.endc
