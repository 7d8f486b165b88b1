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

Every figure below is from one CI run (`.ci/run` on a clean clone with an empty HOME, commit 2b5cd91, 2026-12-20, 3485 s on 8 cores), except where the table names another run. All are transistor simulations of the schematic, because no block is drawn yet: rows that the specification marks extracted are judged on the schematic until the core is drawn, and the model rows wait for the model. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). signoff/pending lists everything that is open.

| Row | Limit | Figure | Source and run | Status |
|---|---|---|---|---|
| comparator_decision | at most 2 ns at 1 mV, slow | 1.06 ns | schematic, comparator bench, slow | met |
| comparator_offset_sigma | at most 6 mV | 3.01 mV (30 samples, mean 0.18 mV) | schematic, comparator_offset bench, typical, seeds 1 to 30 | met |
| sampling_skew | at most 10 ps | 16.42 ps (slow, sample 7); 8 of 60 samples over 10 ps | schematic, skew bench, 20 samples at each corner | unmet, pending |
| track_hold_sfdr | at least 64 dB | 88.3 dB (slow); 90.8 dB typical, 96.9 dB fast | schematic, track_hold bench, worse of the two pn values | met on the schematic |
| wake_first_code | at most 200 ns | 169.0 ns | transistors, wake bench, every corner | met |
| wake_code_error | at most 4 LSB | 0 LSB | transistors, wake bench, every corner; 0 LSB on 4 mismatch samples (doc/wake_mismatch.md) | met |
| power | at most 400 uW | 176.9 uW (141.9 uW slow, 223.4 uW fast) | transistors, converter bench, typical | met |
| function_typical | at least 56 dB SNDR | 60.78 dB (SFDR 67.4 dB) | transistors, converter bench, typical, 64 codes | met |
| function_corners | at least 54 dB SNDR | 60.78 dB at typical (61.18 dB slow, 61.05 dB fast) | transistors, converter bench, every corner, 64 codes | met |
| sndr_model, sfdr_model, model_agreement | | | model not built yet | pending |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | Icarus testbench | met |
| flow_routing, flow_setup_slack, flow_hold_slack | | | flow not run yet | pending |
| sleep_current (stretch) | at most 1 uA at 85 C | 0.88 uA (slow), 5.48 uA (typical), 14.2 uA (fast) | transistors, sleep bench, each process corner at 85 C | unmet at typical and fast |

A 64-code record scatters SNDR by about 0.8 dB rms with the tone's phase, so the function rows show that the whole converter works rather than give its exact SNDR. The 128-code record of `make converter-long` gave 60.95 dB SNDR and 69.1 dB SFDR at typical (doc/converter_long.md). doc/spectrum_typical.png is the spectrum of the same CI run's 64-code record at typical, drawn by `python3 -m model.plots spectrum` (the last step of `make sim`).

The codes carry a gain error common to both channels: a +0.3137 V input reads 725 at typical against an ideal 712 (wake bench in the same CI run). Most of it comes from the top-plate parasitics, which attenuate the DAC steps at the top plate to about 0.958 of their ideal size, so the code's full scale is about 1.53 Vpp. It costs no SNDR at the 1.4 Vpp test level.

Each reference pin has a MOS switch of about 4 ohm held on between the pin and the channel's decoupling. It damps the bond's resonance with the decoupling, so the reference error at each decision is at most 0.34 LSB over the corners (converter bench), and it also cut the CPU time of the benches of the top by a quarter to a third. Every bench of the top runs at reltol 1e-4 with trap integration and chgtol 1e-13, while the comparator benches keep gear. `make settings-check` compares the converter's 64 codes under these settings with a run at reltol 1e-4 and gear on separate DAC plates (doc/settings_check.md, run of 2026-12-20). No code moved by more than 1 LSB, 8 of the 64 moved by 1 LSB, and SNDR read 60.78 dB against 59.93 dB. Power read 176.9 uW against 158.4 uW, so the power figure under trap reads about 12% above the reference, on the safe side of its row.

Most of the sleep current is drawn from the references (3.2 of 5.5 uA at typical and 12.7 of 14.2 uA at fast, both at 85 C), where the gate leakage of the decoupling and the leakage of the DAC drivers add up. They have not been measured apart yet. The wake bench sleeps for about 160 ns, long enough for the logic to stop but far too short to show the boost capacitors drooping through leakage over a long sleep.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the logic for cosimulation, runs the converter bench at the typical corner and plots its spectrum into doc/spectrum_typical.png |
| `make test` | what CI runs: the Python tests, the logic's Icarus test, and `signoff run signoff/drytwin.toml` |
| `make wake-mismatch` | the wake bench on fixed-seed mismatch samples, both pn orders; writes doc/wake_mismatch.md (not part of CI) |
| `make converter-long` | the converter's 128-code record at typical; writes doc/converter_long.md (not part of CI) |
| `make settings-check` | the converter bench at typical under the project's integration settings and under reltol 1e-4 with gear on separate DAC plates; writes doc/settings_check.md (about two CPU hours, not part of CI) |

The tools are those of the machine image: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (through ngspice's vlnggen and d_cosim), Icarus Verilog, Yosys, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification from the benches listed in signoff/drytwin.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: drytwin_boot, drytwin_dac, drytwin_cmp, drytwin_phase, and the levels above them, drytwin_core and drytwin_top |
| rtl/ | the control logic in SystemVerilog and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a row, and the shared converter harness |
| model/ | the measurement code of the benches (spectrum, captures, converter, track-and-hold, wake, settings check) |
| tests/ | pytest tests of the measurement code, an AC check of the DAC's merged plates, the logic's self-checking testbench, a small cosimulation deck, the planted faults, and in tests/cases the separate-plate DAC of the settings check |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes, bench run times and the records of the make targets |
