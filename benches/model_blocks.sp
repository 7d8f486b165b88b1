Drytwin model bench: sampler, DAC step and comparator threshold of both channels
* The model command includes the corner's header and netlist ahead of this
* deck, so the top's devices draw the same mismatch as in the codes deck.
* Both channels first track a staircase from -12 to +12 mV, in 1 mV steps
* between -4.5 and +4.5 mV and coarser outside, while their comparators
* decide at every rising clk edge from 12.5 to 106.25 ns.
* A then samples at 125 ns + k 25 ns and B 12.5 ns later. Frame 0 warms up
* the boosters, whose first hold charges them. Frames 1 to 4 run
* pn 0 and frames 5 to 8 pn 1, each four as a rising and a falling 0.25 V/ns
* ramp through 0 V, a rising one through +0.5 V and a falling one through
* -0.5 V. Bit 8 moves down 3.1 ns after each channel's edge in frame 3 (m1,
* from +0.44 V) and up in frame 7 (m0, from -0.44 V). As in the logic, pn
* changes and the DAC returns to its reset state at the clk edge where the
* next track starts.
.include $ROOT/spice/drytwin_top.spice

vdda vdda 0 {vdd}

* each reference pin through its bond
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

* input program
vcm cm 0 {vcm}
vinput_p inp_src cm pwl(
+ 0n -0.006 15.625n -0.006 15.725n -0.0045 21.875n -0.0045 21.975n -0.00325 28.125n -0.00325
+ 28.225n -0.00225 34.375n -0.00225 34.475n -0.00175 40.625n -0.00175 40.725n -0.00125 46.875n -0.00125
+ 46.975n -0.00075 53.125n -0.00075 53.225n -0.00025 59.375n -0.00025 59.475n 0.00025 65.625n 0.00025
+ 65.725n 0.00075 71.875n 0.00075 71.975n 0.00125 78.125n 0.00125 78.225n 0.00175 84.375n 0.00175
+ 84.475n 0.00225 90.625n 0.00225 90.725n 0.00325 96.875n 0.00325 96.975n 0.0045 103.125n 0.0045
+ 103.225n 0.006 109.375n 0.006 112n 0 141n -0.375 147n -0.375
+ 151n 0.125 152n 0.125 153.5n -0.375 159.5n -0.375 163.5n 0.125 164.5n 0.125
+ 166n 0.375 172n 0.375 176n -0.125 177n -0.125 178.5n 0.375 184.5n 0.375
+ 188.5n -0.125 189.5n -0.125 191n -0.125 197n -0.125 201n 0.375 202n 0.375
+ 203.5n -0.125 209.5n -0.125 213.5n 0.375 214.5n 0.375 216n 0.125 222n 0.125
+ 226n -0.375 227n -0.375 228.5n 0.125 234.5n 0.125 238.5n -0.375 239.5n -0.375
+ 241n -0.375 247n -0.375 251n 0.125 252n 0.125 253.5n -0.375 259.5n -0.375
+ 263.5n 0.125 264.5n 0.125 266n 0.375 272n 0.375 276n -0.125 277n -0.125
+ 278.5n 0.375 284.5n 0.375 288.5n -0.125 289.5n -0.125 291n -0.125 297n -0.125
+ 301n 0.375 302n 0.375 303.5n -0.125 309.5n -0.125 313.5n 0.375 314.5n 0.375
+ 316n 0.125 322n 0.125 326n -0.375 327n -0.375 328.5n 0.125 334.5n 0.125
+ 338.5n -0.375 339.5n -0.375)
vinput_n inn_src cm pwl(
+ 0n 0.006 15.625n 0.006 15.725n 0.0045 21.875n 0.0045 21.975n 0.00325 28.125n 0.00325
+ 28.225n 0.00225 34.375n 0.00225 34.475n 0.00175 40.625n 0.00175 40.725n 0.00125 46.875n 0.00125
+ 46.975n 0.00075 53.125n 0.00075 53.225n 0.00025 59.375n 0.00025 59.475n -0.00025 65.625n -0.00025
+ 65.725n -0.00075 71.875n -0.00075 71.975n -0.00125 78.125n -0.00125 78.225n -0.00175 84.375n -0.00175
+ 84.475n -0.00225 90.625n -0.00225 90.725n -0.00325 96.875n -0.00325 96.975n -0.0045 103.125n -0.0045
+ 103.225n -0.006 109.375n -0.006 112n 0 141n 0.375 147n 0.375
+ 151n -0.125 152n -0.125 153.5n 0.375 159.5n 0.375 163.5n -0.125 164.5n -0.125
+ 166n -0.375 172n -0.375 176n 0.125 177n 0.125 178.5n -0.375 184.5n -0.375
+ 188.5n 0.125 189.5n 0.125 191n 0.125 197n 0.125 201n -0.375 202n -0.375
+ 203.5n 0.125 209.5n 0.125 213.5n -0.375 214.5n -0.375 216n -0.125 222n -0.125
+ 226n 0.375 227n 0.375 228.5n -0.125 234.5n -0.125 238.5n 0.375 239.5n 0.375
+ 241n 0.375 247n 0.375 251n -0.125 252n -0.125 253.5n 0.375 259.5n 0.375
+ 263.5n -0.125 264.5n -0.125 266n -0.375 272n -0.375 276n 0.125 277n 0.125
+ 278.5n -0.375 284.5n -0.375 288.5n 0.125 289.5n 0.125 291n 0.125 297n 0.125
+ 301n -0.375 302n -0.375 303.5n 0.125 309.5n 0.125 313.5n -0.375 314.5n -0.375
+ 316n -0.125 322n -0.125 326n 0.375 327n 0.375 328.5n -0.125 334.5n -0.125
+ 338.5n 0.375 339.5n 0.375)
rsource_p inp_src inp 50
rsource_n inn_src inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from a 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Logic stand-ins, 100 ps edges through 200 ohm, each on a falling clk edge.
* The first track runs from 3.125 ns through the comparator ramp.
vrun run_src 0 {vdd}
vwin_a win_a_src 0 pwl(
+ 0 0 3.125n 0 3.225n {vdd} 121.875n {vdd} 121.975n 0 140.625n 0 140.725n {vdd} 146.875n {vdd}
+ 146.975n 0 165.625n 0 165.725n {vdd} 171.875n {vdd} 171.975n 0 190.625n 0 190.725n {vdd} 196.875n {vdd}
+ 196.975n 0 215.625n 0 215.725n {vdd} 221.875n {vdd} 221.975n 0 240.625n 0 240.725n {vdd} 246.875n {vdd}
+ 246.975n 0 265.625n 0 265.725n {vdd} 271.875n {vdd} 271.975n 0 290.625n 0 290.725n {vdd} 296.875n {vdd}
+ 296.975n 0 315.625n 0 315.725n {vdd} 321.875n {vdd} 321.975n 0)
varm_a arm_a_src 0 pwl(
+ 0 0 121.875n 0 121.975n {vdd} 128.125n {vdd} 128.225n 0 146.875n 0 146.975n {vdd} 153.125n {vdd}
+ 153.225n 0 171.875n 0 171.975n {vdd} 178.125n {vdd} 178.225n 0 196.875n 0 196.975n {vdd} 203.125n {vdd}
+ 203.225n 0 221.875n 0 221.975n {vdd} 228.125n {vdd} 228.225n 0 246.875n 0 246.975n {vdd} 253.125n {vdd}
+ 253.225n 0 271.875n 0 271.975n {vdd} 278.125n {vdd} 278.225n 0 296.875n 0 296.975n {vdd} 303.125n {vdd}
+ 303.225n 0 321.875n 0 321.975n {vdd} 328.125n {vdd} 328.225n 0)
vwin_b win_b_src 0 pwl(
+ 0 0 3.125n 0 3.225n {vdd} 134.375n {vdd} 134.475n 0 153.125n 0 153.225n {vdd} 159.375n {vdd}
+ 159.475n 0 178.125n 0 178.225n {vdd} 184.375n {vdd} 184.475n 0 203.125n 0 203.225n {vdd} 209.375n {vdd}
+ 209.475n 0 228.125n 0 228.225n {vdd} 234.375n {vdd} 234.475n 0 253.125n 0 253.225n {vdd} 259.375n {vdd}
+ 259.475n 0 278.125n 0 278.225n {vdd} 284.375n {vdd} 284.475n 0 303.125n 0 303.225n {vdd} 309.375n {vdd}
+ 309.475n 0 328.125n 0 328.225n {vdd} 334.375n {vdd} 334.475n 0)
varm_b arm_b_src 0 pwl(
+ 0 0 134.375n 0 134.475n {vdd} 140.625n {vdd} 140.725n 0 159.375n 0 159.475n {vdd} 165.625n {vdd}
+ 165.725n 0 184.375n 0 184.475n {vdd} 190.625n {vdd} 190.725n 0 209.375n 0 209.475n {vdd} 215.625n {vdd}
+ 215.725n 0 234.375n 0 234.475n {vdd} 240.625n {vdd} 240.725n 0 259.375n 0 259.475n {vdd} 265.625n {vdd}
+ 265.725n 0 284.375n 0 284.475n {vdd} 290.625n {vdd} 290.725n 0 309.375n 0 309.475n {vdd} 315.625n {vdd}
+ 315.725n 0 334.375n 0 334.475n {vdd} 340.625n {vdd} 340.725n 0)

