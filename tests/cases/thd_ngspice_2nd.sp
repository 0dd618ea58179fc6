* Test input for tests/test_thd.py: 1 V, 100 kHz sine plus a square law that adds a
* 5 mV second harmonic (0.01*sin^2 = 0.005 - 0.005 cos 2wt): THD = 20 log10(5e-3) = -46.02 dB.
* Written as the thd bench writes its waveform (linearize, wrdata), on a coarse 500 ns grid
* (20 samples a period: harmonics 2 to 9 lie below Nyquist); a 10 ns time step limit keeps the
* interpolation of linearize below -80 dB.
* The test runs it in a scratch folder (no waveform is kept in the repository).
V1 a 0 sin(1.5 1 100k)
B1 b 0 v = v(a) + 0.01*(v(a)-1.5)^2
R1 b 0 1k
.control
set num_threads=1
tran 500n 50u 0 10n
linearize v(b) v(a)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata thd_ngspice_2nd.txt v(b) v(a)
.endc
.end
