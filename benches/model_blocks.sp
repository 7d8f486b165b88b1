Drytwin model bench: sampler, DAC step and comparator threshold of both channels
* The model command includes the corner's header and netlist ahead of this
* deck and sets hold_level, so the top's devices draw the same mismatch as in
* the codes deck. A samples at 12.5, 37.5, 62.5, 87.5, 175, 200, 225, 312.5,
* 337.5, 362.5, 387.5 and 412.5 ns (frames 0 to 11) and B 12.5 ns after A.
* Frame 0 warms up the boosters, whose first hold charges them, and frame 6
* the crossed pair's gate stages, whose first sample can be off by a mV.
* Frames 1 to 5 run pn 0 and frames 7 to 11 pn 1, each five as a rising and a
* falling 0.25 V/ns ramp through 0 V, then DC levels of +hold_level,
* -hold_level and 0 V. As in the logic, pn changes and the DAC returns to its
* reset state at a frame's first falling clk edge, and win rises one falling
* edge later.
* Bit 8 moves 3.1 ns after the edge in frame 3, down from about +0.388 V (m1),
* and in frame 6, up from -0.388 V (m0), and leaves a few mV. The comparator
* then decides at every clk edge while the bench steps the channel's reference
* span to search its threshold on the held plates.
.include $ROOT/spice/drytwin_top.spice

vdda vdda 0 {vdd}

* each reference pin through its bond
vrefp_a_src vrp_a knob_pa {vrefp}
vrefn_a_src vrn_a knob_na {vrefn}
vrefp_b_src vrp_b knob_pb {vrefp}
vrefn_b_src vrn_b knob_nb {vrefn}
cbypass_pa vrp_a 0 100n
cbypass_na vrn_a 0 100n
cbypass_pb vrp_b 0 100n
cbypass_nb vrn_b 0 100n
lbond_pa vrp_a bond_pa 1n
rbond_pa bond_pa vrefp_a 0.5
lbond_na vrn_a bond_na 1n
rbond_na bond_na vrefn_a 0.5
lbond_pb vrp_b bond_pb 1n
rbond_pb bond_pb vrefp_b 0.5
lbond_nb vrn_b bond_nb 1n
rbond_nb bond_nb vrefn_b 0.5

