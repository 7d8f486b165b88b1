# Drytwin datasheet

Drytwin is a 10-bit, 20 MS/s analog-to-digital converter for IHP SG13G2, built from two 10 MS/s SAR channels (A and B) that sample a shared differential input in turn. Each channel samples through bootstrapped switches, and a pseudo-random bit (pn) picks the straight or the crossed switch pair for every sample. The logic undoes that sign in the code, so each channel's offset appears in its codes multiplied by pn. A background correction outside the macro takes out the offsets and matches the channels' gains. The converter is made for a burst-mode time-of-flight sensor that sleeps between bursts, so its first code after a wake is good.

The macro is the drawn core (both samplers, both comparators, the phase drivers), four capacitive DAC sides with their reference decoupling, and the control logic drytwin_ctrl in SystemVerilog. The correction is a model in model/correction.py; it is not in the logic yet. The drawn core measures 376.5 by 76.9 um (28,948 um2); doc/layout_core.png shows it, with channel A mirrored from channel B about the phase drivers.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | Differential input, common mode 0.6 V, 1.4 Vpp differential at the test level |
| clk | in | Bit clock, 160 MHz |
| rst_n | in | Asynchronous reset, active low |
| sleep | in | Sleep request, asynchronous |
| vrefp_a, vrefn_a, vrefp_b, vrefn_b | in | References of each channel, 1.0 V and 0.2 V, each with its own decoupling on chip |
| vdda, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| dout[9:0] | out | Code of the last sample, dechopped but not corrected |
| dout_pn | out | The pn bit of that sample |
| dout_ch | out | Its channel (0 for A, 1 for B) |
| dout_valid | out | High for one clock cycle with each code |

The full scale is 2 (vrefp - vrefn) = 1.6 Vpp differential by design, so an LSB is 1.5625 mV. The gain error section below gives the measured full scale.

## Timing

Each channel runs a frame of 16 clock cycles (100 ns), and B runs eight cycles behind A, so a code leaves every 50 ns.

| Cycles of a channel's frame | What happens |
|---|---|
| 15 of the frame before | The DAC is reset and the sample's pn is set |
| 0 to 3 | Track, from the falling clk edge in cycle 0 to the sampling edge (21.9 ns). The chosen switch pair follows the input. |
| Rising clk edge at the start of cycle 4 | Sampling edge |
| 5 to 14 | Ten decisions, one a cycle, each followed by a DAC move at the falling clk edge |
| 15 | The code is registered and sent, and the next frame starts |

pn changes one falling edge before the track starts, while both switch pairs are off, and a channel that goes to sleep keeps it for its first sample after the wake. Each logic output reaches the analog core within its own window after the falling edge at the clk pin. The windows below are the constraints of the logic's place-and-route (flow/), and the converter and wake benches drive every output at the late edge of its window.

| Output | Window after the falling clk edge | What sets it |
|---|---|---|
| m1, m0 (DAC moves) | 0 to 1.5 ns | The MSB move settles to 0.25 LSB before the next decision at slow. |
| arm | 0.05 to 1.5 ns | Too early, it resets the sampling latch half a cycle early. Too late, it moves the sampling edge. |
| cen | 0.05 to 2.5 ns | Too early, the comparator clock glitches. |
| win, pn | 0 to 2 ns | A late win only shortens the track. |
| run | 0 to 2.5 ns | Both channels are idle at run's edges. |
| dout, dout_pn, dout_ch, dout_valid | 0 to 3 ns | Read by the system at the next falling edge |

The comparator decisions dec_a and dec_b are settled 0.3 ns before the falling edge that takes them and hold until 3.2 ns after it.

## Sleep and wake

Raise sleep to stop the converter. Each channel finishes the frame in progress, then run falls, the clock is gated at its first stage, every switch is off and the DAC drivers hold their reset state. Nothing is biased, so the sleep current is leakage alone. Lower sleep to wake up. After the two-flop synchroniser one channel, picked by a bit of the PN source, starts at its cycle 0 and the other joins at its own cycle 0, eight cycles later. The lead channel's first code is out within about 121 ns of the wake edge and the other's within 171 ns. Each channel's first sample after a wake reuses the pn of its last sample before sleep, so a DC input gives the same code across a sleep. The PN source and the correction's estimates are kept through sleep, so there is no new warm-up after a wake.

The logic leaves reset asleep, with run low, and run low holds both sampling latches reset, so the boosters charge as soon as the supply is up, whatever state the latches powered up in. Hold rst_n low until the supply is up. The first code after power-up then needs no wait beyond that. In the power-up bench the supply is up from time 0, rst_n rises at 5 ns and sleep falls at 9.8 ns. Every boost capacitor holds 99% of vdda by 11.0 ns (slow, latches set at power-up; 7.3 ns at typical), the first track starts at 36.4 ns, and each channel's first code equals its later codes of the same pn at every corner, with both latches set or both reset at power-up (CI run of commit d72ff64). The logic cannot start a track sooner than about three clock cycles after rst_n rises, because of the synchroniser and the frame start.

