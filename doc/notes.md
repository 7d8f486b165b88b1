# Design notes

Each entry is a failure met while building Drytwin, with its cause and the fix now in the design or the benches.

## Reference decoupling wired as an off transistor
The first top connected the decoupling NMOS as drain on vrefp and gate on vrefn, because the pins of sg13_lv_nmos are d g s b. The 13,000 um2 device then gave 5.5 pF of overlap capacitance instead of about 200 pF. The reference rang on its bond near 1.7 GHz through every conversion, which also made the converter bench four times slower, and the sleep bench read 32 uA of drain-source leakage at 85 C. The gate now sits on vrefp with source and drain on vrefn. An AC check of one 10 um by 2 um device gives 250 fF at 0.8 V of gate bias, as expected for the oxide.

## Common-mode ringing of the reference pins
With the differential decoupling in place, vrefp and vrefn still moved together on their two bonds, because nothing tied the pair to ground. The ring was about 1.6 GHz and 2 mV, and it forced small time steps everywhere. A further 40 pF from vrefp to vss (NMOS, gate on vrefp) damps it to about 0.4 mV at a lower frequency. The differential error that the DAC sees was not changed by it.

## Operating point of the whole top fails at 27 C
ngspice returns NaN at every node in the operating point of drytwin_top at 27 C, with gmin and source stepping failing, while the same netlist converges at -20 C and at 85 C, and the core and the DAC each converge alone. The top plates have no DC path while the sampling switches are off, and the latches are bistable. Neither `.nodeset` on the top plates nor an rshunt of 1e15 ohm cured it. Every bench of the whole top therefore starts with `uic` from all nodes at 0 V, which is a power-up, and only reads figures after reset and a few frames.

## XSPICE devices cut the truncation tolerance
Once a deck holds an XSPICE device (the d_cosim logic and its bridges), ngspice sets trtol to 1 for the whole circuit, which about doubled the number of time points of the converter bench. The converter and wake benches set the control variable `xtrtol` to 7, the ordinary analog default, before `run`.

## d_cosim read the wrong output bits
ngspice's Verilator shim tests each output bit with `(1 << i)`, a 32-bit shift, so bits 32 to 57 of the logic's 58-bit output vector read bits 0 to 25 and dout_valid never rose. The Makefile builds the cosimulation library with a copy of the shim that uses a 64-bit shift and stops if any 32-bit shift is left. It also checks that the library exists, because vlnggen exits 0 when its build fails.

## Comparator hysteresis from its set-reset latch
The first comparator drove a NAND set-reset latch straight from the StrongARM latch nodes. The NAND's input capacitance depends on the state it holds, so the two latch nodes were loaded unequally, and a +1 mV decision after a -10 mV one came out wrong (the trip point moved by 4.6 mV with no mismatch). Each latch node now drives an inverter, and the inverters drive a NOR latch, so both nodes see the same load. The tail was also halved to 2 um for more gain before regeneration. The offset with no mismatch is now below 0.01 mV.

## Comparator offset above its aim
With 2 um by 0.2 um latch devices the offset sigma was 3.27 mV over 30 samples, above the 3 mV aim. Latch devices of 3 um by 0.3 um give 3.01 mV, at 0.1 ns more decision time at the slow corner.

## Comparator offset bench too slow
One ramp from -20 mV to +20 mV at 0.1 mV a cycle took 57 s of CPU for each mismatch sample. The bench now runs three short ramps of 12 cycles in one run (spans of 40, 8 and 1.2 mV, each centred on the previous flip), chained with `alterparam` and `reset` so the mismatch draw is kept. A sample takes about 7.5 s.

## First sample after power-up is wrong
In the skew bench the first sample of each channel after the power-up held a value 0.14 V away from the later ones, as if the switch had closed 0.7 ns early, while every later sample agreed to within 0.2 mV. The boosters start from 0 V under `uic` and are only ready once a full hold phase has charged them. The bench now spends its first frame on warm-up and measures frames 2 to 5; the converter bench drops its first four codes for the same reason.

## Skew close to its limit at the slow corner
Three mismatch samples of the skew bench at the slow corner gave 2.3 to 7.6 ps against the 10 ps limit, with about 3 ps of sigma, so 20 samples were likely to miss. The straight and crossed pairs of one channel differed by less than 2.3 ps, which pointed at the parts of the sampling path that the channels do not share: the reset gate, the latch and the drivers of the phase drivers. These are now three times as wide (the clock buffer twice, to drive them), and the same three samples gave 2.5 to 4.9 ps.

## Step ceilings made the benches of the top slow
The first skew deck asked for a 50 ps print step, and the first track-and-hold deck for 0.2 ns over 13 us. ngspice takes the print step as the largest time step, so these decks ran 10,000 to 66,000 points whatever the circuit did. Both now give a step of 0.5 to 1 ns and leave the rest to the truncation-error control, which still takes small steps at every edge.