* Threshold search
* With bit 8 moved down, a span wider by twice the knob lowers the held
* difference by about the knob, and with bit 8 moved up it raises it. The
* common mode stays. Each knob is a 1 nF integrator. After a decision a 1 ns
* step pulse moves it by the pulse's height towards the threshold, 8 mV first
* and then 1.9 times less each time, so that later steps can make up for a
* step that fell short. The span follows the pins with a time constant near
* 1.3 ns at typical, so the pins lead the knob by 1.3 ns times its slope, and
* the first step gets a clk cycle more, whose decision the bench ignores. A
* clear pulse empties the knob after each search.
blead_pa knob_pa 0 v=v(knob_a) + 1.3 * v(step_a) * (2 * v(dec_a) / {vdd} - 1)
blead_na knob_na 0 v=-v(knob_a) - 1.3 * v(step_a) * (2 * v(dec_a) / {vdd} - 1)
blead_pb knob_pb 0 v=v(knob_b) + 1.3 * v(step_b) * (2 * v(dec_b) / {vdd} - 1)
blead_nb knob_nb 0 v=-v(knob_b) - 1.3 * v(step_b) * (2 * v(dec_b) / {vdd} - 1)
cknob_a knob_a 0 1n
cknob_b knob_b 0 1n
bknob_a 0 knob_a i=v(step_a) * (2 * v(dec_a) / {vdd} - 1) - 10 * v(clear_a) * v(knob_a)
bknob_b 0 knob_b i=v(step_b) * (2 * v(dec_b) / {vdd} - 1) - 10 * v(clear_b) * v(knob_b)
vstep_a step_a 0 pwl(
+ 0 0 96.05n 0 96.15n 8m 97.05n 8m 97.15n 0 108.55n 0
+ 108.65n 4.211m 109.55n 4.211m 109.65n 0 114.8n 0 114.9n 2.216m 115.8n 2.216m
+ 115.9n 0 121.05n 0 121.15n 1.166m 122.05n 1.166m 122.15n 0 127.3n 0
+ 127.4n 0.6139m 128.3n 0.6139m 128.4n 0 133.55n 0 133.65n 0.3231m 134.55n 0.3231m
+ 134.65n 0 139.8n 0 139.9n 0.17m 140.8n 0.17m 140.9n 0 146.05n 0
+ 146.15n 0.0895m 147.05n 0.0895m 147.15n 0 152.3n 0 152.4n 0.0471m 153.3n 0.0471m
+ 153.4n 0 233.55n 0 233.65n -8m 234.55n -8m 234.65n 0 246.05n 0
+ 246.15n -4.211m 247.05n -4.211m 247.15n 0 252.3n 0 252.4n -2.216m 253.3n -2.216m
+ 253.4n 0 258.55n 0 258.65n -1.166m 259.55n -1.166m 259.65n 0 264.8n 0
+ 264.9n -0.6139m 265.8n -0.6139m 265.9n 0 271.05n 0 271.15n -0.3231m 272.05n -0.3231m
+ 272.15n 0 277.3n 0 277.4n -0.17m 278.3n -0.17m 278.4n 0 283.55n 0
+ 283.65n -0.0895m 284.55n -0.0895m 284.65n 0 289.8n 0 289.9n -0.0471m 290.8n -0.0471m
+ 290.9n 0)
vstep_b step_b 0 pwl(
+ 0 0 108.55n 0 108.65n 8m 109.55n 8m 109.65n 0 121.05n 0
+ 121.15n 4.211m 122.05n 4.211m 122.15n 0 127.3n 0 127.4n 2.216m 128.3n 2.216m
+ 128.4n 0 133.55n 0 133.65n 1.166m 134.55n 1.166m 134.65n 0 139.8n 0
+ 139.9n 0.6139m 140.8n 0.6139m 140.9n 0 146.05n 0 146.15n 0.3231m 147.05n 0.3231m
+ 147.15n 0 152.3n 0 152.4n 0.17m 153.3n 0.17m 153.4n 0 158.55n 0
+ 158.65n 0.0895m 159.55n 0.0895m 159.65n 0 164.8n 0 164.9n 0.0471m 165.8n 0.0471m
+ 165.9n 0 246.05n 0 246.15n -8m 247.05n -8m 247.15n 0 258.55n 0
+ 258.65n -4.211m 259.55n -4.211m 259.65n 0 264.8n 0 264.9n -2.216m 265.8n -2.216m
+ 265.9n 0 271.05n 0 271.15n -1.166m 272.05n -1.166m 272.15n 0 277.3n 0
+ 277.4n -0.6139m 278.3n -0.6139m 278.4n 0 283.55n 0 283.65n -0.3231m 284.55n -0.3231m
+ 284.65n 0 289.8n 0 289.9n -0.17m 290.8n -0.17m 290.9n 0 296.05n 0
+ 296.15n -0.0895m 297.05n -0.0895m 297.15n 0 302.3n 0 302.4n -0.0471m 303.3n -0.0471m
+ 303.4n 0)
vclear_a clear_a 0 pwl(
+ 0 0 159.75n 0 159.85n 1 161.75n 1 161.85n 0 297.25n 0
+ 297.35n 1 299.25n 1 299.35n 0)
vclear_b clear_b 0 pwl(
+ 0 0 172.25n 0 172.35n 1 174.25n 1 174.35n 0 309.75n 0
+ 309.85n 1 311.75n 1 311.85n 0)

