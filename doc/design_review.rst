Design review
=============

The plan was reviewed before any circuit was drawn, by readings that had only the
specification and the plan, and again later from a second reading of the plan.
Each finding below has a failing case that was worked through by hand or by a
short simulation, and the fix that is now in the design. No limit was eased.
"Covered by" names the test or run that shows the case is handled; where that
part is not built yet, the entry says so and the part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake compared codes of opposite chopper polarity. With a 3.2 mV channel
       offset the dechopped codes differ by twice the offset, 4.1 LSB, on half
       of the wakes.
     - serious
     - Each channel's first sample after wake reuses the pn of its last sample
       before sleep.
     - RTL wake test (equal dout_pn across every wake); wake bench prints
       ``pn_match``; ``make wake-mismatch`` on fixed-seed mismatch samples
   * - 2
     - Channel B converted a plate it never sampled in the first half frame
       after wake, giving a code 64 to 448 LSB off inside the 200 ns window.
     - serious
     - The channel that does not lead stays idle until its own cycle 0.
     - RTL wake test (first code of each channel follows its own sampling
       edge); wake bench
   * - 3
     - One channel's DAC reset rang a shared reference during the other
       channel's comparisons (up to 6 LSB).
     - serious
     - Each channel has its own reference pins and decoupling.
     - converter bench with a bond on all four reference pins, printing the
       reference error at every decision
   * - 4
     - A channel's own large moves left up to 1.7 LSB of bond ringing at its
       next decision with 44 pF of decoupling.
     - serious
     - About 200 pF of MOS decoupling a channel (settles to about 0.25 LSB).
     - converter bench reference-error print; function_corners
   * - 5
     - Two inversions made the DAC reset state inverted, so every code was 0
       or 1023.
     - serious
     - vrefp halves are driven through three inversions, vrefn halves through
       two, so all controls low is the reset state.
     - converter bench (function_typical)
   * - 6
     - A clk AND window gate cannot make a 25 ns track with a clk-defined
       sampling edge.
     - serious
     - sample is a set-reset latch: win sets it, clk AND arm resets it.
     - skew, track_hold and converter benches
   * - 7
     - The chopped offset estimate converged too slowly (47.6 dB at 2^16
       samples).
     - serious
     - The model averages 2^24 samples a channel; the LFSR has 31 bits.
     - not built yet (model)
   * - 8
     - Skew between a channel's straight and crossed pairs was neither
       measured nor modelled.
     - moderate
     - The skew bench measures all four (channel, pn) instants.
     - skew bench (sampling_skew), which also prints ``chop_a_ps`` and
       ``chop_b_ps``
   * - 9
     - Plates copied with m share one mismatch draw, which would simulate 16
       times the real DAC mismatch.
     - moderate
     - Every plate is its own instance in a binary tree of two-instance
       subcircuits.
     - the DAC netlist; model_agreement once the model is built
   * - 10
     - DAC mismatch and residual offset were under-booked.
     - moderate
     - Booked at 190 uV and 121 uV; total 55.9 dB.
     - not built yet (sndr_model)
   * - 11
     - MIM decoupling cannot lie over the DAC (one MIM layer).
     - moderate
     - MOS decoupling under the plates; its leakage is measured.
     - sleep bench (sleep_current, stretch)
   * - 12
     - CI time was under-booked.
     - moderate
     - Shorter records; times booked from the first timed runs.
     - ``doc/bench_times.md`` and the time printed by ``.ci/run``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every wake started with A, so an echo at a fixed delay after wake
       always put its peak on A and only its flank on B. Blind gain matching
       reads the power difference as channel gain and the estimate, kept
       across sleep, builds up. A 20 ns echo over 4000 bursts (a short
       Python check, not kept) gave a power ratio of 87 between the channels
       with A always first, and 0.98 with the first channel drawn at random.
     - serious
     - The channel that leads at each wake is chosen by a bit of the LFSR;
       the other joins at its own cycle 0. The model's correction test with a
       wake-locked echo comes with the model.
     - RTL wake test (both leads occur, each first code follows its own
       sampling edge); wake bench prints the leads. The model runs the
       correction through wake-locked echoes (``wake_locked_echo`` in
       model/correction.py, with a test). With the lead drawn at random the
       estimate still wanders by about sqrt(burst length / 2 window); the
       datasheet lists what that costs as a known limit
   * - 2
     - No check tied the logic's output delays to the DAC's settling time or
       to the arm timing. A 2 ns clock-to-move delay at the slow corner would
       leave about 1 ns to settle while every row passed with the bench's
       short bridge delays; arm rising before the buffered clk had fallen
       would end the track half a cycle early.
     - serious
     - The logic's pins are given a window: every output changes 0.2 to
       0.6 ns after the falling clk edge, and dec must be settled 0.3 ns
       before it. The converter and wake benches drive every logic output at
       the slow end of that window (0.6 ns). The minimum keeps arm behind the
       phase drivers' own clock, whose falling edge reaches the reset gate
       0.09 to 0.12 ns after the pin (phase drivers alone, typical models,
       1.08 to 1.32 V and -20 to 85 C).
     - converter and wake benches (0.6 ns on every bridge), and the flow's
       constraints (flow/drytwin_ctrl.sdc), where the window is timed at the
       slow and fast corners. The routed logic does not meet it yet (pending
       rows flow_setup_slack and flow_hold_slack)
   * - 3
     - The model left out sampler distortion and reference error, so with
       0.82 mV of comparator noise it would report 54.0 dB where the full
       budget gives 53.3 dB.
     - serious
     - The model must take the sampler's measured nonlinearity for each pn
       value (track_hold bench) and the reference error at each decision
       (converter bench, which prints it) from block runs at the same corner.
     - the model bench: its block runs give each channel's sampler gain,
       pedestal, second-order term and instant for each pn value (static, at
       0 V and 0.5 V either side), and its codes run gives the reference span
       error at each decision. The part of the sampler's distortion that
       grows with frequency is not in the model; the track-and-hold bench
       judges it

