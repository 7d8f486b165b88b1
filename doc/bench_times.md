# Bench run times

Every bench of the whole top is bound by the kit's PSP103 evaluations, about 11 us a device and Newton iteration, and the top has 548 MOS devices, so a bench costs what its time points cost. The times below are from the CI run of 2026-12-20 on commit 2b5cd91 (`.ci/run` on a clean clone with an empty HOME, 8 cores). Each is the wall time from a run's deck being written to its last log, while eight runs and one other simulation shared the eight cores, so it is an upper bound of the run's CPU time. The budget is the plan's CPU time a run.

| Bench | Runs in `signoff run` | Time of one run | Budget | Notes |
|---|---|---|---|---|
| comparator | 1 (slow) | 6 s | | |
| comparator_offset | 30 (typical, mismatch), 30 more for the short_input_pair fault | 11 to 15 s | | three chained ramp searches a run |
| skew | 60 (20 mismatch samples at each corner) | 122 to 154 s, mean 138 s | 2 min | 490 ns of the top. Alone on the machine a run took 101 to 109 CPU seconds (`signoff sim` at typical, no mismatch) |
| track_hold | 3 | 745 to 755 s | 15 min | 3.19 us of the top, 21,800 to 22,100 time points |
| wake | 3 | 368 to 427 s | 10 min | 1.08 us of the top and the logic, two sleeps of about 160 ns |
| converter | 3 | 1801 s typical, 1654 s slow, 1899 s fast | 35 min | 3.62 us of the top and the logic, 64 codes after 4 dropped |
| sleep | 3 (at 85 C) | 35 to 38 s | 1 min | 300 ns of the top |
| logic | 1 | about 2 s | | Icarus |
| comparator_noise | none (no row uses it) | about 1 s | | `signoff sim` only; an estimate from .noise |
| converter_long | none (`make converter-long`) | 3238 CPU s | | 6.82 us, 128 codes |

Three changes brought the benches of the top to these times. Each DAC half is one cap_cmim strip, and the vrefp halves of bits 0 to 6 lost their two inverters (656 MOS devices down to 544, then 548 with the damping switches). Every bench of the top runs at reltol 1e-4 with trap and chgtol 1e-13, about three times faster than gear, and `make settings-check` compares the result with gear on separate plates (doc/settings_check.md). The MOS switches that damp the reference bonds cut the time points of the converter by about a quarter, because the bond's ringing had held the step near 80 ps between clock edges. The comparator benches keep gear, because one offset sample stopped with 'timestep too small' under trap.

## CI time

That CI run printed 3485 s (58 minutes), with `signoff run` taking 3331 s for the rows and 95 s for the planted faults. Two or three other simulations (the settings reference and the long converter record) shared the machine during the whole run, so a run alone should be a few minutes shorter.

signoff takes the runs in the order of the rows, so the 60 skew runs fill the cores for the first 14 to 18 minutes and the three converter runs, each about half an hour, start only after them. The converter runs set the end of the run. On 8 cores that is about 30 CPU minutes past the skew runs, over the plan's aim of 30 minutes in all but under its limit of 60. A machine of 2 cores would need about four times as long, beyond CI's limit of 120 minutes, so the converter record and the skew runs are where more speed must come from.
