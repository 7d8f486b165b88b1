Drytwin early edges bench: the logic's outputs at the early edges of their windows
* The converter and its logic, as in the converter bench, but every output
* group reaches the analog inputs at the early edge of its window after the
* falling edge at the clk pin: moves, arm, win, pn, run and the code at 0 ns,
* cen at 0.05 ns. arm leaves d_cosim with the moves, so it comes 0.05 ns ahead
* of its own early edge. The run covers the first frames of both channels at
* a DC input of +0.3137 V, and the post script checks that no sampling latch
* is reset early and that no comparator clock glitches.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

* The logic's clock leads the pin by 0.2 ns, and its outputs reach the analog
* inputs 0.09 ns after d_cosim's delay.
.param logic_lead=0.2n logic_delay=0.1115n track_delay=1p cen_delay=0.05n run_delay=1p code_delay=1p

vcm cm 0 {vcm}
vdc_p inp_src cm 0.15685
vdc_n inn_src cm -0.15685

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsleep sleep 0 0

.tran 0.1n 205n 0 0.1n uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save clk run win_a arm_a cen_a pn_a win_b arm_b cen_b pn_b m1_a8 m0_a8 m1_a0 m0_a0 m1_b8 m0_b8 m1_b0 m0_b0
+ dout_valid xtop.xcore.sample_a xtop.xcore.sample_b xtop.xcore.ckc_a xtop.xcore.ckc_b
run
let sample_a = v(xtop.xcore.sample_a)
let sample_b = v(xtop.xcore.sample_b)
let ckc_a = v(xtop.xcore.ckc_a)
let ckc_b = v(xtop.xcore.ckc_b)
set wr_singlescale
set wr_vecnames
wrdata early_edges.txt clk run win_a arm_a cen_a pn_a win_b arm_b cen_b pn_b m1_a8 m0_a8 m1_a0 m0_a0
+ m1_b8 m0_b8 m1_b0 m0_b0 dout_valid sample_a sample_b ckc_a ckc_b
let points = length(time)
echo "time_points = $&points"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