Review of the first circuits
----------------------------

The first landing was read as a whole: every netlist, the benches, the open
items and the notes, with the first 400 ns of the converter bench at typical
run under sixteen sets of integration settings, and ``.ci/run`` repeated on a
clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The converter bench never finished a record. Its own reltol 1e-3
       overrode the project's 1e-4, and at 1e-3 Newton went to NaN at 131.9 ns
       while a comparator resolved. At 1e-4 the 128-code record needed two to
       three CPU hours, so function_typical, function_corners and power had
       no figure.
     - serious
     - Each DAC half is one cap_cmim strip with the area and perimeter of its
       plates, the vrefp halves of bits 0 to 6 lose their two inverters, one
       set of integration settings (reltol 1e-4, trap, chgtol 1e-13) serves
       every bench and no deck overrides it, and CI takes a 64-code record.
       The 128-code record is ``make converter-long``. A MOS switch of about
       4 ohm held on in each reference pin damps the bond resonance, whose
       ringing had set the time step of every bench of the top.
     - converter bench in CI (function_typical, function_corners, power);
       ``make settings-check`` against reltol 1e-4 and gear on separate
       plates, recorded in ``doc/settings_check.md``
   * - 14
     - CI was near its hard limit. ``signoff run`` on a clean clone took
       6220 s on a shared machine, and the wake runs passed their 45-minute
       limit. A 2-core machine would take four times as long.
     - serious
     - A CPU budget for each bench's run, about 430 CPU minutes in all, met
       through the same three changes as finding 13.
     - the time that ``.ci/run`` prints; ``doc/bench_times.md``
   * - 15
     - Sampling skew missed its row. In the clean-clone run 6 of 60 samples
       were over 10 ps, the worst 22.3 ps at slow (sample 7). The sampling
       edge crosses nine stages that the two channels do not share.
     - serious
     - At most two channel-own stages from the shared clock to the switch-gate
       discharge, with the channel's selection as a series enable and the
       booster's release on the same node.
     - skew bench (sampling_skew, 20 samples at each corner), on the
       extracted core. The sampling edge now passes one NAND of the shared
       clk_int and the settled arm, and one driver (strike), straight to the
       discharge devices of every switch-gate stage.
   * - 16
     - The sampler's deselected gate stage holds 2.18 V from drain to source
       on a 1.2 V device at the fast corner.
     - serious
     - Gate-source, gate-drain and drain-source at most vdda + 0.1 V at any
       time; gate to bulk higher only while the channel is inverted.
     - overstress bench (``make overstress``, ``doc/overstress.md``). The
       fix is not built yet: the bench reads 2.15 V at fast, and the rule
       is open in ``signoff/pending``.
   * - 17
     - The code's full scale is 1.53 Vpp, not 1.6 Vpp. A +0.3137 V input
       reads 725 against 712, because the top plate's 97 fF attenuates the
       DAC to 0.958.
     - moderate
     - Aim at a top-plate parasitic under 2% of C_T, and state the gain error
       that is left.
     - wake bench codes; the README states the gain error that is left.
       The DAC's own route estimate is now 20 fF from the kit's TopMetal1
       capacitance, and the drawn core adds about 12 fF a top plate.
   * - 18
     - The track-and-hold row had no figure. Two 6.65 us records of the
       whole top cost 69 CPU minutes each and were ended by the run limit.
     - moderate
     - One record of 32 held samples with pn alternating, so each pn value
       has 16 samples that are coherent on their own, under the project's
       integration settings.
     - track_hold bench (track_hold_sfdr)
   * - 19
     - Sleep current is over the stretch row: 5.5 uA at typical and 14.2 uA
       at fast (85 C), mostly gate leakage of about 32,000 um2 of thin-oxide
       decoupling.
     - moderate
     - A stretch row. Less thin-oxide area, or decoupling that sleeps, once
       the binding rows stand.
     - sleep bench (sleep_current, stretch)
   * - 20
     - ``make wake-mismatch`` existed, but no record of it was committed.
     - moderate
     - Run it on fixed-seed samples with both pn orders and commit the
       record.
     - ``doc/wake_mismatch.md``

