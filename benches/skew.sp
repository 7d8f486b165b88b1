Drytwin skew bench: effective sampling instants of both channels for every pn pair
* A samples at 25 ns + k 100 ns, B 50 ns later. Frame 1 only warms up the
* boosters after the power-up, whose first hold charges them. Frames 2 and 3
* run pn 0 on both channels, frames 4 and 5 pn 1; even frames see a rising
* input ramp at the edge and odd frames a falling one, so the pedestal cancels
* in the difference.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice

.param slope=0.25e9

* supplies and references, each reference pin through its bond
vdda vdda 0 {vdd}
vrefp_a_src vrp_a 0 {vrefp}
vrefn_a_src vrn_a 0 {vrefn}
vrefp_b_src vrp_b 0 {vrefp}
vrefn_b_src vrn_b 0 {vrefn}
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

* differential ramps around each sampling edge, 0.25 V/ns
vcm cm 0 {vcm}
vramp_p inp_src cm pwl(
+ 0n 0 116n 0 119n -0.375 122n -0.375 126n 0.125 129n 0.125
+ 132n 0 166n 0 169n -0.375 172n -0.375 176n 0.125 179n 0.125
+ 182n 0 216n 0 219n 0.375 222n 0.375 226n -0.125 229n -0.125
+ 232n 0 266n 0 269n 0.375 272n 0.375 276n -0.125 279n -0.125
+ 282n 0 316n 0 319n -0.375 322n -0.375 326n 0.125 329n 0.125
+ 332n 0 366n 0 369n -0.375 372n -0.375 376n 0.125 379n 0.125
+ 382n 0 416n 0 419n 0.375 422n 0.375 426n -0.125 429n -0.125
+ 432n 0 466n 0 469n 0.375 472n 0.375 476n -0.125 479n -0.125
+ 482n 0)
vramp_n inn_src cm pwl(
+ 0n -0 116n -0 119n 0.375 122n 0.375 126n -0.125 129n -0.125
+ 132n -0 166n -0 169n 0.375 172n 0.375 176n -0.125 179n -0.125
+ 182n -0 216n -0 219n -0.375 222n -0.375 226n 0.125 229n 0.125
+ 232n -0 266n -0 269n -0.375 272n -0.375 276n 0.125 279n 0.125
+ 282n -0 316n -0 319n 0.375 322n 0.375 326n -0.125 329n -0.125
+ 332n -0 366n -0 369n 0.375 372n 0.375 376n -0.125 379n -0.125
+ 382n -0 416n -0 419n -0.375 422n -0.375 426n 0.125 429n 0.125
+ 432n -0 466n -0 469n -0.375 472n -0.375 476n 0.125 479n 0.125
+ 482n -0)
rsource_p inp_src inp 50
rsource_n inn_src inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from a 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Logic stand-ins with 100 ps edges through 200 ohm. A's first track starts at
* the falling clk edge before time zero, as in every later frame.
vrun run_src 0 {vdd}
vwin_a win_a_src 0 pulse(0 {vdd} -3.125n 100p 100p 12.4n 100n)
varm_a arm_a_src 0 pulse(0 {vdd} 21.875n 100p 100p 6.15n 100n)
vwin_b win_b_src 0 pulse(0 {vdd} 46.875n 100p 100p 12.4n 100n)
varm_b arm_b_src 0 pulse(0 {vdd} 71.875n 100p 100p 6.15n 100n)
vpn_a pn_a_src 0 pwl(0 0 296.875n 0 296.975n {vdd})
vpn_b pn_b_src 0 pwl(0 0 346.875n 0 346.975n {vdd})
rrun run_src run 200
rwin_a win_a_src win_a 200
rarm_a arm_a_src arm_a 200
rwin_b win_b_src win_b 200
rarm_b arm_b_src arm_b 200
rpn_a pn_a_src pn_a 200
rpn_b pn_b_src pn_b 200

xtop inp inn clk run win_a arm_a win_b arm_b 0 0 pn_a pn_b
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top

.tran 0.5n 490n uic
.control
save xtop.topp_a xtop.topn_a xtop.topp_b xtop.topn_b
run
let held_a = v(xtop.topp_a) - v(xtop.topn_a)
let held_b = v(xtop.topp_b) - v(xtop.topn_b)
meas tran a1 find held_a at=137n
meas tran a2 find held_a at=237n
meas tran a3 find held_a at=337n
meas tran a4 find held_a at=437n
meas tran b1 find held_b at=187n
meas tran b2 find held_b at=287n
meas tran b3 find held_b at=387n
meas tran b4 find held_b at=487n

* instants against each nominal edge; pn 1 inverts the held value
let slope = 0.25e9
let ta0 = (a1 - a2) / (2 * slope)
let ta1 = -(a3 - a4) / (2 * slope)
let tb0 = (b1 - b2) / (2 * slope)
let tb1 = -(b3 - b4) / (2 * slope)
let pair00 = abs(tb0 - ta0) * 1e12
let pair01 = abs(tb1 - ta0) * 1e12
let pair10 = abs(tb0 - ta1) * 1e12
let pair11 = abs(tb1 - ta1) * 1e12
let skew_ps = max(max(pair00, pair01), max(pair10, pair11))
let chop_a_ps = abs(ta1 - ta0) * 1e12
let chop_b_ps = abs(tb1 - tb0) * 1e12
let delay_a_ps = ta0 * 1e12
echo "skew_ps = $&skew_ps"
echo "chop_a_ps = $&chop_a_ps"
echo "chop_b_ps = $&chop_b_ps"
echo "delay_a_ps = $&delay_a_ps"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
