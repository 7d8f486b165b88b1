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
save latch_q sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ xtop.xcore.xphase_xchannel_a_q xtop.xcore.xphase_xchannel_b_q
run

* the latch state asked for and the one the run started from
let latch_q = v(latch_q)[0]
let start_q_a = v(xtop.xcore.xphase_xchannel_a_q)[0]
let start_q_b = v(xtop.xcore.xphase_xchannel_b_q)[0]
echo "latch_q = $&latch_q"
echo "start_q_a = $&start_q_a"
echo "start_q_b = $&start_q_b"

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