The revised plan was read once more against the measured notes:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The first run budgets could not hold. 64 codes are 3.6 us of the top,
       49 to 85 CPU minutes at the safest fast setting, and 16 DC codes a
       channel in the model bench cost 24 to 43 minutes a run, with 18 runs
       counting its fault.
     - serious
     - Converter at most 35 CPU minutes a corner after the changes of
       finding 13, and the model bench at most 4 DC codes a channel and
       6 minutes, about 430 CPU minutes in all.
     - ``doc/bench_times.md``, booked from the CI run. The model bench is
       not built yet.
   * - 22
     - No constant-Vgs switch can meet a rule of vdda across every pair of
       terminals, because its gate sits at the input plus vdda while its bulk
       is at vss.
     - serious
     - Gate to bulk may exceed vdda + 0.1 V only while the channel is
       inverted; every other pair stays within it.
     - the overstress bench of finding 16, which counts gate to bulk only
       while the gate is more than 0.5 V past the lower of source and drain
       (NMOS). The rule is not met yet (finding 16).
   * - 23
     - A short discharge path would fight the booster. The pass device keeps
       the 0.94 pF boost capacitor on the switch gate until an enable about
       eight stages later, for a time that depends on the input.
     - serious
     - The release and the discharge are driven from the same two-stage node.
     - skew bench. Built differently from the fix's wording: the strike node
       drives only the discharge, and the booster's kick is cut by arm 3.1 ns
       before the edge, so at the edge nothing but the switch gate's own fall
       releases the pass device and no long path is left. At slow, each
       release and booster device moves the instant by less than 0.3 ps per
       10 mV of threshold.
   * - 24
     - A merged DAC half of equal area is 8% light. The perimeter term is
       0.04 fF per um, 8.5% of a plate, so a square of 256 plates gives
       510.8 fF against 554.9 fF, and a model of those weights has 6 missing
       codes and 54.4 dB.
     - serious
     - The strip's w and l match both the area and the perimeter of its
       plates.
     - ``tests/test_dac_plates.py``, an AC run of every half against its
       separate plates at each capacitor corner
   * - 25
     - A 64-code record scatters SNDR by 0.78 dB rms with the tone's phase,
       so a 55.1 dB converter passes 56 dB on 18% of phases.
     - moderate
     - The function rows show that the whole converter works. The precise
       figures come from the model and from recorded long records.
     - ``make converter-long`` (``doc/converter_long.md``). The model is not
       built yet.

Review of the model, the flow and the drawn core
------------------------------------------------