* input program
vcm cm 0 {vcm}
vinput_p inp_src cm pwl(
+ 0 0 27n 0 28.5n -0.375 34.5n -0.375 38.5n 0.125 39.5n 0.125
+ 41n -0.375 47n -0.375 51n 0.125 52n 0.125 53.5n 0.375 59.5n 0.375
+ 63.5n -0.125 64.5n -0.125 66n 0.375 72n 0.375 76n -0.125 77n -0.125
+ 78.5n {hold_level/2} 164.5n {hold_level/2} 166n {-hold_level/2} 189.5n {-hold_level/2}
+ 191n 0 214.5n 0 216n {hold_level/2} 302n {hold_level/2} 303.5n -0.375 309.5n -0.375
+ 313.5n 0.125 314.5n 0.125 316n -0.375 322n -0.375 326n 0.125 327n 0.125
+ 328.5n 0.375 334.5n 0.375 338.5n -0.125 339.5n -0.125 341n 0.375 347n 0.375
+ 351n -0.125 352n -0.125 353.5n {hold_level/2} 377n {hold_level/2}
+ 378.5n {-hold_level/2} 402n {-hold_level/2} 403.5n 0 427n 0)
vinput_n inn_src cm pwl(
+ 0 0 27n 0 28.5n 0.375 34.5n 0.375 38.5n -0.125 39.5n -0.125
+ 41n 0.375 47n 0.375 51n -0.125 52n -0.125 53.5n -0.375 59.5n -0.375
+ 63.5n 0.125 64.5n 0.125 66n -0.375 72n -0.375 76n 0.125 77n 0.125
+ 78.5n {-hold_level/2} 164.5n {-hold_level/2} 166n {hold_level/2} 189.5n {hold_level/2}
+ 191n 0 214.5n 0 216n {-hold_level/2} 302n {-hold_level/2} 303.5n 0.375 309.5n 0.375
+ 313.5n -0.125 314.5n -0.125 316n 0.375 322n 0.375 326n -0.125 327n -0.125
+ 328.5n -0.375 334.5n -0.375 338.5n 0.125 339.5n 0.125 341n -0.375 347n -0.375
+ 351n 0.125 352n 0.125 353.5n {-hold_level/2} 377n {-hold_level/2}
+ 378.5n {hold_level/2} 402n {hold_level/2} 403.5n 0 427n 0)
rsource_p inp_src inp 50
rsource_n inn_src inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from a 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* logic stand-ins, 100 ps edges through 200 ohm, each on a falling clk edge
vrun run_src 0 {vdd}
vwin_a win_a_src 0 pwl(
+ 0 0 3.125n 0 3.225n {vdd} 9.375n {vdd} 9.475n 0 28.125n 0
+ 28.225n {vdd} 34.375n {vdd} 34.475n 0 53.125n 0 53.225n {vdd} 59.375n {vdd}
+ 59.475n 0 78.125n 0 78.225n {vdd} 84.375n {vdd} 84.475n 0 165.625n 0
+ 165.725n {vdd} 171.875n {vdd} 171.975n 0 190.625n 0 190.725n {vdd} 196.875n {vdd}
+ 196.975n 0 215.625n 0 215.725n {vdd} 221.875n {vdd} 221.975n 0 303.125n 0
+ 303.225n {vdd} 309.375n {vdd} 309.475n 0 328.125n 0 328.225n {vdd} 334.375n {vdd}
+ 334.475n 0 353.125n 0 353.225n {vdd} 359.375n {vdd} 359.475n 0 378.125n 0
+ 378.225n {vdd} 384.375n {vdd} 384.475n 0 403.125n 0 403.225n {vdd} 409.375n {vdd}
+ 409.475n 0)
varm_a arm_a_src 0 pwl(
+ 0 0 9.375n 0 9.475n {vdd} 15.625n {vdd} 15.725n 0 34.375n 0
+ 34.475n {vdd} 40.625n {vdd} 40.725n 0 59.375n 0 59.475n {vdd} 65.625n {vdd}
+ 65.725n 0 84.375n 0 84.475n {vdd} 90.625n {vdd} 90.725n 0 171.875n 0
+ 171.975n {vdd} 178.125n {vdd} 178.225n 0 196.875n 0 196.975n {vdd} 203.125n {vdd}
+ 203.225n 0 221.875n 0 221.975n {vdd} 228.125n {vdd} 228.225n 0 309.375n 0
+ 309.475n {vdd} 315.625n {vdd} 315.725n 0 334.375n 0 334.475n {vdd} 340.625n {vdd}
+ 340.725n 0 359.375n 0 359.475n {vdd} 365.625n {vdd} 365.725n 0 384.375n 0
+ 384.475n {vdd} 390.625n {vdd} 390.725n 0 409.375n 0 409.475n {vdd} 415.625n {vdd}
+ 415.725n 0)
vwin_b win_b_src 0 pwl(
+ 0 0 15.625n 0 15.725n {vdd} 21.875n {vdd} 21.975n 0 40.625n 0
+ 40.725n {vdd} 46.875n {vdd} 46.975n 0 65.625n 0 65.725n {vdd} 71.875n {vdd}
+ 71.975n 0 90.625n 0 90.725n {vdd} 96.875n {vdd} 96.975n 0 178.125n 0
+ 178.225n {vdd} 184.375n {vdd} 184.475n 0 203.125n 0 203.225n {vdd} 209.375n {vdd}
+ 209.475n 0 228.125n 0 228.225n {vdd} 234.375n {vdd} 234.475n 0 315.625n 0
+ 315.725n {vdd} 321.875n {vdd} 321.975n 0 340.625n 0 340.725n {vdd} 346.875n {vdd}
+ 346.975n 0 365.625n 0 365.725n {vdd} 371.875n {vdd} 371.975n 0 390.625n 0
+ 390.725n {vdd} 396.875n {vdd} 396.975n 0 415.625n 0 415.725n {vdd} 421.875n {vdd}
+ 421.975n 0)
varm_b arm_b_src 0 pwl(
+ 0 0 21.875n 0 21.975n {vdd} 28.125n {vdd} 28.225n 0 46.875n 0
+ 46.975n {vdd} 53.125n {vdd} 53.225n 0 71.875n 0 71.975n {vdd} 78.125n {vdd}
+ 78.225n 0 96.875n 0 96.975n {vdd} 103.125n {vdd} 103.225n 0 184.375n 0
+ 184.475n {vdd} 190.625n {vdd} 190.725n 0 209.375n 0 209.475n {vdd} 215.625n {vdd}
+ 215.725n 0 234.375n 0 234.475n {vdd} 240.625n {vdd} 240.725n 0 321.875n 0
+ 321.975n {vdd} 328.125n {vdd} 328.225n 0 346.875n 0 346.975n {vdd} 353.125n {vdd}
+ 353.225n 0 371.875n 0 371.975n {vdd} 378.125n {vdd} 378.225n 0 396.875n 0
+ 396.975n {vdd} 403.125n {vdd} 403.225n 0 421.875n 0 421.975n {vdd} 428.125n {vdd}
+ 428.225n 0)
vcen_a cen_a_src 0 pwl(0 0 90.625n 0 90.725n {vdd} 159.375n {vdd} 159.475n 0
+ 228.125n 0 228.225n {vdd} 296.875n {vdd} 296.975n 0)
vcen_b cen_b_src 0 pwl(0 0 103.125n 0 103.225n {vdd} 171.875n {vdd} 171.975n 0
+ 240.625n 0 240.725n {vdd} 309.375n {vdd} 309.475n 0)
vpn_a pn_a_src 0 pwl(0 0 209.375n 0 209.475n {vdd})
vpn_b pn_b_src 0 pwl(0 0 221.875n 0 221.975n {vdd})
vmove_a move_a_src 0 pwl(0 0 90.625n 0 90.725n {vdd} 159.375n {vdd} 159.475n 0)
vmove_b move_b_src 0 pwl(0 0 103.125n 0 103.225n {vdd} 171.875n {vdd} 171.975n 0)
vlift_a lift_a_src 0 pwl(0 0 228.125n 0 228.225n {vdd} 296.875n {vdd} 296.975n 0)
vlift_b lift_b_src 0 pwl(0 0 240.625n 0 240.725n {vdd} 309.375n {vdd} 309.475n 0)
rrun run_src run 200
rwin_a win_a_src win_a 200
rarm_a arm_a_src arm_a 200
rwin_b win_b_src win_b 200
rarm_b arm_b_src arm_b 200
rcen_a cen_a_src cen_a 200
rcen_b cen_b_src cen_b 200
rpn_a pn_a_src pn_a 200
rpn_b pn_b_src pn_b 200
rmove_a move_a_src m1_a8 200
rmove_b move_b_src m1_b8 200
rlift_a lift_a_src m0_a8 200
rlift_b lift_b_src m0_b8 200

