Drytwin track-and-hold bench: held samples of channel A with pn alternating from frame to frame
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice

* The clock starts at 2 ns and channel A samples at the rising clk edge of
* cycle 4, at 77 + 100 k ns for the 32 samples of the record.
* ngspice finds no operating point for the whole top, so the run starts with
* uic and the boosters start from 0 V. They charge only while A holds, from
* the latch reset at 2 ns to A's first track at 48.875 ns.
vdda vdda 0 {vdd}
vss vss 0 0

* input tone, 1.4 Vpp differential, 29 cycles in 32 samples at 10 MS/s
vtonep tonep 0 sin({vcm} 0.35 9.0625meg 0 0 0)
vtonen tonen 0 sin({vcm} -0.35 9.0625meg 0 0 0)
rsourcep tonep inp 50
rsourcen tonen inn 50
* pad estimates
cpadp inp 0 1p
cpadn inn 0 1p

* 160 MHz bit clock from 50 ohm
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
rclk clk_source clk 50

* Channel A: win_a from the falling edge of cycle 15 to that of cycle 1, arm_a
* from the falling edge of cycle 3 to that of cycle 4. Their edges start with
* the clk fall, so they add no time steps of their own.
vwin_a win_a_source 0 pulse(0 {vdd} 48.875n 100p 100p 12.4n 100n)
rwin_a win_a_source win_a 100
varm_a arm_a_source arm_a_reset pulse(0 {vdd} 73.875n 100p 100p 6.15n 100n)
rarm_a arm_a_source arm_a 100

* The sampling latch powers up in either state. arm_a is also high until the
* first clk fall, so that the first rising edge resets it: a sampler left
* tracking from power-up never charges its boosters, and its first sample was
* 0.24 V off.
varm_a_reset arm_a_reset 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0)

* pn_a alternates from sample to sample, starting at 0. It changes with the
* falling clk edge of cycle 8, in the middle of the hold, so it has settled
* long before the next track and is never near a sampling edge.
vpn_a pn_a_source 0 pulse(0 {vdd} 105.125n 100p 100p 99.9n 200n)
rpn_a pn_a_source pn_a 100

* Channel B stays idle: arm_b high and win_b low keep sample_b low
varm_b arm_b_source 0 pwl(0 {vdd} 1 {vdd})
rarm_b arm_b_source arm_b 100
vlow low 0 pwl(0 0 1 0)
rwin_b low win_b 100
rpn_b low pn_b 100

* run high, comparators idle, DAC at its reset state
vhigh high 0 pwl(0 {vdd} 1 {vdd})
rrun high run 100
rcen_a low cen_a 100
rcen_b low cen_b 100
rm1_a0 low m1_a0 100
rm1_a1 low m1_a1 100
rm1_a2 low m1_a2 100
rm1_a3 low m1_a3 100
rm1_a4 low m1_a4 100
rm1_a5 low m1_a5 100
rm1_a6 low m1_a6 100
rm1_a7 low m1_a7 100
rm1_a8 low m1_a8 100
rm0_a0 low m0_a0 100
rm0_a1 low m0_a1 100
rm0_a2 low m0_a2 100
rm0_a3 low m0_a3 100
rm0_a4 low m0_a4 100
rm0_a5 low m0_a5 100
rm0_a6 low m0_a6 100
rm0_a7 low m0_a7 100
rm0_a8 low m0_a8 100
rm1_b0 low m1_b0 100
rm1_b1 low m1_b1 100
rm1_b2 low m1_b2 100
rm1_b3 low m1_b3 100
rm1_b4 low m1_b4 100
rm1_b5 low m1_b5 100
rm1_b6 low m1_b6 100
rm1_b7 low m1_b7 100
rm1_b8 low m1_b8 100
rm0_b0 low m0_b0 100
rm0_b1 low m0_b1 100
rm0_b2 low m0_b2 100
rm0_b3 low m0_b3 100
rm0_b4 low m0_b4 100
rm0_b5 low m0_b5 100
rm0_b6 low m0_b6 100
rm0_b7 low m0_b7 100
rm0_b8 low m0_b8 100

* references, each pin through its own bond from a decoupled source
vrefp_a_source refp_a_supply 0 {vrefp}
crefp_a refp_a_supply 0 100n
rbondp_a refp_a_supply refp_a_bond 0.5
lbondp_a refp_a_bond vrefp_a 1n
vrefn_a_source refn_a_supply 0 {vrefn}
crefn_a refn_a_supply 0 100n
rbondn_a refn_a_supply refn_a_bond 0.5
lbondn_a refn_a_bond vrefn_a 1n
vrefp_b_source refp_b_supply 0 {vrefp}
crefp_b refp_b_supply 0 100n
rbondp_b refp_b_supply refp_b_bond 0.5
lbondp_b refp_b_bond vrefp_b 1n
vrefn_b_source refn_b_supply 0 {vrefn}
crefn_b refn_b_supply 0 100n
rbondn_b refn_b_supply refn_b_bond 0.5
lbondn_b refn_b_bond vrefn_b 1n

xtop inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda vss drytwin_top

* the last sample is read 12 ns after its edge at 3177 ns
.tran 1n 3.19u uic
.control
save xtop.topp_a xtop.topn_a pn_a vdda
run

let held = v(xtop.topp_a) - v(xtop.topn_a)
let pn_level = v(pn_a) / v(vdda)
set wr_singlescale
set wr_vecnames
wrdata held.txt held pn_level

let points = length(time)
echo "time_points = $&points"
echo "first_edge_ns = 77"
echo "frame_ns = 100"
echo "record_samples = 32"
echo "tone_cycles = 29"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