vcen cen_src 0 pwl(0 0 9.375n 0 9.475n {vdd} 109.375n {vdd} 109.475n 0)
vpn_a pn_a_src 0 pwl(0 0 240.625n 0 240.725n {vdd})
vpn_b pn_b_src 0 pwl(0 0 253.125n 0 253.225n {vdd})
vmove_a move_a_src 0 pwl(0 0 203.125n 0 203.225n {vdd} 215.625n {vdd} 215.725n 0)
vmove_b move_b_src 0 pwl(0 0 215.625n 0 215.725n {vdd} 228.125n {vdd} 228.225n 0)
vlift_a lift_a_src 0 pwl(0 0 303.125n 0 303.225n {vdd} 315.625n {vdd} 315.725n 0)
vlift_b lift_b_src 0 pwl(0 0 315.625n 0 315.725n {vdd} 328.125n {vdd} 328.225n 0)
rrun run_src run 200
rwin_a win_a_src win_a 200
rarm_a arm_a_src arm_a 200
rwin_b win_b_src win_b 200
rarm_b arm_b_src arm_b 200
rcen_a cen_src cen_a 200
rcen_b cen_src cen_b 200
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

* A step of at most 0.25 ns: with 1 ns the held values moved by up to 1.1 mV
* and the fit read the error as distortion. It costs no more time.
.tran 0.25n 341n uic
.control
save inp inn dec_a dec_b xtop.topp_a xtop.topn_a xtop.topp_b xtop.topn_b
run
let held_a = v(xtop.topp_a) - v(xtop.topn_a)
let held_b = v(xtop.topp_b) - v(xtop.topn_b)
let input = v(inp) - v(inn)

