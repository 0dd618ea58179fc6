# Test-mode controller (pr_tmctl)

`rtl/pr_tmctl.sv` drives the buffer's test pins TM_NOFF and TM_POFF from a tester request. It sits
in the VDDD domain (1.08 to 1.32 V, the kit's 1.2 V standard cells) and runs from the tester
clock, at most 50 MHz. The request is asynchronous to the clock and passes a two-flop
synchroniser. Both pins come straight from flip-flops, so they never glitch, and they are never
both high.

Leaving a single-pair mode for normal is immediate. A single-pair mode is entered only after the
pins have been low (normal, both tails on) for HOLD_CYCLES consecutive cycles. A change from one
single-pair mode to the other therefore restarts the idle tail and waits HOLD_CYCLES cycles
before the other tail is switched off. The hold must cover the slowest tail restart, so that one
pair always works.

## Ports

| port | dir | width | description |
|---|---|---|---|
| clk | in | 1 | tester clock, at most 50 MHz |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| mode_req | in | 2 | request: 2'b00 normal, 2'b01 p-pair alone, 2'b10 n-pair alone, 2'b11 illegal (normal) |
| tm_noff | out | 1 | to TM_NOFF, high switches the n tail off (p-pair alone) |
| tm_poff | out | 1 | to TM_POFF, high switches the p tail off (n-pair alone) |

| parameter | default | description |
|---|---|---|
| HOLD_CYCLES | 64 | cycles of normal before a single-pair mode is entered (1.28 us at 50 MHz) |

## Registers

| register | width | reset | description |
|---|---|---|---|
| reset_sync | 2 | 0 | reset synchroniser, whose second stage is the internal reset |
| request_meta, request | 2 + 2 | 0 | request synchroniser |
| request_last | 2 | 0 | request one cycle earlier, so a mode is entered only on a code held for two cycles |
| normal_count | 6 (default) | 0 | cycles spent in normal, saturating at HOLD_CYCLES - 1 and cleared in a single-pair mode |
| mode | 2 | 0 | {tm_poff, tm_noff} |

The two request bits are synchronised separately, so a change between 2'b00 and 2'b11 can show
a single-pair code for one cycle. The two-cycle condition keeps such a code off the pins.

## Sequences

Cycles are rising clock edges after the event. A request change lands between two edges, so each
latency spans one cycle.

| event | pins | when |
|---|---|---|
| rst_n asserted | normal | at once, without a clock |
| rst_n released, normal or illegal requested | normal | stays |
| rst_n released, single-pair mode requested | that mode | HOLD_CYCLES + 1 to HOLD_CYCLES + 2 cycles after rst_n rises |
| normal to a single-pair mode, normal held for HOLD_CYCLES or more | that mode | 3 to 4 cycles |
| normal to a single-pair mode, normal held for less | that mode | when normal reaches HOLD_CYCLES cycles, but not before 3 to 4 cycles |
| single-pair mode to normal or illegal | normal | 2 to 3 cycles |
| one single-pair mode to the other | normal, then the other mode | normal after 2 to 3 cycles, held for exactly HOLD_CYCLES cycles |
| single-pair mode, another code held across one clock edge | normal, then the mode again | normal after 2 to 3 cycles, held for exactly HOLD_CYCLES cycles |
| rst_n asserted during a hold | normal | the count restarts after the release |

## Verification

Two command benches check the controller. Both run from the repository root and write only into
`$SIGNOFF_DIR` (default `build/h1_tmctl`).

`bench/tmctl_sim.sh` compiles `bench/tmctl_sim.sv` (a request sequencer around pr_tmctl) with
Icarus and the buffer model `model/poise_rail.va` with OpenVAF, then runs `bench/tmctl_sim.sp` in
ngspice. The controller runs inside ngspice as a d_cosim instance, clocked from a 50 MHz source
through an adc_bridge, and drives the model's test pins through dac_bridges (1 ns edges), 1 kohm
and 0.2 pF. Two model instances with default parameters are unity-gain followers at the rated
load (5 pF, 20 kohm to VDD/2 as 40 kohm to each rail), VDD = 3.3 V and VDDD = 1.2 V. Each is fed a
1 MHz triangle of 25 mV amplitude through 1 kohm, one at 0.5 V (only the p-pair works there), the
other at VDD - 0.5 V (only the n-pair). A follower whose pair carries gm tracks its input within
about 1 mV. One without gm holds its output, and its error sweeps across the triangle. The
sequence is 1660 cycles long and covers reset, the first entry after reset, both direct changes
between the single-pair modes, normal, the illegal code from normal and from a single-pair mode,
quick back-and-forth requests, a two-cycle normal request, reset during a hold and reset in a
single-pair mode.

`measure/tmctl_check.py` reads the record and counts failed checks. Logic levels are decoded at
VDDD/2, and the error of a follower is its output minus its input.

| check | a failure is |
|---|---|
| both_high | a run with both pins high |
| reset | a run with rst_n low for more than 5 ns and a pin high |
| unrequested | a run in a single-pair mode not requested within the last 4 cycles |
| hold | an entry into a single-pair mode after less than HOLD_CYCLES - 1/4 cycles of normal (since the last single-pair mode, the last release of rst_n or the record start), or straight from the other mode |
| entry | a single-pair request held past HOLD_CYCLES + 6 cycles from its change or the last release of rst_n, which the pins do not follow to its end |
| gm_on | an interval with a follower's tail on in which, after HOLD_CYCLES cycles, its error leaves the 5 mV band |
| gm_off | an interval with a follower's tail off in which, after HOLD_CYCLES cycles, its error stays within the band for 1 us |
| both_off | a run in which both followers are lost, a follower being lost when its error is outside the band within 60 ns |
| coverage | a follower never checked with its tail on, or never with its tail off |

The 60 ns window bridges the 100 ns in which a held output crosses the triangle inside the band.
It also sets the time resolution of both_off. The model's default tail lags are the tt fit
(restart time constants 24 ns for the n tail and 79 ns for the p tail, turn-off 18 ns for both),
so a change straight from one single-pair mode to the other leaves both tails off for well under
0.1 us. Both followers are then seen lost only within that window, so the hold check on the pins
is the one that catches a missing wait for certain.

`bench/tmctl_reset.sh` runs `bench/tmctl_reset.sv` in Icarus. Each of 200 trials (seed 1) starts
from a random state: every register bit of the controller is written 0, 1 or x, and the first
trial starts from power-up with every register x. The reset synchroniser is written last, so a
register whose clear stays asserted is cleared as it would be in silicon. Reset is then asserted
at a random phase with a random request, held for 1 to 5 cycles and released at a random phase.
The outputs are sampled 1 ns after assertion, on every falling clock edge in reset and for 192
cycles after the release while the request changes at random. unknown_outputs counts the trial
outputs that were x or z in any sample.

The planted fault `tests/faults/mbb_wait_dropped.patch` removes hold_done from the entry
condition.

## Results

Default HOLD_CYCLES and the model's default parameters (the tt card). Figures from the CI run of
commit 127cb83 (`signoff run signoff/poise_rail.toml`, its tmctl benches and its mbb_wait_dropped
fault); the split of the fault's failures by check and the times from `signoff sim
signoff/poise_rail.toml BENCH` on the same RTL.

| bench | figure | time |
|---|---|---|
| tmctl_sim | failures = 0 | 4 s |
| tmctl_sim on a copy with mbb_wait_dropped.patch | failures = 19 (hold 16, both_off 3) | 4 s |
| tmctl_reset | unknown_outputs = 0 | 1 s |
| tmctl_flow (flow/run.sh) | setup slack 4.28 ns (slow), hold slack 0.10 ns (fast), 0 route violations | 74 s |
