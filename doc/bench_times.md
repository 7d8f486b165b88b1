# Bench run times

Every bench of the whole top is bound by the kit's PSP103 evaluations, about 11 us a device and Newton iteration, and the top has 548 MOS devices, so a bench costs what its time points cost. The times below are from the CI run of 2026-12-20 on commit 640b788 (`.ci/run` on a clean clone with an empty HOME, 8 cores), where every bench of the top simulated the extracted core. Each is the wall time from a run's deck being written to its last log, while up to eight runs shared the eight cores, so it is an upper bound of the run's CPU time. The budget is the plan's CPU time a run.

| Bench | Runs | Time of one run | Budget | Notes |
|---|---|---|---|---|
| comparator | 1 (slow) | 8 s | | the extracted comparator |
| comparator_offset | 30 (typical, mismatch), 30 more for the short_input_pair fault | 10 to 15 s | | three chained ramp searches a run |
| skew | 60 (20 mismatch samples at each corner) | 110 to 171 s, mean 131 s | 2 min | 490 ns of the top. Alone, with other simulations on the machine, a nominal run took 137 CPU seconds on the extracted core and 95 s on the schematic |
| track_hold | 3 | 894 to 966 s | 15 min | 3.19 us of the top; over its budget at slow |
| wake | 3 | 361 to 423 s | 10 min | 1.08 us of the top and the logic, two sleeps of about 160 ns |
| converter | 3 | 1866 s typical, 1681 s slow, 1746 s fast | 35 min | 3.62 us of the top and the logic, 64 codes after 4 dropped |
| sleep | 3 (at 85 C) | 29 to 39 s | 1 min | 300 ns of the top |
| logic | 1 | about 2 s | | Icarus |
| core comparator (signoff/core.toml) | 1 (slow) | 244 s | | 62 ns of the extracted core with its DAC stand-ins, in a run by hand of `signoff run signoff/core.toml` (4 min 13 s whole, with DRC, LVS and extraction) |
| comparator_noise | none (no row uses it) | about 1 s | | `signoff sim` only; an estimate from .noise |
| overstress | none (`make overstress`) | about 3 CPU minutes | | the schematic at fast, every node saved |
| converter_long | none (`make converter-long`) | 3238 CPU s | | 6.82 us, 128 codes, on the first schematic core |

Each DAC half is one cap_cmim strip, the vrefp halves of bits 0 to 6 have no inverters of their own, every bench of the top runs at reltol 1e-4 with trap and chgtol 1e-13, and the MOS switches that damp the reference bonds keep the time step from following the bond's ringing. The comparator benches keep gear, because one offset sample stopped with 'timestep too small' under trap. The benches of the top simulate the extracted core with each device's fingers merged back into one (`make extracted`), because Magic's netlist with every finger as its own device made the skew bench 1.9 times slower than the schematic.

## CI time

`signoff run signoff/drytwin.toml` finished 3260 s (54 minutes) after the CI run started, including 102 s for the planted faults, and the run then stopped at the short_input_pair fault, so signoff/core.toml did not run in it. Run whole by hand on the same tree, signoff/core.toml took 4 minutes 13 seconds, which would have brought the CI run to about 58 minutes, close to the limit of 60 and far over the aim of 30.

signoff takes the runs in the order of the rows, so the 60 skew runs fill the cores for the first 19 minutes and the three converter runs, each about half an hour, start only after them; the fast corner's started 24 minutes in. A machine of 2 cores would need about four times as long, beyond CI's limit of 120 minutes. The converter record and the skew runs are where more speed must come from.
