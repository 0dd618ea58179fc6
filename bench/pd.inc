* pd.inc: the buffer in power-down runs, shared by bench/pd.sp and bench/pd_wake.sp; every
* source and load that a run changes is a parameter (alterparam in bench/pd_runs.inc)
.options method=gear reltol=1e-4
.csparam vddp={vdd}
.csparam vdddp={vddd}
.param vinlev=0.3 tmnv=0 tmpv=0 pdinit=0 pdup=0.5u pddown=10.5u vcs0=0 rl=20k rf=1e12 vf2=0.1
.param vdddend=1 iref=10u
.ic v(xdut.vcs)={vcs0}
Vdd vdd 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} {pddown} {vddd} {pddown+10n} {vddd*vdddend})
Vref vref 0 {vdd}
Iref vref ibias {iref}
Xdut vdd 0 vddd inp inn out ibias tmn tmp pd poise_rail
Rload out mid {rl}
Cload out 0 5p
Emid mid 0 vdd 0 0.5
Vtmn tmn_drv 0 {tmnv}
Vtmp tmp_drv 0 {tmpv}
Rtmn tmn_drv tmn 1k
Rtmp tmp_drv tmp 1k
Vpd pd_drv 0 pwl(0 {pdinit*vddd} {pdup} {pdinit*vddd} {pdup+10n} {vddd} {pddown} {vddd} {pddown+10n} 0)
Rpd pd_drv pd 1k
Vsig sig 0 {vinlev}
Rinp sig inp 1k
Vfb out inn 0

* output forcing, open (rf = 1e12) except in run 8
Vforce force 0 pwl(0 0.1 5u 0.1 5.01u {vf2})
Rforce force forceam {rf}
Vam forceam out 0