doc/wake_codes.png shows the codes of both channels around the wake bench's two wakes (CI run of commit d72ff64, typical, drawn by `make datasheet-curves`). A leads at the first wake and B at the second, and every code reads 718 for the +0.3137 V input.

## Results

The figures come from the CI run of commit d72ff64 on 2026-12-21, on the extracted core with the DAC on its schematic, at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). The benches drive every logic output at the late edge of its window. The source column says whether a figure comes from the model, from a transistor bench of the whole converter, or from a block's own bench.

| Quantity | Condition | Typical | Worst | Limit | Source |
|---|---|---|---|---|---|
| SNDR after correction | 9.30 MHz, 1.4 Vpp, 3 mismatch samples a corner | 59.7 to 59.9 dB | 58.7 dB (slow) | at least 54 dB | model |
| SFDR after correction | same | 78.2 to 83.1 dB | 72.9 dB (slow) | at least 68 dB (stretch) | model |
| SNDR before correction | 9.0625 MHz, 1.4 Vpp, 64 codes | 60.1 dB | 60.1 dB (slow) | at least 56 dB typical, 54 dB every corner | transistors, converter bench |
| SFDR before correction | same | 67.2 dB | 67.2 dB (slow) | | transistors, converter bench |
| Power | 20 MS/s, analog and reference supplies | 216 uW | 274 uW (fast) | at most 400 uW | transistors, converter bench |
| First code after wake | lead channel / other channel | 121 / 171 ns | 171 ns | at most 200 ns | transistors, wake bench |
| Code error across a sleep | DC input | 0 LSB | 0 LSB | at most 4 LSB | transistors, wake bench |
| First code after power-up | DC input, both sampling latches set or both reset at power-up | 0 LSB | 0 LSB | at most 4 LSB | transistors, power-up bench |
| Sleep current | 85 C | 3.5 uA | 13.8 uA (fast) | at most 1 uA (stretch, unmet) | transistors, sleep bench |
| Sampling skew between the channels | every pn pair, 20 mismatch samples a corner | 5.9 ps worst | 10.1 ps (slow) | at most 10 ps (unmet) | extracted core, skew bench |
| Track-and-hold SFDR | 9.3 MHz, one channel, worse pn value | 90.9 dB | 78.4 dB (slow) | at least 64 dB | extracted core, track_hold bench |
| Comparator decision | 1 mV, slow | | 1.27 ns | at most 2 ns | extracted comparator |
| Comparator offset | sigma of 30 samples | 2.67 mV | | at most 6 mV | extracted comparator |
| Comparator noise | input-referred, an estimate from .noise | 212 to 214 uV rms | 267 uV rms (fast) | at most 0.4 mV | schematic input pair, model bench |
| kT/C noise | differential, from the corner's MIM capacitance | 61 uV rms | 70 uV rms (fast) | | model bench |
| Model against transistors | 4 DC codes of each channel, two with each pn value | 1 LSB | 1 LSB | at most 1.5 LSB | model bench |

The skew and the sleep current miss their limits; signoff/pending gives each with its reason.

## Gain error

The top plate's own parasitic capacitance (switch junctions, comparator input, routes) attenuates every DAC step, so the codes have a gain error that is common to both channels. The model bench measures the step of bit 8 on the transistors: 388.5 mV at typical, 389.4 mV at slow and 387.4 mV at fast, against 400.8 mV for the drawn plates alone (CI run of commit d72ff64, sample 1 of each corner). The full scale of the code is therefore about 1.55 Vpp instead of 1.6 Vpp, a gain of about 1.03 codes for an ideal code (for example, +0.3137 V reads 718 in the wake bench against an ideal 712.8). The background correction matches the two channels to each other and leaves this common gain; a system that needs absolute gain calibrates it once.

## Background correction

The correction works on dout, dout_pn and dout_ch. For each channel it keeps the running mean of the pn sign (+1 for pn 0, -1 for pn 1) times the centred code, which converges to the channel's offset because the input is not correlated with pn, and removes the pn sign times that estimate from each code. It then scales B's offset-corrected codes by the square root of the ratio of A's to B's running power. This follows the chopped offset calibration of "An Introduction to High Sample Rate Nyquist Analog-to-Digital Converters" (Section V-A, the chopping sequence in the lower half of Fig. 16) and the blind power ratio of the same paper's Section V-B (upper half of Fig. 17), without its 1 + z^-1 filter. The LMS of the paper's Eq. 10 needs a PN signal added to the input, which Drytwin does not inject. The corrected codes are integers of 12 bits, two bits below the converter's LSB (code 2049 is 512.25 LSB), and every figure after correction is computed on them.

The offset estimate errs by the signal's rms over the square root of the samples averaged, about 0.08 LSB at 1.4 Vpp after 2^24 samples a channel (1.7 s of running at 20 MS/s). The model warms the correction up over 2^24 samples a channel before it measures, and keeps both estimates across sleep, so a sensor that bursts briefly reaches that convergence over the sum of its bursts.

