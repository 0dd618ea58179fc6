* tmctl_sim: test-mode controller (Icarus through d_cosim) driving the buffer model's test pins
* Run from the run folder by bench/tmctl_sim.sh, which compiles tmctl_sim.vvp and
* poise_rail.osdi there. Two model followers at the rated load watch the tails: the one at
* 0.5 V has only the p-pair, the one at VDD-0.5 V only the n-pair.
.param vdd=3.3 vddd=1.2 period=20n cycles=1660
.param vtri=25m ftri=1meg
.csparam tstop={cycles*period}

.model poise_rail_model poise_rail
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model to_pins dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["tmctl_sim.vvp"]

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* tester clock and the controller
Vclk clk_drv 0 pulse(0 {vddd} 5n 1n 1n {period/2-1n} {period})
Rclk clk_drv clk 50
Aclk [clk] [clk_d] to_logic
Actl [clk_d] [req1_d req0_d rstn_d poff_d noff_d] controller
Aout [req1_d req0_d rstn_d poff_d noff_d] [req1 req0 rstn poff_drv noff_drv] to_pins

* test pins: output cell drive and pin load
Rnoff noff_drv tm_noff 1k
Rpoff poff_drv tm_poff 1k
Cnoff tm_noff 0 0.2p
Cpoff tm_poff 0 0.2p

* p follower at 0.5 V: triangle of vtri through 1 kohm, rated load as its Thevenin pair
Vtri_p src_p 0 pwl(0 {0.5-vtri} {0.5/ftri} {0.5+vtri} {1/ftri} {0.5-vtri}) r=0
Rin_p src_p in_p 1k
Iref_p vdd ibias_p 10u
Np vdd 0 vddd in_p out_p out_p ibias_p tm_noff tm_poff 0 poise_rail_model
Rtop_p vdd out_p 40k
Rbot_p out_p 0 40k
Cload_p out_p 0 5p

* n follower at VDD-0.5 V
Vtri_n src_n 0 pwl(0 {vdd-0.5-vtri} {0.5/ftri} {vdd-0.5+vtri} {1/ftri} {vdd-0.5-vtri}) r=0
Rin_n src_n in_n 1k
Iref_n vdd ibias_n 10u
Nn vdd 0 vddd in_n out_n out_n ibias_n tm_noff tm_poff 0 poise_rail_model
Rtop_n vdd out_n 40k
Rbot_n out_n 0 40k
Cload_n out_n 0 5p

.control
set num_threads=1
pre_osdi poise_rail.osdi
save clk rstn req0 req1 tm_noff tm_poff in_p out_p in_n out_n
tran 1n $&tstop 0 1n

* a run cut short writes no record and exits non-zero
linearize
let tend = time[length(time) - 1]
if tend > tstop - 2n
  set wr_singlescale
  set wr_vecnames
  wrdata tmctl_sim.txt v(clk) v(rstn) v(req0) v(req1) v(tm_noff) v(tm_poff) v(in_p) v(out_p) v(in_n) v(out_n)
  quit 0
end
quit 1
.endc
.end