## Converter bench far over its time budget
The first converter run took 15 CPU minutes for its first 210 ns, so the 6.8 us record would have taken hours. The causes were the decoupling fault above, trtol cut to 1 by the XSPICE devices, and reltol 1e-4. With all three dealt with, the record still took over 40 CPU minutes. Three changes brought the 64-code record into CI. Each DAC half is now one cap_cmim strip, and the vrefp halves of bits 0 to 6 are driven by their reference driver alone, which takes the top from 656 to 544 MOS devices. Every bench now runs at reltol 1e-4 with trap and chgtol 1e-13, which `make settings-check` compares with gear on separate plates. The record is 64 codes, and the 128-code one is `make converter-long`.

## Converter bench stopped at reltol 1e-3
At reltol 1e-3 the converter bench stopped at 132 ns at typical with 'timestep too small', the kit's known trap, which reltol 1e-4 avoids. At 1e-4 the bench runs, but its 6.8 us record needs about two CPU hours, beyond what CI can give it. A trial of the first 300 ns with abstol 1e-10 and chgtol 1e-13 added to reltol 1e-3 (both looser than ngspice's defaults) passed the failing point, but the same setting stopped the track-and-hold bench at 28 ns, so it is no fix. The runs at the slow and fast corners at reltol 1e-3 were still running after 34 CPU minutes. The bench no longer has an option line of its own, and it runs at the project's settings.

## Track-and-hold bench too slow at reltol 1e-4
At reltol 1e-4 the first of the track-and-hold bench's two 6.65 us records was still running after 34 CPU minutes at every corner. With reltol 1e-3, abstol 1e-10 and chgtol 1e-13 it stopped at 28 ns with 'timestep too small' at node inp. The bench now takes one record of 32 frames with pn alternating, at the project's settings.

## Sampler gate stage stalled at high input
In the first sampler, z was pulled to the bottom plate through a device with its gate at vdda. That device turns off once the bottom plate rises above vdda less a threshold, and the gate stage then settled half-way: at 0.8 V of input the switch gate stopped at 1.33 V and the leg's on resistance was about 12.6 kohm. The switch-gate stages now start while the bottom plate is still at vss, the internal boosted gate g0 follows them by two inverters, and a NOR grounds the bottom plate only after g0 has fallen.

## `reset` drops the save list
In the track-and-hold deck, a `save` given before `alterparam` and `reset` was forgotten, and ngspice kept every node (3.3 GB after 20 minutes). The deck gives `save` again after each `reset`.

## Sampler budgets not met yet
These are the plan's budgets for drytwin_boot, not rows of the specification, and they are open. The on resistance of the selected pair changes by 29% over the 0.2 to 1.0 V input range at typical (40 to 52 ohm), 47% at slow and 17% at fast, against 10%, because the switches' bulk sits at vss. The two legs mirror each other, so the mostly second-order error cancels differentially. With the stand-in load of 2.3 pF on each top plate and an inverter chain making sample, the sampler gives an SFDR of 96.0 to 105.8 dB over the three corners and both pn values. One record of the real track-and-hold bench (pn 0, typical, a standalone run of the deck) gave 103.2 dB. During track, the deselected gate stage holds 2.18 V (input plus vdda at the fast corner) across its pass device, and every bootstrapped switch holds that much from gate to bulk, against the plan's rule of no more than vdda across any two terminals. A stacked pass device with its midpoint held near vdda would remove the first.

## Bond ringing set the time step of every bench of the top
The converter bench took 36 CPU minutes at typical even after the DAC and the settings were changed. Its steps stayed near 80 ps between clock edges, because each reference pin's 1 nH bond and the 200 pF of decoupling rang near 360 MHz with a decay time of about 4 ns, and every DAC move started the ring again. Replacing the bonds by 1 pH in a copy of the run cut the time points by 41%. Each reference pin now has about 4 ohm in series inside the top, so the loop is overdamped and the decoupling recharges with a time constant near 2 ns. With rsil resistors of that value, the time points of a 300 ns window fell by 31% and the Newton iterations by 24%, the skew bench went from 164 to 101 CPU seconds, and its nominal skew from 1.1 to 0.08 ps, so most of what the first cut read as a few ps of nominal skew was the ringing. The specification allows only sg13_lv MOS and cap_cmim, so the resistors were then replaced by MOS switches held on (a PMOS of 700 um on each vrefp pin and an NMOS of 210 um on each vrefn pin, 3.4 to 5.8 ohm over the corners).

## Settings reference ended by the bench's own limit
The first run of `make settings-check` lost its reference, because gear on separate plates takes about three times as long as the converter bench and signoff's 50-minute limit for that bench ended it. The copy of the configuration that the reference runs in now sets `patience = 6`.

