# Bench run times

CPU time of one run of each bench, from the first timed runs on this project's 8-core machine (`signoff sim` at one corner unless stated). Several runs shared the machine with other simulations, so the times are upper bounds. The plan booked about 10 CPU minutes a corner for the converter bench, two records of 6.4 us for the track-and-hold bench and seconds to a minute for the others.

| Bench | Runs in `signoff run` | CPU time of one run | Notes |
|---|---|---|---|
| comparator | 1 (slow) | 5 to 6 s | |
| comparator_offset | 30 (typical, mismatch) | about 10 s | four ramp passes in one run |
| comparator_noise | none (no row uses it; `signoff sim` runs it) | about 1 s | an estimate from .noise, 228 uV at typical |
| logic | 1 | 2 s | Icarus |
| sleep | 3 (at 85 C) | about 1.2 min | 300 ns of the whole top |
| skew | 60 (20 mismatch samples at each corner) | about 2.5 min at reltol 1e-3; 5 min at typical and 7 to 8 min at slow at 1e-4 | 590 ns of the whole top |
| track_hold | 3 | over 34 min for the first record | two records of 6.65 us of the whole top at reltol 1e-4; ended by the 30-minute limit |
| converter | 3 | no complete run yet | 6.82 us of the whole top and the logic; at 1e-3 it stops at 132 ns at typical and the slow and fast runs were unfinished after 34 min; at 1e-4 an unfinished run had used 64 CPU minutes (about two hours projected); ended by the 30-minute limit |
| wake | 3 | 22 to 29 min (1342 s typical, 1444 s slow, 1497 s fast in the first runs; about 29 min at slow on the final netlists) | two sleeps of about 2 us; about 1.3 CPU s a converting ns and 0.12 in sleep |

The whole top has 654 MOS devices, and each Newton iteration costs about 8.5 ms in their model evaluation, so every bench of the top is bound by the number of time points. Two settings were tried to bring the converter bench near its budget: `xtrtol=7`, which undoes ngspice's cut of trtol to 1 when XSPICE devices are present (half the time points), and reltol 1e-3 in the converter and skew benches. The wake bench keeps 1e-4. Against reltol 1e-4, the sampled top-plate voltage of one side moved by 0.65 to 1.0 mV over one conversion (a stretch of 30 ns after 60 ns of the typical converter deck, run here by hand), mostly as one common offset. In the skew bench, 1e-3 moved the sampling instant of channel A against the clock edge from 176 ps to 122 ps and the nominal skew from 0.42 ps to 0.59 ps, while the skew that the row judges hardly moved: mismatch samples 1 and 2 at typical gave 3.61 and 2.38 ps at 1e-4, and 3.75 and 2.39 ps at 1e-3. The converter bench has no complete run yet, and the skew bench's 60 runs are the largest share of CI.

## CI time

With these benches a whole `signoff run` should take about an hour on 8 cores. The estimate comes from the times above, not from a finished run. The skew row's 60 runs come first, in about 20 minutes, and then the converter, wake and track-and-hold runs take up to 30 minutes each, where signoff's limit ends the converter and track-and-hold runs. One full run on a clean clone was started and stopped after its 20 typical skew samples, because at reltol 1e-4 the skew runs alone would have taken an hour. That is over the 30-minute aim.