The landing that built the model, the flow and the drawn core was read again
with short block runs, one flow run, one model bench run at typical and the
README's commands on a fresh clone. The findings below are those of the logic,
the model, the correction and the project's set-up; the sampling edge's and
the layout script's findings are open and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The flow counted every output's 0.2 to 0.6 ns window from the
       registers' mean clock arrival, 0.63 ns after the clk pin at slow, while
       the analog core takes clk from the pin. Every output landed 1.02 to
       1.25 ns after the pin's falling edge at slow, the benches drove them at
       0.6 ns, and the slack misses came from the window.
     - serious
     - Each output group has its own window counted from the pin's falling
       edge, with a propagated clock, and each edge is shown by a block run.
       The converter harness drives each group at the late edge of its
       window. The post-tree delay ladder is gone.
     - flow_setup_slack and flow_hold_slack; ``make window-edges``
       (``doc/window_edges.md``); ``make early-edges``
       (``doc/early_edges.md``); converter and wake benches at the late edges
   * - 30
     - pn and win changed at one falling edge, and pn 0.25 ns late at fast
       lifts the deselected switch gate to 1.37 V.
     - moderate
     - win rises one falling edge after the frame start where pn moves, so
       both gate stages are off while pn changes.
     - logic bench (pn never changes at the edge where win rises);
       ``make window-edges`` (pn against win)
   * - 31
     - No check reset the logic with sleep high, so a sleep synchroniser with
       the wrong reset value passed every check.
     - moderate
     - The logic bench resets with sleep held high, running and asleep, and
       releases the reset with clk low and with clk high.
     - logic bench and logic_reset (each wrong reset value fails on a scratch
       copy)
   * - 32
     - At typical without mismatch the model read 915 against the
       transistors' 916 at +0.6137 V (A, pn 1) and 235 against 234 at
       -0.4211 V (B, pn 1), errors of opposite sign that a 0.9986 scale on the
       DAC steps fitted.
     - serious
     - There was no scale error: the model's residue followed the
       transistors' within 0.1 mV at every decision. The comparator's
       threshold moves with the DAC's state on the floating top plates, by
       about -2.4 mV a volt at typical, which looks like every move falling
       0.24% short. The block run searches the threshold to 0.1 mV on the held
       plates after a bit-8 move down and after one up, and the model moves
       its threshold with the DAC.
     - model_agreement (at most 1 LSB at every corner and sample in the
       model bench's runs)
   * - 33
     - The agreement compared one DC code a channel, and in the run read both
       codes had pn 1.
     - moderate
     - Eight DC levels from 0.19 to 0.70 V of either sign, four a channel,
       two with each pn value; the bench fails when a channel's codes do not
       come with two of each pn.
     - model_agreement; ``tests/test_model_bench.py``
   * - 34
     - The gain estimate was cited as the LMS of Eq. 10, which needs an
       injected PN. It is the blind power ratio of Section V-B (upper half of
       Fig. 17) without the paper's 1 + z^-1 filter.
     - moderate
     - Cited as built. The filter is left out; the fs/4 case is shown with and
       without it.
     - ``tests/test_correction.py`` (blind estimate at fs/4 reads tan 60
       degrees, the filtered one ignores each channel's Nyquist rate); the
       datasheet's known limits
   * - 35
     - The corrected codes were floats, and rounded to whole codes the
       noiseless SNDR fell from 60.53 to 58.99 dB.
     - moderate
     - The corrected codes are integers of 12 bits, two below the converter's
       LSB, and every figure after correction is computed on them.
     - ``tests/test_correction.py`` (two fraction bits); sndr_model
   * - 36
     - ``make sim`` failed on a fresh clone: it did not build the extracted
       core, and its plot needed matplotlib from CI's own venv.
     - serious
     - ``make sim`` and ``make test`` each build the venv of
       ``requirements.txt``, the logic's library and the extracted core.
     - ``make sim`` on a fresh clone with an empty HOME, run here on commit
       8de9ca4 (33.5 minutes, spectrum drawn); ``.ci/run`` calls ``make test``
   * - 37
     - CI's wall time depends on the machine (981 s on one, 4713 s on another
       3.7 times slower), and the bench times did not say so.
     - moderate
     - Each bench's time is booked from its own ngspice rusage line, with the
       converter's typical run stating the machine's speed against the plan's
       budgets; the lock starts the longest runs first.
     - ``make bench-times`` (``doc/bench_times.md``); the time that
       ``.ci/run`` prints
   * - 39
     - pn set in the hold breaks pn reuse at wake: a sleep taken after the pn
       edge gives the first sample after wake the other pn.
     - serious
     - pn changes only at a frame start, which a channel passes only when it
       goes on, so a channel that sleeps keeps its last pn.
     - logic bench, which requests sleep in every cycle of each channel's
       frame and checks dout_pn across every wake
   * - 40
     - Dechopping from the live pn register would invert half the codes once
       pn is loaded in the hold.
     - moderate
     - pn changes at the edge where the code leaves, so each code is
       dechopped and sent with its own sample's pn.
     - logic bench (dout_pn and each code against pn at the sampling edge)
   * - 43
     - The first budgets a run added to about 430 CPU minutes against a goal
       of about 60 minutes on 8 cores.
     - serious
     - Budgets a run in CPU seconds on the reference machine, about
       122 CPU minutes in all.
     - ``doc/bench_times.md``, which books every run against its budget
       scaled by the machine's speed
   * - 44
     - Rounding the corrected codes had no line in the SNDR budget.
     - minor
     - 12-bit corrected codes, about 76 uV rms, booked.
     - sndr_model, computed on the 12-bit codes
   * - 45
     - A sampling latch that powered up set kept its boosters in track
       through reset and sleep, and the first codes read up to 273 LSB off.
     - serious
     - run low holds the latch reset.
     - powerup_code_error, latches set and reset, every corner
