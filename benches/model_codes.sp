Drytwin model bench: transistor DC codes of both channels at stepped levels
* The model command includes the corner's header and netlist ahead of this
* deck and sets level1 and level2. Each channel's first sample (A at 50 ns,
* B at 100 ns) only warms up its boosters and its code is dropped. A then
* samples level1 at 150 ns and B level2 at 200 ns; the input steps halfway
* between.
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

vcm cm 0 {vcm}
vlevel_p inp_src cm pwl(0 0 125n 0 126n {level1/2} 175n {level1/2} 176n {level2/2})
vlevel_n inn_src cm pwl(0 0 125n 0 126n {-level1/2} 175n {-level1/2} 176n {-level2/2})

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsleep sleep 0 0

.tran 0.78125n 280n uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 xtop.refp_a xtop.refn_a xtop.refp_b xtop.refn_b
run
let refp_a = v(xtop.refp_a)
let refn_a = v(xtop.refn_a)
let refp_b = v(xtop.refp_b)
let refn_b = v(xtop.refn_b)
linearize win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 refp_a refn_a refp_b refn_b
set wr_singlescale
set wr_vecnames
wrdata codes_capture.txt win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 refp_a refn_a refp_b refn_b
quit
.endc
.end
