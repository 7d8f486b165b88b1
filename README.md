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

Every figure below is from the schematic (no block is drawn yet), from `signoff sim` runs of the committed benches at the corners named. The comparator, skew, sleep and wake figures are from the netlists as committed. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). Rows marked extracted in the specification are judged on the schematic until the core is drawn, and the model rows wait for the model. signoff/pending lists everything that is open.

| Row | Limit | Figure | Source and run | Status |
|---|---|---|---|---|
| comparator_decision | at most 2 ns at 1 mV, slow | 1.06 ns | schematic, comparator bench, slow | met |
| comparator_offset_sigma | at most 6 mV | 2.96 mV (30 samples, mean 0.18 mV) | schematic, comparator_offset bench, typical, seeds 1 to 30 | met |
| sampling_skew | at most 10 ps | 15.44 ps (typical, sample 7) | schematic, skew bench, typical, samples 1 to 7 | unmet, pending |
| track_hold_sfdr | at least 64 dB | not measured (one record, pn 0 at typical: 103.2 dB) | schematic, track_hold deck run standalone for that record | pending (bench too slow, see below) |
| wake_first_code | at most 200 ns | 169.0 ns | schematic, wake bench, typical, slow and fast | met |
| wake_code_error | at most 4 LSB | 0 LSB | schematic, wake bench, typical, slow and fast, no mismatch | met |
| power | at most 400 uW | not measured | transistors, converter bench, typical | pending (bench does not complete, see below) |
| function_typical | at least 56 dB SNDR | not measured | transistors, converter bench, typical | pending (bench does not complete, see below) |
| function_corners | at least 54 dB SNDR | not measured | transistors, converter bench, all three corners | pending (bench does not complete, see below) |
| sndr_model, sfdr_model, model_agreement | | | model not built yet | pending |
| logic_bench, logic_reset | 0 | 0 failures of 34,916 checks, 0 unknown outputs | Icarus testbench | met |
| flow_routing, flow_setup_slack, flow_hold_slack | | | flow not run yet | pending |
| sleep_current (stretch) | at most 1 uA at 85 C | 0.86 uA (slow), 5.48 uA (typical), 14.2 uA (fast) | transistors, sleep bench, each process corner at 85 C | unmet at typical and fast |

The codes carry a gain error common to both channels: a +0.3137 V input reads 725 at typical against an ideal 712 (wake bench). Most of it comes from the top-plate parasitics, which attenuate the DAC steps at the top plate to about 0.958 of their ideal size (a run of one DAC side, MSB step of 191.6 mV against 200 mV). It costs no SNDR at the 1.4 Vpp test level, which stays inside the reduced input range of about 1.5 Vpp.

The whole converter with its logic does not yet give a signed figure, and neither does the track-and-hold bench. At ngspice's default tolerance the converter bench stops with 'timestep too small' at 132 ns at typical, and at reltol 1e-4 its 6.8 us record needs about two CPU hours, which CI cannot give it. The track-and-hold bench's two 6.65 us records take about 69 CPU minutes each at reltol 1e-4, beyond its 30-minute limit. The wake bench runs the same converter and logic at 1e-4 through two sleeps, and there both channels convert at every corner (first code 169 ns after the wake edge). doc/notes.md and doc/bench_times.md have the details.

Most of the sleep current is drawn from the references (3.3 of 5.5 uA at typical, 12.7 of 14.2 uA at fast, both at 85 C), where the gate leakage of the decoupling and the leakage of the DAC drivers add up. They have not been measured apart yet.

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the logic for cosimulation, runs the converter bench at the typical corner and plots its spectrum into doc/spectrum_typical.png; it stops with the converter bench today (see Results), so no spectrum is committed yet |
| `make test` | what CI runs: the Python tests, the logic's Icarus test, and `signoff run signoff/drytwin.toml` |
| `make wake-mismatch` | the wake bench on fixed-seed mismatch samples; writes doc/wake_mismatch.md (not part of CI) |

The tools are those of the machine image: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator (through ngspice's vlnggen and d_cosim), Icarus Verilog, Yosys, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command. `signoff run` judges every row of the specification from the benches listed in signoff/drytwin.toml, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: drytwin_boot, drytwin_dac, drytwin_cmp, drytwin_phase, and the levels above them, drytwin_core and drytwin_top |
| rtl/ | the control logic in SystemVerilog and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a row, and the shared converter harness |
| model/ | the measurement code of the benches (spectrum, captures, wake) |
| tests/ | pytest tests of the measurement code, the logic's self-checking testbench, a small cosimulation deck |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes and bench run times |
