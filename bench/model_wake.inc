* model bench: the power-down runs alone, on the model while its wake-up lag is fitted
* (measure/model_bench.py)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
.include model_pd.inc
.endc