* The top comes first, so its devices draw their mismatch as in the codes deck.
xtop inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ 0 0 0 0 0 0 0 0 m1_a8  0 0 0 0 0 0 0 0 m0_a8
+ 0 0 0 0 0 0 0 0 m1_b8  0 0 0 0 0 0 0 0 m0_b8
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top

* the logic's inputs on the decisions
xload_an load_a dec_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ap load_a dec_a vdda vdda sg13_lv_pmos w=1u l=0.13u
xload_bn load_b dec_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_bp load_b dec_b vdda vdda sg13_lv_pmos w=1u l=0.13u

* A step of at most 0.2 ns: with 1 ns the held values moved by up to 1.1 mV
* and the fit read the error as distortion, and with 0.25 ns fast mismatch
* sample 3 stopped with 'timestep too small' at bond_pa.
* Trap damped a little (xmu 0.45 against 0.5). Undamped, typical mismatch
* sample 1 stopped with 'timestep too small' 1 ns after B's arm rose in its
* first pn 1 ramp, and it stopped at the same instant with plain reference
* sources in place of the search's knobs.
.option xmu=0.45
.tran 0.25n 428n 0 0.2n uic
.control
save dec_a dec_b xtop.topp_a xtop.topn_a xtop.topp_b xtop.topn_b
+ xtop.refp_a xtop.refn_a xtop.refp_b xtop.refn_b
run
let held_a = v(xtop.topp_a) - v(xtop.topn_a)
let held_b = v(xtop.topp_b) - v(xtop.topn_b)
let span_a = v(xtop.refp_a) - v(xtop.refn_a)
let span_b = v(xtop.refp_b) - v(xtop.refn_b)

