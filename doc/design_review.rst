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
       sampling edge); wake bench prints the leads. Model part: not built
       yet (pending row ``model``)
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
     - converter and wake benches (0.6 ns on every bridge). Flow part: not
       built yet (pending row ``flow``), where the window becomes the
       constraint
   * - 3
     - The model left out sampler distortion and reference error, so with
       0.82 mV of comparator noise it would report 54.0 dB where the full
       budget gives 53.3 dB.
     - serious
     - The model must take the sampler's measured nonlinearity for each pn
       value (track_hold bench) and the reference error at each decision
       (converter bench, which prints it) from block runs at the same corner.
     - not built yet (pending row ``model``, which states the rule)