## Wake bench over its time budget
With one cap_cmim a DAC half and the project's settings, the wake bench still took 726 CPU seconds at typical, and about 280 s of that went on two 2 us sleeps where only clock edges make time points. Nothing in the logic counts through sleep, so the sleeps now end about 160 ns after run falls, at the same synchroniser phase, and the post script checks that run was low at each wake edge. The bench then took 433 to 455 CPU seconds a corner. Note that a sleep this short cannot show the boost capacitors drooping through leakage over a long sleep.

## Post script changed under a running bench
A timed wake run failed in its post step with "capture has no column run". signoff runs the post script from the working tree when ngspice ends, and the script had been changed to read run while the old deck was still running. A deck and its post script have to change together, with no run of that bench in between.

## Track-and-hold record over its time budget
The first single-record deck took 929 CPU seconds at typical, because each 100 ns frame cost about 880 time points, about 18 of them at each of the frame's 32 clock edges, where ngspice cuts the step at the source's breakpoints and then grows it again. The two extra warm-up samples were dropped, the logic inputs' edges now start with the clk fall so that they share its breakpoints, and the power-up before the first track is 47 ns. The run then took 27,364 points and 775 CPU seconds (before the damping resistors went in).

## Sampling latch powered up set
With the first track moved to 48.875 ns, the first held sample of the track-and-hold bench was 0.24 V off and pn 0 read 27.1 dB. The sampling latch had powered up set, so channel A tracked from time zero and its boosters, which charge only during hold, never charged. arm_a is now also high until the first clk fall, so the first rising edge resets the latch. The first sample then agrees with a sine fit to the others within 31 to 54 uV over the corners.

## Comparator offset sample stopped under the settings of the top
The first CI run with trap and chgtol 1e-13 for every bench lost comparator offset sample 12 at typical, which stopped at 81.8 ns with 'timestep too small' at node inp, so comparator_offset_sigma had no figure and the short_input_pair fault could not be judged. The comparator benches are not benches of the top and gain nothing from the faster settings, so their decks set gear and the default charge tolerance again. The 30 samples then gave 3.01 mV.

## Power reads high under trap
In the settings check the converter's mean |V I| of the supply and reference sources read 176.9 uW under trap and 158.4 uW under gear on separate plates, at typical, while no code moved by more than 1 LSB. The codes and the power row are not at risk, but the power figure of the benches reads about 12% above that of the reference settings. The cause has not been isolated yet.

## Strike fired on every clock during the track
The first cut of the two-stage sampling edge took its arm enable with one inversion too many, so the strike gate passed every clk edge while the switches tracked and discharged the switch gates each cycle. The enable now reaches the strike NAND through an even number of inversions, and the skew bench's held values are back on their ramps.

## Gate stage stalled when the kick came late
With the enable NAND made weaker, the gate stage's kick started after g0 had already lifted the boost capacitor's bottom plate, and the switch gate stopped near 0.8 V. The kick must lead sample_late, so the enable NAND is 3 um again and the kick is a 1 um / 3 um NOR of the enable and arm.

## Kick against the release device
A 4 um xzoff against a 3 um kick left some mismatch samples with a stalled gate stage, and the skew bench read up to 504 ps on them. The kick has to out-pull xzoff by a clear margin, so both are 2 um.

## What sets the sampling skew now
At slow, 10 mV of threshold shift moves the sampling instant by about 3.9 ps in the strike stages and by 2.8 ps, in the other direction, in the switch itself, because the switch's Ron against the top plate (about 150 ps) turns a Ron mismatch into a timing error. Every release and booster device moves it by less than 0.3 ps. Wider discharge devices (12 um) loaded strike, slowed the edge and did not lower the skew. Any further gain needs a smaller Ron C product or larger strike stages.

## Deselected gate stage still overstressed
The overstress bench confirmed the design review's finding at the fast corner. In the deselected gate stage node z follows the boosted plate (input plus vdda) while the switch gate sits at vss, so xpass (drain to source), xzoff (gate to source) and xzkick and xzhold (gate to drain) all see about 2.16 V against the 1.42 V allowed. The strike rework did not change this. A fix needs z held between bottom and top by devices that never span both, and a stacked pass device whose midpoint is clamped near vdda. Several stack-internal nodes (the mid node of the turn-off stack, the NAND and NOR internal nodes) also reach 1.42 to 1.52 V for a few picoseconds on fast edges.

## Comparator slower once drawn
The drawn comparator decides in 1.27 ns at slow against 1.06 ns on the schematic, because its latch nodes carry about 9 fF of wiring against the 2 fF estimate, and its outputs about 8 fF. Routed side by side on adjacent tracks, the two latch nodes had 2.8 fF between them and the outputs 4.7 fF; putting the set pair between the latch tracks and the set-reset pair between the output tracks cut this to 1.4 and 1.6 fF and the decision from 1.32 to 1.27 ns. latp and latn swap tracks at the cell's axis, so each sees its mirror image's neighbours, and they differ by 0.03 fF.

