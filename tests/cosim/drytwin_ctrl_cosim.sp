Drytwin control logic through d_cosim, constant decisions

* Run from the repository root after make cosim. A decides 1 and B decides 0
* at every comparison, so A's raw code is 1023 and B's is 0, and each dout is
* 0 or 1023 depending on dout_ch and dout_pn.

.param vdd=1.2

* Stimulus
vclk clk 0 pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})
vslp sleep 0 0
vdeca dec_a 0 {vdd}
vdecb dec_b 0 0

* Logic. d_cosim takes each node list MSB first: the inputs are
* in_bus[4:0] = {dec_b, dec_a, sleep, rst_n, clk} and the outputs out_bus[57:0].
ain [dec_b dec_a sleep rst_n clk] [q_dec_b q_dec_a q_sleep q_rst_n q_clk] to_logic
actl [q_dec_b q_dec_a q_sleep q_rst_n q_clk]
+ [q_dout_valid q_dout_ch q_dout_pn
+  q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0
+  q_m0_b8 q_m0_b7 q_m0_b6 q_m0_b5 q_m0_b4 q_m0_b3 q_m0_b2 q_m0_b1 q_m0_b0
+  q_m1_b8 q_m1_b7 q_m1_b6 q_m1_b5 q_m1_b4 q_m1_b3 q_m1_b2 q_m1_b1 q_m1_b0
+  q_m0_a8 q_m0_a7 q_m0_a6 q_m0_a5 q_m0_a4 q_m0_a3 q_m0_a2 q_m0_a1 q_m0_a0
+  q_m1_a8 q_m1_a7 q_m1_a6 q_m1_a5 q_m1_a4 q_m1_a3 q_m1_a2 q_m1_a1 q_m1_a0
+  q_pn_b q_cen_b q_arm_b q_win_b q_pn_a q_cen_a q_arm_a q_win_a q_run]
+ null ctrl
aout [q_dout_valid q_dout_ch q_dout_pn
+  q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0
+  q_win_a q_win_b q_run]
+ [dout_valid dout_ch dout_pn
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  win_a win_b run] to_analog

* Bridge and logic delays are set explicitly because XSPICE defaults to 1 ns.
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model ctrl d_cosim(simulation="build/cosim/drytwin_ctrl_cosim.so" delay=200p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

.control
set num_threads=1
save run win_a win_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9
tran 50p 1u

* Frames and codes. Each win pulse and each dout_valid pulse lasts one clock
* period, so their areas count them.
let period = 6.25n
meas tran area_win_a integ v(win_a) from=0 to=1u
meas tran area_win_b integ v(win_b) from=0 to=1u
meas tran area_valid integ v(dout_valid) from=0 to=1u
let frames = floor((area_win_a + area_win_b) / (period * 1.2) + 0.5)
let codes = floor(area_valid / (period * 1.2) + 0.5)
meas tran first_code when v(dout_valid)=0.6 rise=1
let first_code_ns = (first_code - 20.05n) * 1e9

* Code check one period after each dout_valid edge
let code = (v(dout0) + 2*v(dout1) + 4*v(dout2) + 8*v(dout3) + 16*v(dout4)
+ + 32*v(dout5) + 64*v(dout6) + 128*v(dout7) + 256*v(dout8) + 512*v(dout9)) / 1.2
let code_errors = 0
let k = 1
while k <= codes
  meas tran edge when v(dout_valid)=0.6 rise=$&k
  let probe = edge + 3n
  meas tran value find code at=$&probe
  meas tran channel find v(dout_ch) at=$&probe
  meas tran chopper find v(dout_pn) at=$&probe
  let expected = 1023 * (abs(channel - chopper) lt 0.6)
  if abs(value - expected) > 0.5
    let code_errors = code_errors + 1
  end
  let k = k + 1
end

echo "frames = $&frames"
echo "codes = $&codes"
echo "code_errors = $&code_errors"
echo "first_code_ns = $&first_code_ns"
quit
.endc
.end