* held differences 2.5 ns after each edge, and after bit 8 has moved
meas tran held_a1 find held_a at=152.5n
meas tran held_a2 find held_a at=177.5n
meas tran held_a3 find held_a at=202.5n
meas tran held_a4 find held_a at=227.5n
meas tran held_a5 find held_a at=252.5n
meas tran held_a6 find held_a at=277.5n
meas tran held_a7 find held_a at=302.5n
meas tran held_a8 find held_a at=327.5n
meas tran moved_a3 find held_a at=209n
meas tran moved_a7 find held_a at=309n
meas tran held_b1 find held_b at=165n
meas tran held_b2 find held_b at=190n
meas tran held_b3 find held_b at=215n
meas tran held_b4 find held_b at=240n
meas tran held_b5 find held_b at=265n
meas tran held_b6 find held_b at=290n
meas tran held_b7 find held_b at=315n
meas tran held_b8 find held_b at=340n
meas tran moved_b3 find held_b at=221.5n
meas tran moved_b7 find held_b at=321.5n

* first decision of 1 on the tracking ramp, and the input at the two edges around it
meas tran rise_a when v(dec_a)=0.6 rise=1 td=13n
meas tran rise_b when v(dec_b)=0.6 rise=1 td=13n
let edge_a = 12.5e-9 + 6.25e-9 * floor((rise_a - 12.5e-9) / 6.25e-9)
let edge_b = 12.5e-9 + 6.25e-9 * floor((rise_b - 12.5e-9) / 6.25e-9)
let last_a = edge_a - 6.25e-9
let last_b = edge_b - 6.25e-9
meas tran above_a find input at=$&edge_a
meas tran below_a find input at=$&last_a
meas tran above_b find input at=$&edge_b
meas tran below_b find input at=$&last_b
let first_edge_a_ns = edge_a * 1e9
let first_edge_b_ns = edge_b * 1e9
echo "first_edge_a_ns = $&first_edge_a_ns"
echo "first_edge_b_ns = $&first_edge_b_ns"
quit
.endc
.end
