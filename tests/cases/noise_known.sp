* Known answer for tests/test_noise.py: the noise bench's runs (bench/noise_runs.inc) on a
* 10 kohm resistor into an ideal unity-gain copy, with 1.5915 nF from the copy's input to ground
* (a 10 kHz pole). OUT carries the resistor's 4kTR, 12.874 nV/rtHz at 27 C, under the same pole
* as the signal, so the input-referred density is 12.874 nV/rtHz at every frequency while the
* output's integral over 10 Hz to 10 MHz is sqrt(4kTR fc (atan(1000) - atan(0.001))) = 1.6126 uV.
* The test runs it in a scratch folder: cd DIR && ngspice -b .../tests/cases/noise_known.sp
.param vdd=3.3
.temp 27
.subckt known_dut inp out
Rs inp a 10k
Cp a 0 1.5915494n
Eout out 0 a 0 1
Vvcs vcs 0 1.9
.ends known_dut
Xdut inp out known_dut
Vsig inp 0 dc {vdd/2} ac 1
.include ../../bench/noise_runs.inc
.end