doc/model_convergence.png shows both estimates settling on the model bench's 9.30 MHz tone, with the parameters of the CI run's model bench at typical, sample 1 (commit d72ff64). Both settle within about 2 x 10^6 samples a channel (0.2 s of running at 20 MS/s); the gain estimate then stays within about 0.01% of the factor that matches the channels' sampler gains and DAC steps. doc/model_spectra.png shows a record of 4096 codes of the same model before correction (SNDR 50.7 dB, the chopped offsets spread as noise) and after it (SNDR 59.9 dB, SFDR 79.1 dB). Both pictures are drawn by `make datasheet-curves` from that run's folder.

### Known limits

Blind gain matching takes any difference between the two channels' signal power for a gain difference, so it needs an input whose power is the same on even and odd samples over the averaging window ("An Introduction to High Sample Rate Nyquist Analog-to-Digital Converters", Section V-F). Two cases break that, and the model shows both (model/correction.py). The table is made by `make datasheet-curves` from the CI run's model bench at typical, sample 1 (commit d72ff64).

| Case | Gain factor on B | Factor that matches | SNDR after | SFDR after |
|---|---|---|---|---|
| echo locked to the wake, lead drawn at random, 524,288 bursts of 64 | 1.0002 | 1.0005 | 58.3 dB | 74.2 dB |
| echo locked to the wake, A always leading, 4,000 bursts of 64 | 15.9200 | 1.0005 | 7.8 dB | 14.2 dB |
| tone at fs/4, phase 60 degrees | 1.7038 | 1.0005 | 14.7 dB | 17.6 dB |

Through the 1 + z^-1 filter of Fig. 17, which the correction does not use, the codes of the fs/4 case give 0.7296 against 1.0005.

A sensor whose bursts hold only an echo at a fixed delay after each wake is the first case. Because the logic draws the lead channel at random at each wake, the echo's power falls on both channels alike on average, and the estimate only wanders, by about the square root of the burst length over twice the window (0.14% rms for bursts of 64 samples). How much that costs depends on the channels' own mismatch: with the parameters of an earlier model bench run at slow the same case read 52.9 dB, below the 54 dB of the specification. Had the logic always started with A, the estimate would have run away (second row). A tone at fs/4 with a fixed phase puts different powers on the two channels for ever, and the estimate goes wrong by |tan(phase)| (third row). The paper's 1 + z^-1 filter nulls each channel's own Nyquist rate, so it takes that tone out of both powers, and the estimate is then set by what is left, noise and the residue of each offset estimate, not by the gains. It no longer follows the tone's phase, but it does not follow a true gain difference either: with A's gain 5% high and a tone at fs/4 and 45 degrees, the filtered estimate read 1.71 after 2^14 samples against a true 1.05 (`correction.quarter_rate_tone` with seed 2, run by hand on the nominal model). The correction leaves the filter out, because it changes nothing at any other frequency and does not make the fs/4 case right. The estimates should only be updated on inputs that are busy on both channels, for example on the bursts' noise and not on a lone echo; the model does not do this yet.

## Model

The model (model/adc.py) converts each sample the way the transistors do. For each channel and pn value it holds the sampler's gain, pedestal, second-order term and sampling instant. It adds kT/C noise from the DAC's plate count and the corner's MIM capacitance, and the comparator's threshold and noise, and it makes the ten decisions with the DAC steps read from the netlist's plate counts, scaled to the measured step of bit 8 (separately for up and down moves), and with the reference span error measured at each decision. The comparator's threshold moves with the DAC's state, because the top plates float while the DAC moves: at typical it moves by about -2.2 to -2.5 mV for each volt that the moves have taken off the held difference, and at slow by about -0.5 mV a volt. The model moves its threshold the same way. The comparator noise is an estimate from .noise on the input pair, because ngspice's devices are silent in a transient run.

The model bench (`signoff sim signoff/drytwin.toml model`) takes these parameters from its own short runs of the extracted top at the corner and mismatch sample it runs at. A block run holds DC levels of 0 V and 0.3885 V either side with each pn value for the sampler's pedestal, gain and second-order term, and samples a rising and a falling ramp through 0 V for its instant. After a bit-8 move down and one up, it searches each comparator's threshold on the held plates with ten decisions to better than 0.1 mV, which gives the threshold and its slope against the DAC's state. A codes run then lets the logic convert eight DC levels from 0.19 to 0.70 V of either sign, four on each channel, two of them with each pn value, and the bench reports the largest difference between those codes and the model's as dc_error_lsb. Both runs put drytwin_top first in the netlist, so the kit draws the same mismatch for its devices in both.

The model's sampler nonlinearity is the static part, from held DC levels. The part that grows with frequency is not in the model; the track-and-hold bench measures it (its SFDR is in the results table).
