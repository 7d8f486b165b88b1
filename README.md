# Drytwin

Drytwin is a 10-bit, 20 MS/s analog-to-digital converter IP on IHP SG13G2 (sg13_lv MOS and cap_cmim only). It is made of two 10 MS/s SAR channels, A and B, interleaved in the Black-Hodges manner, and it serves a burst-mode time-of-flight sensor that sleeps between bursts, so it gives good codes within 200 ns of wake-up. Each channel samples its differential input through bootstrapped switches whose straight or crossed pair is chosen by a pseudo-random bit (PN chopping). The logic undoes the sign in the code, which turns each channel's offset into a PN-modulated term that a background correction can estimate and remove, and lets the channel gains be matched in the background.

```
        vrefp_a vrefn_a, vrefp_b vrefn_b        vdda vss
 inp ──┬──────────────┐                  ┌──────────────┐
 inn ──┼──┐     drytwin_core             │ drytwin_dac  │ x4 (A/B, P/N sides)
       │  │  ┌──────────┐  topp_a,topn_a │ 2 x 9 binary │
       │  └──┤ boot A   ├────────────────┤ bits, split  │
       │     └────▲─────┘       │        │ halves,      │
       │      sample_a, pn_a    ▼        │ inverter     │
       │     ┌──────────┐   ┌────────┐   │ drivers      │
 clk ──┼────►│ phase    │──►│ cmp A  │──► dec_a         │
       │     │ drivers  │   └────────┘   └─────▲────────┘
       │     │ (shared) │   ┌────────┐         │ m1/m0 moves
       │     └────┬─────┘──►│ cmp B  │──► dec_b│
       │     ┌────▼─────┐   └────────┘         │
       └─────┤ boot B   ├──── topp_b,topn_b ───┘
             └──────────┘
   drytwin_ctrl (SystemVerilog, run in ngspice through d_cosim):
   SAR A and B, frame counter, PN source, sleep and wake, dechopping
```

## Results

Every figure below is from one CI run (`.ci/run` on a clean clone with an empty HOME, commit d72ff64, 2026-12-21, on 8 cores), except where the table names another run. The core (both samplers, both comparators and the phase drivers) is drawn, and every bench of the top simulates its extracted netlist, with the DAC still on its schematic and its wire estimates. The comparator benches simulate the drawn comparator. The model bench takes its parameters from its own runs of the extracted top. The benches of the top drive each of the logic's outputs at the late edge of its window. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). signoff/pending lists everything that is open. doc/datasheet.md gives the same results for a user of the converter.

