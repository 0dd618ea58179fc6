* ol: open-loop DC gain at mid-rail, rated load; VCM = VDD/2, OUT held at VDD/2 by the servo.
* Gain at 1 Hz from the differential input voltage (the servo's own loop is far below 1 Hz).
.include $ROOT/netlist/poise_rail.spice
.include $ROOT/bench/harness.inc
.include $ROOT/bench/servo.inc
.options method=gear reltol=1e-4
.include $ROOT/bench/ol.inc
.end