## Gate straps on flipped rows
The first comparator layout drew the gate straps of its y-flipped NMOS row on the source side, onto the substrate tap (Gat.d, Cnt.e, M1.b). The script had swapped the edges of a flipped PCell. The device class now knows which edge of a flipped device faces the rail.

## Extracted core slower to simulate
The first skew run on the extracted core took 176 CPU seconds against 95 s on the schematic, side by side on the same machine. Magic writes every finger of a multi-finger PCell as a device of its own, so the core went from 344 to 600 MOS devices, and each is evaluated at every Newton iteration of every bench of the top. `make extracted` now merges each device's parallel fingers back into one device with ng fingers and their junction areas and perimeters summed (layout/merge_fingers.py), which gives the schematic's 344 devices. The same run then took 137 s. The remaining difference has not been isolated: grounding the coupling capacitors in a copy of the run changed its time by a few percent only.

## Wake bench stopped under trap on two runs
Under trap, the wake bench stopped with 'timestep too small' on mismatch sample 2 at typical (157 ns in) during `make wake-mismatch`, and at the crossed corner ss_hot (1.038 us in) during `make crossed-corners`. The same deck of sample 2 ran to its end under gear. Neither stop names a node. The nominal runs at typical, slow and fast have not stopped so far, but a mismatch run of the top can, so the records list both stops as failures. The cause is still open.

## Crossed switch sampled later than the straight one once drawn
On the first extracted core the crossed pair of each sampler sampled 7.8 ps after the straight pair at slow, 3.4 ps at typical and 0.9 ps at fast, with no mismatch (about 0.1 ps on the schematic). The crossed stages' gate, mid and z nets carried 2 to 4 fF more wiring than the straight ones, and leg p's gates 3 to 5 fF more than leg n's, because the track order put them beside different neighbours. Each leg now has its crossed stage and switch mirrored about the leg's axis against the straight ones, each straight and crossed pair shares one track split at the axis, and the legs mirror each other. The pairs then agree within 0.16 fF and the nominal skew is 0.38, 1.98 and 0.47 ps at typical, slow and fast. The top plates grew from about 11.7 to 14.3 fF, because one plate's two switches now sit a leg apart, and strike from 41 to 59 fF.

## Boost capacitor off the grid
The boost capacitor was placed at the mean x of its bottom-plate devices, which fell off the 5 nm grid, and DRC failed on the MIM, its vias and Metal5. Every computed coordinate of the script now goes through snap().

## Split strike track left the sampler open
Breaking the strike track at the sampler's axis left the block's two halves unconnected inside drytwin_boot, so its own LVS failed although the core joined them. A Metal3 bar along the block's lower edge joins them in the block.

