# Bench run times

Every bench of the whole top is bound by the kit's PSP103 evaluations, about 11 us a device and Newton iteration, and the top has 548 MOS devices, so a bench costs what its time points cost. The times below are from the CI run of 2026-12-21 on commit a0574a6 (`.ci/run` on a clean clone with an empty HOME, 8 cores), where every bench of the top simulated the extracted core. Each is the wall time from a run's deck (or command) being written to its last output, while up to eight runs shared the eight cores, so it is an upper bound of the run's CPU time. The budget is the plan's CPU time a run.

| Bench | Runs | Time of one run | Budget | Notes |
|---|---|---|---|---|
| comparator | 1 (slow) | 10 s | | the extracted comparator |
| comparator_offset | 30 (typical, mismatch), 30 more for the short_input_pair fault | 19 to 23 s | | three chained ramp searches a run |
| skew | 60 (20 mismatch samples at each corner) | 100 to 182 s, mean 142 s | 2 min | 490 ns of the top |
| track_hold | 3 | 825 to 893 s | 15 min | 3.19 us of the top |
| wake | 3 | 301 to 311 s | 10 min | 0.79 us of the top and the logic, two sleeps of about 25 ns |
| converter | 3 | 1921 s typical, 1940 s slow, 2108 s fast | 35 min | 3.505 us of the top and the logic, 64 codes after 2 dropped |
| model | 9 (3 mismatch samples at each corner) | 293 to 341 s | 6 min | a block run of 341 ns and a codes run of 280 ns of the top, .noise of the comparator, then about 25 s of the model's 2^24-sample warm-up |
| model_dac | 1 (typical), 1 more for the dac_half_plates fault | 27 s | | .noise of the comparator and the model; no transient |
| sleep | 3 (at 85 C) | 32 to 40 s | 1 min | 300 ns of the top |
| logic | 1 | under 1 s | | Icarus |
| flow | 1 | 232 s | | the stock OpenROAD flow of the logic on two threads, then timing at two corners |
| core comparator (signoff/core.toml) | 1 (slow) | 44 s | | 62 ns of the extracted core with its DAC stand-ins, at a 50 ps step |
| comparator_noise | none (no row uses it) | about 1 s | | `signoff sim` only; an estimate from .noise |
| overstress | none (`make overstress`) | about 3 CPU minutes | | the schematic at fast, every node saved |
| converter_long | none (`make converter-long`) | 3238 CPU s | | 6.82 us, 128 codes, on the first schematic core; not run again since |

Each DAC half is one cap_cmim strip, the vrefp halves of bits 0 to 6 have no inverters of their own, every bench of the top runs at reltol 1e-4 with trap and chgtol 1e-13, and the MOS switches that damp the reference bonds keep the time step from following the bond's ringing. The comparator benches keep gear, because one offset sample stopped with 'timestep too small' under trap. The benches of the top simulate the extracted core with each device's fingers merged back into one (`make extracted`).

## CI time

The CI run took 4545 s (76 minutes), over the limit of 60 minutes and far over the aim of 30. The setup (packages, the logic's cosimulation library, the layout and its extraction, the Python and logic tests) took 81 s, `signoff run signoff/drytwin.toml` 4099 s for its rows and 308 s for its three planted faults, and `signoff run signoff/core.toml` about 100 s.

signoff takes the runs in the order of the rows of the locked limits file. The 60 skew runs filled the cores for the first 18 minutes. After them came the track-and-hold, wake and converter runs, and then, because the row sndr_model comes before function_corners, the nine model runs, each about five minutes, ahead of the converter's slow and fast corners. Those two runs, each over half an hour, therefore started only at 32 and 33 minutes, when the model runs had all been given a core and the track-and-hold runs ended, against 18 and 23 minutes in the CI run of commit 640b788. The fast corner ended 68 minutes in. Had the model runs cost nothing, the converter's corners would have started when the wake runs ended, 25 minutes in, and the whole run would still have taken about an hour, so the overrun comes from the queue and the long skew and track-and-hold runs as much as from the model.

Three changes were made for time and kept: the wake bench sleeps for about 25 ns instead of 160 ns and starts from a reset at 5 ns (301 to 311 s a run, against 361 to 423 s); the converter drops one code a channel instead of two and starts from a reset at 5 ns; and the core comparator bench steps at 50 ps instead of 5 ps (44 s against 244 s). The planted DAC fault is judged by the short model row sndr_model_dac (27 s) instead of the nine runs of sndr_model. A shorter skew bench with 75 ns frames cost 70% of the present one but read up to 1.7 ps apart on single samples, so it was not taken (doc/notes.md).

What would bring CI under the hour: the model rows placed after function_corners in the locked limits file, so that the converter's corners start when the wake runs end; or a skew bench and a track-and-hold bench that cost less, because those two hold eight of the eight cores for the first half hour. The first is the lead's to change; neither is done. CI time stands as an open item in signoff/pending.
