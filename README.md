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

RESULTS_TABLE

## Using it

| Command | What it does |
|---|---|
| `make sim` | builds the logic for cosimulation, runs the converter bench at the typical corner and plots its spectrum into doc/spectrum_typical.png |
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
