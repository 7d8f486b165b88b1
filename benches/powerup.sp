Drytwin power-up bench: first code of each channel after power-up against its later codes
* DC input of -0.4171 V differential (ideally code 245), where a sampler
* whose gates are not boosted passes inn worst. Both sampling latches start
* in the state that latch_q gives (1 set, 0 reset). The logic leaves reset
* asleep, and the sleep pin falls once, 0.4 ns after the second falling clk
* edge. A leads, and each channel converts three frames with pn 0, 1 and 0,
* so its first code has a later code of the same pn. The run ends once B has
* sent its third code.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

vcm cm 0 {vcm}
vdc_p inp_src cm -0.20855
vdc_n inn_src cm 0.20855

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsleep sleep 0 pwl(0 {vdd} 9.775n {vdd} 9.875n 0)

* Power-up state of both sampling latches (latch_q 1 set, 0 reset), on the
* extracted core's net names. uic starts every other node at 0 V.
vlatch latch_q 0 {latch_q}
.ic v(xtop.xcore.xphase_xchannel_a_q)={latch_q * vdd}
.ic v(xtop.xcore.xphase_xchannel_a_q_n)={(1 - latch_q) * vdd}
.ic v(xtop.xcore.xphase_xchannel_b_q)={latch_q * vdd}
.ic v(xtop.xcore.xphase_xchannel_b_q_n)={(1 - latch_q) * vdd}

.tran 0.390625n 395n 0 3.125n uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save latch_q sleep run win_a win_b vdda dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 xtop.xcore.xphase_xchannel_a_q xtop.xcore.xphase_xchannel_b_q
+ xtop.xcore.xboot_a_xleg_p_top xtop.xcore.xboot_a_xleg_p_bottom xtop.xcore.xboot_a_xleg_n_top xtop.xcore.xboot_a_xleg_n_bottom
+ xtop.xcore.xboot_b_xleg_p_top xtop.xcore.xboot_b_xleg_p_bottom xtop.xcore.xboot_b_xleg_n_top xtop.xcore.xboot_b_xleg_n_bottom
run

* the latch state asked for and the one the run started from
let latch_q = v(latch_q)[0]
let start_q_a = v(xtop.xcore.xphase_xchannel_a_q)[0]
let start_q_b = v(xtop.xcore.xphase_xchannel_b_q)[0]
echo "latch_q = $&latch_q"
echo "start_q_a = $&start_q_a"
echo "start_q_b = $&start_q_b"

* time from power-up until every boost capacitor holds 99% of vdda, against the first track
let charged = 0.99 * v(vdda)[0]
let middle = v(vdda)[0] / 2
let boost_ap = v(xtop.xcore.xboot_a_xleg_p_top) - v(xtop.xcore.xboot_a_xleg_p_bottom)
let boost_an = v(xtop.xcore.xboot_a_xleg_n_top) - v(xtop.xcore.xboot_a_xleg_n_bottom)
let boost_bp = v(xtop.xcore.xboot_b_xleg_p_top) - v(xtop.xcore.xboot_b_xleg_p_bottom)
let boost_bn = v(xtop.xcore.xboot_b_xleg_n_top) - v(xtop.xcore.xboot_b_xleg_n_bottom)
meas tran charged_ap when boost_ap=$&charged rise=1
meas tran charged_an when boost_an=$&charged rise=1
meas tran charged_bp when boost_bp=$&charged rise=1
meas tran charged_bn when boost_bn=$&charged rise=1
meas tran track_a when v(win_a)=$&middle rise=1
meas tran track_b when v(win_b)=$&middle rise=1
let charged_at = vector(4)
let charged_at[0] = charged_ap
let charged_at[1] = charged_an
let charged_at[2] = charged_bp
let charged_at[3] = charged_bn
let tracks_at = vector(2)
let tracks_at[0] = track_a
let tracks_at[1] = track_b
let boost_charged_ns = 1e9 * vecmax(charged_at)
let first_track_ns = 1e9 * vecmin(tracks_at)
echo "boost_charged_ns = $&boost_charged_ns"
echo "first_track_ns = $&first_track_ns"

* capture on the 0.390625 ns grid for the post script
linearize sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
set wr_singlescale
set wr_vecnames
wrdata powerup_capture.txt sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