* held differences 2.5 ns after each edge, and the span and held difference
* 5.3 ns after bit 8 has moved, before the search starts
meas tran held_a1 find held_a at=40n
meas tran held_a2 find held_a at=65n
meas tran held_a3 find held_a at=90n
meas tran held_a4 find held_a at=177.5n
meas tran held_a5 find held_a at=202.5n
meas tran held_a6 find held_a at=227.5n
meas tran held_a7 find held_a at=315n
meas tran held_a8 find held_a at=340n
meas tran held_a9 find held_a at=365n
meas tran held_a10 find held_a at=390n
meas tran held_a11 find held_a at=415n
meas tran moved_a3 find held_a at=95.95n
meas tran span_a3 find span_a at=95.95n
meas tran moved_a6 find held_a at=233.45n
meas tran span_a6 find span_a at=233.45n
meas tran held_b1 find held_b at=52.5n
meas tran held_b2 find held_b at=77.5n
meas tran held_b3 find held_b at=102.5n
meas tran held_b4 find held_b at=190n
meas tran held_b5 find held_b at=215n
meas tran held_b6 find held_b at=240n
meas tran held_b7 find held_b at=327.5n
meas tran held_b8 find held_b at=352.5n
meas tran held_b9 find held_b at=377.5n
meas tran held_b10 find held_b at=402.5n
meas tran held_b11 find held_b at=427.5n
meas tran moved_b3 find held_b at=108.45n
meas tran span_b3 find span_b at=108.45n
meas tran moved_b6 find held_b at=245.95n
meas tran span_b6 find span_b at=245.95n

* the searches: held difference at each decision's clk edge, and dec 3 ns later
compose cycles values 1 3 4 5 6 7 8 9 10 11
let k = 0
while k < 10
  let edge_a3 = 87.5e-9 + 6.25e-9 * cycles[k]
  let edge_a6 = edge_a3 + 137.5e-9
  let edge_b3 = edge_a3 + 12.5e-9
  let edge_b6 = edge_a6 + 12.5e-9
  let read_a3 = edge_a3 + 3e-9
  let read_a6 = edge_a6 + 3e-9
  let read_b3 = edge_b3 + 3e-9
  let read_b6 = edge_b6 + 3e-9
  meas tran search_a3 find held_a at=$&edge_a3
  meas tran search_a6 find held_a at=$&edge_a6
  meas tran search_b3 find held_b at=$&edge_b3
  meas tran search_b6 find held_b at=$&edge_b6
  meas tran decision_a3 find v(dec_a) at=$&read_a3
  meas tran decision_a6 find v(dec_a) at=$&read_a6
  meas tran decision_b3 find v(dec_b) at=$&read_b3
  meas tran decision_b6 find v(dec_b) at=$&read_b6
  echo "search3_a$&k = $&search_a3"
  echo "search6_a$&k = $&search_a6"
  echo "search3_b$&k = $&search_b3"
  echo "search6_b$&k = $&search_b6"
  echo "decision3_a$&k = $&decision_a3"
  echo "decision6_a$&k = $&decision_a6"
  echo "decision3_b$&k = $&decision_b3"
  echo "decision6_b$&k = $&decision_b6"
  let k = k + 1
end
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
