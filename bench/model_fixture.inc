* model bench fixture: everything around the DUT (Xdut transistors or Ndut model), shared by
* both so they are measured alike. Open loop with the servo (bench/servo.inc) or unity gain:
* bench/model_runs.inc switches Rinn and Rfb between the two.
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Iref vdd ibias 10u
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vtmn tmn_drv tmn_x 0
Vtmn_edge tmn_x 0 pwl(0 0 1 0)
Vtmp tmp_drv tmp_x 0
Vtmp_edge tmp_x 0 pwl(0 0 1 0)
Rtmn tmn_drv tmn 1k
Rtmp tmp_drv tmp 1k
Vpd pd_drv 0 pwl(0 0 1 0)
Rpd pd_drv pd 1k
Vcm cm 0 {vdd/2}
Vac cm sig dc 0 ac 1
Vstep inp_drv sx pwl(0 0 1 0)
Vsin sx sig sin(0 0 100k)
Rinp inp_drv inp 1k
Gsv 0 svs out mid 1u
Csv svs 0 1
Rsv svs 0 1e9
Bsv inn_drv 0 V = V(cm) + 0.3*tanh(V(svs)/0.3)
Rinn inn_drv inn 1k
Rfb out inn 1e12
