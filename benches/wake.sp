Drytwin wake bench: first codes after wake against the last codes before sleep
* DC input of +0.3137 V differential (ideally code 712). Each channel converts
* two frames after reset and two after the first wake, and the logic sleeps
* (run low) for about 25 ns before each wake. The LFSR makes A lead at the
* first wake and B at the second, and each channel reuses pn 1 at the first
* wake and pn 0 at the second. The run ends once both channels have sent their
* first code after the second wake.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

vcm cm 0 {vcm}
vdc_p inp_src cm 0.15685
vdc_n inn_src cm -0.15685

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})

* Sleep requests and wake edges
* Each request falls after the second frame of both channels has started and
* before the lead's third frame would start.
* Each wake edge lies 0.4 ns after a falling clk edge, the synchroniser's
* slowest phase.
* The sleeps are short because nothing in the logic counts through sleep (the
* LFSR holds), so only run falling before the wake edge matters. The post
* script checks that it did.
vsleep sleep 0 pwl(0 0 190n 0 190.1n {vdd} 303.6n {vdd} 303.7n 0
+ 483.6n 0 483.7n {vdd} 603.6n {vdd} 603.7n 0)

* uic, because ngspice finds no operating point for the whole top. The step
* limit of half a clock period lets the sleep stretches go fast.
.tran 0.390625n 790n 0 3.125n uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
run

* wake edges at the pin
let level = 0.5 * vecmax(v(sleep))
meas tran wake_edge1 when v(sleep)=$&level fall=1
meas tran wake_edge2 when v(sleep)=$&level fall=2
let wake1_ns = wake_edge1 * 1e9
let wake2_ns = wake_edge2 * 1e9
echo "wake1_ns = $&wake1_ns"
echo "wake2_ns = $&wake2_ns"

* capture on the 0.390625 ns grid for the post script
linearize sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
set wr_singlescale
set wr_vecnames
wrdata wake_capture.txt sleep run dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
