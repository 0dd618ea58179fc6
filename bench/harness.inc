* Poise-Rail bench harness, included by every bench: the amplifier with its rated load, its
* reference and its test-pin drivers. Each bench adds its supplies and inputs.
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
* rated load: 5 pF in parallel with 20 kohm to VDD/2
Rload out mid 20k
Cload out 0 5p
Emid mid 0 vdd 0 0.5
* 10 uA reference, drawn from the VDD source into IBIAS
Iref vdd ibias 10u
* test pins, driven from VDDD-domain drivers (tmn_drv, tmp_drv) through 1 kohm
Rtmn tmn_drv tmn 1k
Rtmp tmp_drv tmp 1k
* PD driven low through 1 kohm (the pd bench drives it itself)
Vpd pd_drv 0 0
Rpd pd_drv pd 1k