| Row | Limit | Figure | Source and run | Status |
|---|---|---|---|---|
| comparator_decision | at most 2 ns at 1 mV, slow | 1.27 ns | extracted comparator, comparator bench, slow | met |
| core_comparator_decision | at most 2 ns at 1 mV, slow | 1.63 ns, timed from the core's clk pin | extracted core (Magic's netlist), its top plates loaded by 2.2 pF each, signoff/core.toml | met |
| comparator_offset_sigma | at most 6 mV | 2.67 mV (30 samples) | extracted comparator, comparator_offset bench, typical, seeds 1 to 30 | met |
| sampling_skew | at most 10 ps | 10.06 ps (slow, sample 4); 1 of the 20 slow samples over 10 ps; 5.87 ps typical, 4.36 ps fast | extracted core, skew bench, 20 samples at each corner | unmet, pending |
| track_hold_sfdr | at least 64 dB | 78.4 dB (slow); 90.9 dB typical, 93.8 dB fast | extracted core, track_hold bench, worse of the two pn values | met |
| wake_first_code | at most 200 ns | 171.35 ns | extracted core, wake bench, every corner | met |
| wake_code_error | at most 4 LSB | 0 LSB | extracted core, wake bench, every corner | met |
| powerup_code_error (the project's own) | at most 4 LSB | 0 LSB, with both sampling latches set and with both reset at power-up | extracted core, power-up bench, every corner | met |
| power | at most 400 uW | 215.9 uW (182.2 uW slow, 273.9 uW fast) | extracted core, converter bench, typical | met |
| function_typical | at least 56 dB SNDR | 60.12 dB (SFDR 67.2 dB) | extracted core, converter bench, typical, 64 codes | met |
| function_corners | at least 54 dB SNDR | 60.08 dB at slow (60.12 dB typical, 61.78 dB fast) | extracted core, converter bench, every corner, 64 codes | met |
| sndr_model | at least 54 dB | 58.72 dB (slow, sample 3); 59.69 dB typical, 59.23 dB fast | model with the parameters of its own runs of the extracted top, 3 samples at each corner | met |
| model_agreement | at most 1.5 LSB | 1 LSB (0 or 1 LSB at every corner and sample, 8 DC codes a run) | model bench, the transistors' DC codes against the model's | met |
| sfdr_model (stretch) | at least 68 dB | 72.86 dB (slow, sample 3) | model, 3 samples at each corner | met |
| sndr_model_dac (the project's own) | at least 54 dB | 59.83 dB | model with the netlist's DAC and nominal blocks, typical | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs (81,824 checks) | Icarus testbench | met |
| flow_routing | 0 | 0 violations | stock OpenROAD flow of the logic | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | +0.398 ns setup, +0.111 ns hold (both at fast) | the routed logic at the slow and fast corners with a 5% derate, every window counted from the clk pin | met |
| sleep_current (stretch) | at most 1 uA at 85 C | 0.91 uA (slow), 3.50 uA (typical), 13.8 uA (fast) | extracted core, sleep bench, each process corner at 85 C | unmet at typical and fast |

Both configurations ran whole: `signoff run signoff/drytwin.toml` ended SIGNOFF OPEN, with its one failing row in signoff/pending, and `signoff run signoff/core.toml` ended SIGNOFF PASS. Each planted fault was caught: short_input_pair (the comparator's input pair narrowed in the schematic and the layout) by comparator_offset_sigma (7.33 mV), dac_half_plates (the vrefp half of DAC bit 7 drawn with the 64 plates of bit 6) by sndr_model_dac (21.4 dB), pn_not_reused (channel A takes a fresh pn after wake) by logic_bench (98 failures), and missing_clock_via (a via left out of channel B's comparator clock route) by LVS. The run took 3403 s (57 minutes), just under CI's limit of 60. doc/bench_times.md books every bench's time from this run's own logs: this machine ran the converter at 0.23 times the reference machine's speed, and all ngspice runs together took 405 minutes against the 567 that the budget comes to at that speed.

A 64-code record scatters SNDR by about 0.8 dB rms with the tone's phase, so the function rows show that the whole converter works rather than give its exact SNDR. The model gives the SNDR after correction from a record of 4096 codes. The 128-code record of `make converter-long` gave 60.95 dB SNDR and 69.1 dB SFDR at typical on the first schematic core (doc/converter_long.md); it has not been run again on the drawn core. doc/spectrum_typical.png is the spectrum of an earlier CI run's 64-code record at typical, drawn by `python3 -m model.plots spectrum` (the last step of `make sim`).

The codes carry a gain error common to both channels, because the top plate's own parasitic capacitance attenuates every DAC step. In this CI run a +0.3137 V input read 718 at typical against an ideal 712.8 (wake bench), so the DAC steps reach the top plate at 0.975 of their ideal size and the code's full scale is 1.56 Vpp. An AC run of one top plate in hold at typical gives 2.22 pF of DAC capacitance and, with the schematic core, 59 fF of parasitics (2.7%): 20 fF of the DAC's route estimate, about 39 fF of switch junctions and comparator input, to which the drawn core adds about 14 fF of wiring. The aim of under 2% of C_T is therefore missed. The first cut's route estimate was 100 fF; it is now taken from the kit's TopMetal1 capacitance for about 200 um of route. The gain error costs no SNDR at the 1.4 Vpp test level, and the background gain matching equalises the two channels.

Each reference pin has a MOS switch of about 4 ohm held on between the pin and the channel's decoupling. It damps the bond's resonance with the decoupling, and it also cut the CPU time of the benches of the top by a quarter to a third. With the DAC moves at the late edge of their window (1.5 ns after the falling clk edge), the reference error at the decisions reads 0.32 LSB at typical, 0.24 LSB at fast and 0.56 LSB at slow, against 0.25 LSB in the plan's SNDR budget (converter bench, CI run of commit d72ff64). The converter's SNDR at slow read 60.08 dB, against 59.82 dB with the moves at 0.6 ns in the CI run of commit a0574a6. Every bench of the top runs at reltol 1e-4 with trap integration and chgtol 1e-13, while the comparator benches keep gear. The model's block run damps trap with xmu 0.45 and caps its step at 0.2 ns, because undamped trap, and then the damped run with a 0.25 ns step, each stopped one of its mismatch samples with 'timestep too small' at a reference bond (doc/notes.md); these settings have not been checked against the reference settings. `make settings-check` compares the converter's 64 codes under these settings with a run at reltol 1e-4 and gear on separate DAC plates (doc/settings_check.md, run of 2026-12-20). No code moved by more than 1 LSB, 8 of the 64 moved by 1 LSB, and SNDR read 60.78 dB against 59.93 dB. Power read 176.9 uW against 158.4 uW, so the power figure under trap reads about 12% above the reference, on the safe side of its row.

Most of the sleep current is drawn from the references (3.2 of 5.5 uA at typical and 12.7 of 14.2 uA at fast, both at 85 C), where the gate leakage of the decoupling and the leakage of the DAC drivers add up. They have not been measured apart yet. The wake bench sleeps for about 25 ns, long enough for the logic to stop but far too short to show the boost capacitors drooping through leakage over a long sleep.

### The sampling edge

Each channel's sampling instant comes from its strike node: one NAND of the shared, buffered clock with the channel's arm, settled 3.1 ns ahead of the edge, and one driver, which go straight to the discharge devices of all four switch-gate stages of the channel's sampler. Nothing else lies in the edge's path, and pn only chooses which stage was on during the track. The set-reset latch that makes sample now only holds the switches off for the rest of the frame and runs the boosters' charge phase. run low holds it reset, so in reset and sleep the boosters charge whatever state the latch powered up in. The booster's kick is cut by arm 3.1 ns before the edge, so at the edge only the switch gate's own fall releases the pass device. On the schematic this brought the worst of the 20 slow samples from 16.42 to 9.67 ps. On the drawn core the crossed switch first sampled 7.8 ps after the straight one at slow, with no mismatch, because its gate-stage nets carried 2 to 4 fF more wiring; with the two stages of each leg drawn as mirror images the nominal skew at slow is 1.98 ps. With mismatch the row is still missed at slow, as the table says. The remaining spread comes mostly from the strike stages and from the switches' own threshold mismatch, which their Ron against the top plate (about 150 ps) turns into timing.

### The drawn core

layout/drytwin_core.py draws the core with klayout.db and IHP's PCells, one device at a time. Each block is two rows (NMOS under the vss rail, PMOS on their wells) with a channel of Metal2 tracks, one track per net at a fixed pitch, reached by straight vertical wires, and the devices come from a table per block in the script. Channel A is the mirror image of channel B about the phase drivers, so every extracted net of A equals its twin in B; each comparator's input pair and each sampler's straight and crossed stages are drawn as mirror images too. The core is 28,948 um2, DRC clean in the kit's KLayout deck and LVS clean by Magic and netgen, block by block and whole (`signoff run signoff/core.toml`). doc/layout_core.png is the core, drawn by `make layout-picture`. The benches of the top simulate the core as `make extracted` writes it: Magic's capacitance-only extraction through `signoff extract`, with the parallel fingers of each device merged back into one device (layout/merge_fingers.py), because Magic writes every finger of a PCell as a device of its own and the 600 devices made every bench of the top slower. The planted layout fault (tests/faults/missing_clock_via.patch) leaves out the via of channel B's comparator clock route, and LVS catches it.

### Checks outside CI

`make overstress` prints the largest terminal voltage of every sampler device over a conversion at the fast corner (doc/overstress.md). It reads 2.153 V against vdda + 0.1 V = 1.42 V: in the deselected switch-gate stage, the pass device's gate node follows the boosted plate while the switch gate sits at vss, so four devices of that stage see the input plus vdda. This rule is not met yet and stands in signoff/pending. `make crossed-corners` runs each block's shortest bench at ss and 85 C, ff at -20 C and 1.08 V, tt with worst-case and with best-case passives, and sf and fs at 1.08 V and -20 C (doc/crossed_corners.md). Every block held its rows at every crossing. The only failure was a wake run at ss and 85 C, which stopped with 'timestep too small' near its end, as one mismatch sample of `make wake-mismatch` did at typical. The first four crossings ran on the schematic core and sf and fs on an extracted core of an earlier layout.

`make window-edges` shows by block runs at slow and fast what sets each edge of the logic's output windows (doc/window_edges.md, run of 2026-12-21 on commit d03e74b's benches). Every late edge holds. A move at 1.5 ns settles to 0.25 LSB by the next decision with 0.11 ns to spare at slow, and an arm at 1.5 ns delays the sampling instant at slow by 5.9 ps, a shift that both channels share. The routed logic's two arms reach their pins 5 ps apart, so that shift adds well under 0.1 ps of skew (doc/notes.md). `make early-edges` runs the converter at fast with every output at the early edge of its window (doc/early_edges.md): no sampling latch was reset early and no comparator clock glitched.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds its venv, the logic for cosimulation and the extracted core, runs the converter bench at the typical corner and plots its spectrum into doc/spectrum_typical.png |
| `make test` | what CI runs: the venv, the layout and its extraction, the Python tests, the logic's Icarus test, `signoff run signoff/drytwin.toml` and then `signoff run signoff/core.toml` |
| `make layout` | runs layout/drytwin_core.py, which writes the GDS of the comparator, the sampler, the phase drivers and the core under build/layout |
| `make extracted` | the core's extracted netlist with merged fingers, as the benches of the top simulate it |
| `make layout-picture` | draws doc/layout_core.png from a fresh layout |
| `make overstress` | the overstress bench at the fast corner on the schematic; writes doc/overstress.md (not part of CI) |
| `make crossed-corners` | each block's shortest bench at the crossed corners of benches/crossed_corners.toml; writes doc/crossed_corners.md (about two CPU hours, not part of CI) |
| `make wake-mismatch` | the wake bench on fixed-seed mismatch samples, both pn orders; writes doc/wake_mismatch.md (not part of CI) |
| `make converter-long` | the converter's 128-code record at typical; writes doc/converter_long.md (not part of CI) |
| `make settings-check` | the converter bench at typical under the project's integration settings and under reltol 1e-4 with gear on separate DAC plates; writes doc/settings_check.md (about two CPU hours, not part of CI) |
| `signoff sim signoff/drytwin.toml model --corner typical` | the model bench at one corner and its mismatch samples: block runs and DC codes of the extracted top, then the model with its background correction |
| `make flow`, `make -s flow-bench` | the control logic through the stock OpenROAD flow for sg13g2 under build/flow, and its route violations and worst slacks at the slow and fast corners |
| `make window-edges` | block runs of each logic output's window at slow and fast; writes doc/window_edges.md (not part of CI) |
| `make early-edges` | the converter and its logic at fast with every output at the early edge of its window; writes doc/early_edges.md (not part of CI) |
| `make bench-times` | doc/bench_times.md from the run folder of a `signoff run` (BENCH_TIMES_RUN) and the wall time of its CI run (CI_SECONDS) |
| `make datasheet-curves` | the datasheet's curves in doc/ and its table of the correction's limits, from the run folders named by MODEL_RUN and WAKE_RUN |

The tools are those of the machine image: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (through ngspice's vlnggen and d_cosim), Icarus Verilog, Yosys, KLayout's Python module under `$PYTHON_EXE` for the layout script, Magic and Netgen (called by signoff), Python 3 with its venv module, and `signoff`, the project's sign-off command. `make sim` and `make test` make a venv of the packages in requirements.txt under build/venv themselves, so a fresh clone needs nothing else. `signoff run` judges every row of the specification from the benches listed in signoff/drytwin.toml, and the drawn core's DRC, LVS, extraction and its own row from signoff/core.toml; its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: drytwin_boot, drytwin_dac, drytwin_cmp, drytwin_phase, and the levels above them, drytwin_core and drytwin_top |
| rtl/ | the control logic in SystemVerilog and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a row, the shared converter harness, the overstress bench and the crossed-corners configuration |
| layout/ | the layout script of the core, the finger merge of its extracted netlist, and the picture script |
| model/ | the behavioural model (adc.py) and its background correction (correction.py), the model bench (bench.py, blocks.py), the measurement code of the other benches (spectrum, captures, converter, track-and-hold, wake, power-up, settings check, overstress, crossed corners) and the datasheet's curves |
| flow/ | the script, configuration and constraints that take the control logic through the stock OpenROAD flow |
| tests/ | pytest tests of the measurement code, an AC check of the DAC's merged plates, the logic's self-checking testbench, a small cosimulation deck, the planted faults, and in tests/cases the separate-plate DAC of the settings check |
| signoff/ | the sign-off configurations of the converter and of the drawn core, their locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes, bench run times and the records of the make targets |