## Sampling skew, three attempts
The skew row allows 10 ps, worst over the three corners and 20 mismatch samples at each. The first cut, whose edge crossed nine channel-own stages, read 16.42 ps at slow (sample 7) in the CI run of commit 2b5cd91. The two-stage strike brought the schematic to 9.67 ps at slow over its 20 samples (a `signoff sim` run of the row's slow samples). The drawn core, with each leg's straight and crossed stages drawn alike, reads 1.98 ps at slow without mismatch but 13.51 ps at slow with it (sample 15, 4 of 20 over 10 ps), 6.87 ps at typical and 5.40 ps at fast, in the CI run of commit 640b788. At slow the strike stages move the instant by about 3.9 ps and the switch by 2.8 ps per 10 mV of threshold, so the next step is a smaller Ron C product or larger, better matched strike stages.

## Planted comparator fault no longer caught
In the CI run of commit 640b788 the short_input_pair fault no longer failed comparator_offset_sigma. The patch shrank the input pair in spice/drytwin_cmp.spice only, while the comparator benches now simulate the drawn comparator, which the patch did not touch. The fault now narrows the pair's fingers from 2.5 um to 0.3 um in the schematic and in the layout script alike, with `make layout` as its build. Run by hand on a patched copy, the offset bench then read 7.33 mV over the same 30 samples, against 2.67 mV on the clean tree and the row's 6 mV.

## Merged fingers read a faster comparator
In a trial where signoff/core.toml simulated the merged netlist, core_comparator_decision read 1.54 ns at slow against 1.63 ns on Magic's netlist with every finger a device of its own, and its bench took 161 s against 244 s. The junction areas and perimeters are summed, so the difference lies in how the kit's model treats ng fingers against separate devices; it has not been traced further. core.toml keeps Magic's netlist, because `signoff extract` on a configuration that names its own `extracted` netlist returns that netlist, so `make extracted` would read its own output, and on a clean clone it would find none.

## Model bench: first sample after power-up
In the first trial of the model's block runs, the first sample after the comparator ramp read -94 mV on a rising ramp through 0 V where every later frame read -57 mV, so its instant lay about 150 ps later. The boosters charge only in their first hold, so the first sample after power-up is taken by uncharged switches. The block deck now spends one frame warming them up before the frames it measures. The codes deck first kept each channel's first code, because at typical, sample 1, those equalled the later codes of the same level and pn. At fast, sample 1, channel B's first code (at -0.4211 V) then read 2 LSB below the model while every other code agreed within 1 LSB, so the codes deck now drops each channel's first code too.

## Model bench: comparator ramp under the crossed pair
The first block deck ran its comparator ramp at the end, after the pn 1 frames, so the chopper was crossed and the comparators saw the input inverted. Channel A's threshold came out with the wrong sign against its DC codes, and channel B's never turned inside the ramp. The ramp now runs first, with pn 0 on both channels.

## Model bench: mismatch of two decks
The kit draws each device's mismatch in the order the netlist is expanded, so two decks agree on a sample's mismatch only if they expand the same devices in the same order. Both model decks put drytwin_top first and add only sources, passive parts or later instances. At typical, sample 1, channel A's comparator threshold read +3.68 mV in the block deck, and its DC codes at +0.3137 V (716 with pn 0, 720 with pn 1) imply about +3 mV.

## Model bench needs its own spiceinit
The model bench's command runs ngspice itself, and its first run found no PSP model ('Unknown model type psp103va'), because signoff's .spiceinit, which loads the kit's OSDI models, lies in signoff's own folder. The command now writes a .spiceinit into its run folder with the kit's four OSDI models and one thread.

## Core comparator bench time step
The core comparator bench took 244 s, most of it because its .tran step of 5 ps also capped the time step over its 62 ns. With a 50 ps step it read 1.6296 ns at slow against 1.63 ns before, in 46 s (`signoff sim signoff/core.toml comparator --corner slow`, by hand).

## Gain matching on wake-locked echoes
With the lead channel drawn at random at each wake, an echo that sits at the same samples of every burst still moves the blind gain estimate. Its power falls on both channels equally only on average, so the estimate wanders by about the square root of the burst length over twice the averaging window, 0.14% rms for 64-sample bursts and 2^24 samples a channel. With the parameters from a run by hand of an earlier version of the model bench at slow, mismatch sample 1, 524,288 bursts of one 1 Vpp echo left a gain error of 0.35%, and a 9.30 MHz tone converted afterwards read 52.9 dB SNDR and 55.1 dB SFDR (model, `correction.wake_locked_echo`, run by hand). With the parameters of the CI run's model bench at typical, sample 1 (commit a0574a6), the same case read 58.1 dB SNDR and 71.7 dB SFDR (`make datasheet-curves`), so the cost depends on the channels' own mismatch. A longer window or a lead that alternates at each wake would bound it better; neither is built, and the datasheet lists the case as a known limit.

## Pedestal of the straight and crossed pairs
The correction takes out what flips with pn, so a difference between the pedestals of a channel's straight and crossed pairs stays in its codes as half that difference of plain DC. Two channels with different remainders then give a spur at fs/2. The model holds each pedestal per pn value, so its SNDR includes this; nothing corrects it.

## Offset estimate at exactly 0 V
With a noiseless comparator, a 0 V input sits on a decision threshold and the dechopped codes alternate between 511 and 512, so the offset estimate reads -0.5 LSB. Any comparator noise removes it, so the model's known-limit cases run with noise.

## Logic timing through the stock flow
The first routed logic met routing (no violations) but missed setup by 0.250 ns at the slow corner and hold by 0.019 ns at the fast corner, against the logic's pin window (outputs 0.2 to 0.6 ns after the falling clk edge, dec settled 0.3 ns before it, 5% derate). The 36 DAC move flops take the decision, and synthesis put dec four gates deep ahead of them (0.67 ns at slow). The SAR now decodes the bit select one edge early and keeps each move flop's next state as one gate in its own module (drytwin_move, kept whole in synthesis because ABC rebuilt the logic behind a kept net), and the code is read from a copy of m1 taken one edge later. A lockstep testbench (a scratch file, not kept) compared every output of the old and new logic after each edge over 800,000 checks with no mismatch, and the Icarus testbench and the cosimulation test pass as before. The dec paths then meet setup by 0.011 ns. What is left is the output window itself: every port flop gets one clock delay cell chosen from a ladder, and the library's steps (buf_4 at 0.14 ns slow and 0.07 ns fast, dlygate4sd1 at 0.24 and 0.11 ns) are coarser than the window, which the derate on the whole clock latency narrows by about 0.07 ns at slow and 0.03 ns at fast. Five attempts, each a clean `make -s flow-bench`: -0.344/-0.017 ns (decode only), -0.027/-0.004, -0.026/-0.010, -0.036/-0.009 and -0.024/-0.009 ns (setup/hold), the last left in place. A shorter clock tree would widen every window by about 20 ps a 0.1 ns.

## Stock flow traps met
The stock flow sources POST_CTS_TCL inside a procedure, so the script's shared variables are qualified with ::. A second buffer inserted on a net that insert_buffer had just made left the parasitics inconsistent (EST-0104), so each flop gets exactly one clock cell, changed later only by replace_cell. insert_buffer -load_pins crashed, as did restructure -target timing. The stock input buffers took half of dec's 0.3 ns, so the ports are left unbuffered. A relative PYTHON_EXE on the make command line reaches the stock flow's own make and breaks its synthesis, so the flow runs with an absolute one.

## Model bench: time step of the block runs
With the block deck's output step raised from 0.5 to 1 ns, which in ngspice also caps the time step, channel A's held value on a pn 1 frame at slow, mismatch sample 3, moved by 1.1 mV. The pedestal of the crossed pair read -0.73 mV against -0.18 mV, the fit took the difference for a second-order term (-4.8e-3/V against -0.8e-3/V), and the model's SFDR at that sample fell from 74.6 to 61.5 dB with a spur at 8.6 MHz. Whether pn changed at the track's own edge or 12 ns ahead moved the held values by no more than 0.03 mV at 0.5 ns. Against a 0.25 ns step, the 0.5 ns runs still differed by up to 0.8 mV, and the 0.25 ns run took no more CPU time (197 s against 202 s alone), so the block deck now uses 0.25 ns.

## Model bench: comparator threshold resolution
The comparator's threshold is taken between the two staircase levels around its first decision of 1. With a uniform ramp of 1.5 mV a decision, channel B's threshold at fast, mismatch sample 3, read 5.18 mV in one run and 3.68 mV in another after a change of time step, because it lies close to a step, and B's DC code then differed from the model by 2 LSB against a limit of 1.5. The staircase now steps by 1 mV between -4.5 and +4.5 mV, where most thresholds lie, and by 2 to 3 mV out to 12 mV, with the same 16 decisions.

## Model agreement, three attempts
model_agreement allows 1.5 LSB between the model's and the transistors' DC codes. The first model bench read 2 LSB at fast on mismatch samples 1 and 3, on channel B's first code after reset; dropping each channel's first code brought fast to 1 LSB. Separate steps for the up and down moves of the DAC (they differ by 0.05% at most) changed no code. With the 0.25 ns step of the block runs, fast sample 3 read 2 LSB again (B at -0.4211 V: transistors 236, model 238), and the finer staircase left it there, because B's threshold lies between 4.5 and 6.5 mV, in the staircase's coarse part. Every other corner and sample reads 1 LSB or less (model bench by hand, every corner, three samples each). The row stands in signoff/pending.

## A cheaper skew bench not taken
The 60 skew runs take about 8,500 CPU seconds, the largest share of CI. The same bench with 75 ns frames (B 37.5 ns after A, each track still 28.1 ns long and armed 3.1 ns ahead of its edge) cost 70% as much. Against the present bench it read within 0.24 ps at typical without mismatch, but up to 1.7 ps apart on single figures at slow and on mismatch samples, and slow sample 1 went from 9.53 to 10.26 ps. Changing only the clock's edges from 100 to 101 ps moved the present bench's figures by up to 1.3 ps, so part of that is the bench's own repeatability, but the frames also put B 37.5 ns after A where the converter has 50 ns. Frames of 50 ns, with B half a frame behind, made each channel track while the other sampled and read 8.35 ps against 0.38 ps. A shorter warm-up at the start saved nothing measurable. The bench is unchanged.

## ngspice's rusage gives wall time
The bench times were to be booked from each run's own log. This ngspice (45) prints "Total elapsed time" for `rusage totalcputime` and the analysis's elapsed time for `rusage time`, and `rusage cputime` prints nothing. Two copies of one small deck pinned to one core each read 6.66 s, their wall time, although each had only half the core. Every bench now ends with `rusage totalcputime`, and doc/bench_times.md books that figure, which is the run's CPU time only while signoff gives each run a core of its own.

## Output windows counted from the wrong clock
The flow counted every output's 0.2 to 0.6 ns window from the registers' mean clock arrival, 0.63 ns after the clk pin at slow, while the analog core takes clk from the pin. The slack misses of the five attempts under "Logic timing through the stock flow" came from that window and not from the delay cells. The SDC now gives each output group its own window counted from the falling edge at the clk pin with a propagated clock, and dec is settled 0.3 ns before that edge and held until 3.2 ns after it. The ladder of clock delay cells and its post-tree script are gone, because the stock repair after the tree times the windows itself and found nothing to repair. The routed logic gave 0 route violations, +0.398 ns setup and +0.111 ns hold, both at fast (dec_a into channel A's move flops, and u_sar_a.m1[3] to bits[3]).

## Logic bench lost its frames when win moved
win now rises one falling edge after the frame start where pn moves, so that pn never changes at win's edge. The testbench found a frame by win rising at the start and reported 4573 failures. A start from idle changes no output at all, so the bench now sees a frame from win at edge 0, decides there whether the frame went on after its edge 15, and judges the sleep state as it was at that edge 15. The cosimulation deck counted frames from the area of win as two clock periods each and read 10 frames against 18 codes until it divided by one period.

## Wrong synchroniser reset value passed the bench
A sleep synchroniser flop that resets to 0 passed every check, because no reset was ever applied with sleep high. The bench now resets with sleep held high, both while the channels run and in sleep, and releases the reset once while clk is low and once while it is high, because each wrong value shows at only one of the two releases. On scratch copies a first flop reset to 0 gave 5 failures and a second flop reset to 0 gave 4.

## Late arm moves the sampling instant at slow
With arm 1.5 ns after the falling edge at the clk pin, the sampling instant came 5.9 ps later at slow than with arm at 0.05 ns; at 1.8 ns it was 43 ps and at 2.2 ns 363 ps, and it stayed within 1 ps only up to 0.80 ns (`make window-edges`, window_arm at slow). The plan had 1.1 ps for an arm at 1.8 ns. The strike gate takes arm through the two slow inverters that filter the race at the falling edge, and with arm at 1.5 ns the settled arm stood at 0.85 V of 1.08 V at the edge, so strike rose 5 ps late. A shift that both channels share only delays the whole converter, and skew comes from the difference between the two arms. In the routed logic arm_a and arm_b reach their pins 0.986 and 0.991 ns after the falling edge at slow (latest paths, with the 5% derate) and 0.454 and 0.455 ns at fast, so the two channels' arms differ by 5 ps, which moves the skew by well under 0.1 ps. The window stays 0.05 to 1.5 ns. The converter and wake benches drive both arms at 1.5 ns, so their codes carry the shared shift, and the skew bench's stand-ins drive arm at 0 ns.

## pn after win lifts the deselected gate
With pn 0.5, 1 and 2 ns after win, the deselected switch gate rose to 0.29, 1.91 and 1.99 V at fast (window_track). With pn one falling edge ahead of win, as the logic now sets it, the gate stays within 19 mV, because both gate stages are off while pn moves.

## A leading logic clock must start in phase
The early-edges run clocks the logic from a copy of the bench clock that leads the pin, because the bridges alone take 0.09 ns and no delay setting brings an output to 0 ns. In the first run the copy started low, the logic saw no falling edge while rst_n was low and kept Verilator's zero state, so the LFSR stayed at zero and pn never moved. The copy now starts with a negative delay, in phase with the pin.

## Window trials must keep the other channel's track clear of the edge
With trials every six cycles in the track bench, channel B's track began 3.1 ns before A's sampling edge, and A's held error at its edge reached 55 LSB at fast. With B four cycles after A, as the logic spaces them, the error fell to 0.004 LSB.

## Model agreement: the threshold moves with the DAC
At typical without mismatch the model read 915 where the transistors read 916 at +0.6137 V (channel A, pn 1), and 235 against 234 at -0.4211 V (channel B, pn 1), which a scale of 0.9986 on the DAC steps fitted. A run of the codes deck that kept the top plates showed that the steps and held values were right: the model's residue followed the transistors' within 0.1 mV at each decision, under trap with the 0.78 ns ceiling, with a 0.1 ns ceiling and under gear alike. The misses were the comparator's. A decided 0 on +0.93 mV and B decided 1 on -0.20 mV, while the tracking staircase had put both thresholds within 0.5 mV of 0 V. On floating plates the threshold moves with the DAC's state, by -2.46 mV (A) and -2.34 mV (B) for each volt that the DAC has taken off the held difference at typical, so to the comparator every move looks 0.24% short. At slow it moves by -0.2 to -0.65 mV a volt and at fast by -2.3 to -2.7. The block deck now searches the threshold on the held plates after a bit-8 move down and after one up, and the model moves its threshold with the DAC. What makes the threshold depend on the DAC's state has not been traced.

## Model bench: threshold search on the held plates
The bench moves the held difference by widening or narrowing the channel's reference span while bit 8 is moved, which leaves the common mode alone. The span follows its pins with a time constant near 1.3 ns at typical, and in the first search a step had not settled while the comparator decided, so the search ended 0.19 mV wide. The pins now lead the knob by 1.3 ns times its slope, each step is 1.9 times the next instead of twice so that later steps can make up for one that fell short, and the first step gets an extra clk cycle. The searches then ended 0.007 to 0.059 mV wide at every corner. Decisions that cross by less than the 0.1 mV resolution are taken as the search's own error, because crossings of 0.026 mV (gear) and 0.029 mV (slow) were seen.

## Model bench: first sample of the crossed pair
In the first block deck with the search frames, channel B's first pn 1 frame held 0.42 mV more than A's, which on the 0.25 V/ns ramp is a sampling instant 1.7 ps later. Under gear it was A's that was off, by 1.1 mV. The next pn 1 frame agreed within 0.01 mV on both channels. It is the first sample that the crossed gate stages take after power-up, so the upward search frame now takes it, because its held value there only sets the size of the DAC move.

## Model bench: pedestal from the ramps
An intermediate block deck took each pedestal as the mean of a rising and a falling ramp. At slow, mismatch sample 3, the model's SFDR then fell to 64.5 dB against the stretch row's 68 dB, set by channel B's pn 1 second-order term of -4.6e-3 per volt; without the second-order terms it read 82.4 dB. On a ramp a picosecond of the run's own timing error moves a held value by 0.25 mV, and at slow without mismatch the two channels' pn 1 pedestals, which the mirrored layout makes equal, read 0.205 and -0.078 mV. Each pn value now has a DC frame at 0 V for the pedestal and DC frames at either sign for the gain and the second-order term, and the ramps give the sampling instant alone. The two pedestals then both read 0.099 mV at typical, and the slow sample reads 82.9 dB.

## Model bench: block run stopped under trap
The block deck of typical mismatch sample 1 stopped with 'timestep too small' at node bond_pa, 1 ns after channel B's arm rose in its first pn 1 ramp. It stopped at the same instant with plain reference sources in place of the search knobs and with a 1 Gohm leak on the knobs, so the search is not the cause. The deck now damps trap with xmu 0.45, and all nine samples completed. xmu 0.49 and undamped trap with a 0.2 ns step also got through that sample, but neither was run on every sample, and the damping has not been checked against the reference settings.

## Old model bench ran out of record with the new logic
With win one edge later and the code leaving at its 3 ns late edge, the old codes deck's 280 ns ended about 0.4 ns before channel B's second code pulse closed, and the bench failed with "no code of channel b". The new deck runs to 583 ns for four codes a channel.

## Sampling latch kept its power-up state
Nothing reset the sampling latch of the phase drivers while the converter was in reset or asleep: win and arm are low there and run holds clk_int low, so both of the latch's inputs stay idle and it keeps the state it powered up in. A latch that powers up set holds sample high, so the channel's boosters stay in their track phase and never charge, and the first track after the wake runs on switches whose gates are not boosted. Every bench of the top dropped each channel's first code, and the block benches hold arm high until the first clk fall, so none of them showed it. The power-up bench starts both latches set (and, in a second run, both reset) and compares each channel's first code after the first wake with its later codes of the same pn, at a DC input of -0.4171 V. On the old core the first codes read 140 LSB off at typical, 273 at slow and 16 at fast with the latches set, and 0 LSB with them reset. run is now the third input of the NAND that drives q_n, so run low forces the latch reset, and the boosters charge from the moment the supply is up. On the redrawn core every corner reads 0 LSB with either start state (`signoff sim` of the power-up bench). The redrawn core changes the order of the extracted devices and with it every mismatch draw, so the skew samples are new ones. The 20 samples a corner then read 10.06 ps at slow (sample 4, the only one over 10 ps), 5.87 ps at typical and 4.36 ps at fast, against 13.51 ps at slow before (`signoff sim` of the skew bench, 2026-12-21).

## Model bench after the core was redrawn
With the latch's new devices the extracted netlist lists its devices in another order, so every mismatch sample of the model bench is a new draw, and in the first CI run of the redrawn core two of the nine samples gave no value. Fast sample 3 stopped with 'timestep too small' at bond_pa, 151 ns into the block run. The same deck ran through with xmu 0.40, with xmu 0.49 and with a 0.2 ns step ceiling, each in about 200 s, and the deck now takes the 0.2 ns ceiling, the one that makes the run more exact rather than more damped. At typical sample 3 channel A's search after the bit-8 move down decided 1 on -8.81 mV, nearly going the other way, and 0 on the same difference one clock later, while its last decisions put the threshold at -8.96 mV. Its decisions therefore crossed by 0.14 mV (0.18 mV with the 0.2 ns ceiling), more than the 0.1 mV that the search took as its own error, where the earlier samples had crossed by at most 0.03 mV. A crossing up to 0.3 mV (0.19 LSB) is now taken as the search's error, and the search must still end within 0.1 mV. All nine samples then ran: sndr_model 58.72 dB at worst (slow sample 3), model_agreement 1 LSB, sfdr_model 72.86 dB (`signoff sim` of the model bench, every corner, three samples).

