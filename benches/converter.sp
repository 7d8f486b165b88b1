Drytwin converter bench: the whole converter and its logic at 20 MS/s
* A coherent 1.4 Vpp tone, 29 cycles in 64 codes (9.0625 MHz). The first code
* of each channel is dropped, so that the record holds the converter in its
* steady run (the power-up bench judges the first codes), then 64 are kept.
* Power is the mean over 32 frames of the kept window, of every supply and
* reference source, each counted as |V I|.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

vcm cm 0 {vcm}
vtone_p inp_src cm sin(0 0.35 9.0625meg)
vtone_n inn_src cm sin(0 -0.35 9.0625meg)

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsleep sleep 0 0

.tran 0.78125n 3.505u uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save vdda vrp_a vrn_a vrp_b vrn_b vdda#branch vrefp_a_src#branch vrefn_a_src#branch vrefp_b_src#branch vrefn_b_src#branch
+ xtop.refp_a xtop.refn_a xtop.refp_b xtop.refn_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 cen_a cen_b
run

let supply_power = abs(v(vdda) * i(vdda)) + abs(v(vrp_a) * i(vrefp_a_src)) + abs(v(vrn_a) * i(vrefn_a_src))
+ + abs(v(vrp_b) * i(vrefp_b_src)) + abs(v(vrn_b) * i(vrefn_b_src))
meas tran mean_power avg supply_power from=0.225u to=3.425u
let power_uw = mean_power * 1e6
echo "power_uw = $&power_uw"
echo "record_codes = 64"
echo "tone_cycles = 29"

* Codes and the references at the DAC on the 0.78125 ns grid, which holds every
* rising clk edge, for the post script.
let refp_a = v(xtop.refp_a)
let refn_a = v(xtop.refn_a)
let refp_b = v(xtop.refp_b)
let refn_b = v(xtop.refn_b)
linearize dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 cen_a cen_b refp_a refn_a refp_b refn_b
set wr_singlescale
set wr_vecnames
wrdata converter_capture.txt dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 cen_a cen_b refp_a refn_a refp_b refn_b
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
