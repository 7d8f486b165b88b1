* Drytwin converter harness: supplies, bonded references, bit clock, logic and the top
* The deck that includes it drives inp_src, inn_src, rst_n and sleep.

* analog supply, measured for power
vdda vdda 0 {vdd}

* each reference pin through a 1 nH, 0.5 ohm bond from a source decoupled by 100 nF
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

* inputs through 50 ohm and the pad
rsource_p inp_src inp 50
rsource_n inn_src inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from a 50 ohm source, first rising edge at 0
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Logic. d_cosim takes each node list MSB first. Each output group reaches the
* analog inputs at the late edge of its window after the falling edge at the
* clk pin, so every block works with the time it will really have: moves and
* arm at 1.5 ns, win and pn at 2 ns, cen and run at 2.5 ns, the code at 3 ns.
* The input bridge, d_cosim and the output ramp's midpoint take 1.5 ns, and
* the other groups wait in buffers for the rest.
*
* A deck can set these delays after its .include, for example to the early
* edges of the windows. The bridges alone take 0.09 ns beyond d_cosim's delay,
* so for earlier edges logic_lead clocks the logic from a copy of the bench
* clock that leads the pin. The logic then also reads dec earlier by as much,
* which is safe for a lead under 0.3 ns, because dec settles that far ahead
* of the pin's falling edge.
.param logic_delay=1.42n track_delay=0.5n cen_delay=1n run_delay=1n code_delay=1.46n logic_lead=0
vclk_lead clk_lead 0 pulse(0 {vdd} {-logic_lead} 100p 100p 3.025n 6.25n)
bclk_logic clk_logic 0 v = {logic_lead > 0} ? v(clk_lead) : v(clk)

ain [dec_b dec_a sleep rst_n clk_logic] [q_dec_b q_dec_a q_sleep q_rst_n q_clk] to_logic
actl [q_dec_b q_dec_a q_sleep q_rst_n q_clk]
+ [q_dout_valid q_dout_ch q_dout_pn
+  q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0
+  q_m0_b8 q_m0_b7 q_m0_b6 q_m0_b5 q_m0_b4 q_m0_b3 q_m0_b2 q_m0_b1 q_m0_b0
+  q_m1_b8 q_m1_b7 q_m1_b6 q_m1_b5 q_m1_b4 q_m1_b3 q_m1_b2 q_m1_b1 q_m1_b0
+  q_m0_a8 q_m0_a7 q_m0_a6 q_m0_a5 q_m0_a4 q_m0_a3 q_m0_a2 q_m0_a1 q_m0_a0
+  q_m1_a8 q_m1_a7 q_m1_a6 q_m1_a5 q_m1_a4 q_m1_a3 q_m1_a2 q_m1_a1 q_m1_a0
+  q_pn_b q_cen_b q_arm_b q_win_b q_pn_a q_cen_a q_arm_a q_win_a q_run]
+ null ctrl
abuf_win_a q_win_a l_win_a track
abuf_win_b q_win_b l_win_b track
abuf_pn_a q_pn_a l_pn_a track
abuf_pn_b q_pn_b l_pn_b track
abuf_cen_a q_cen_a l_cen_a enable
abuf_cen_b q_cen_b l_cen_b enable
abuf_run q_run l_run gate
abuf_dout_valid q_dout_valid l_dout_valid code
abuf_dout_ch q_dout_ch l_dout_ch code
abuf_dout_pn q_dout_pn l_dout_pn code
abuf_dout0 q_dout0 l_dout0 code
abuf_dout1 q_dout1 l_dout1 code
abuf_dout2 q_dout2 l_dout2 code
abuf_dout3 q_dout3 l_dout3 code
abuf_dout4 q_dout4 l_dout4 code
abuf_dout5 q_dout5 l_dout5 code
abuf_dout6 q_dout6 l_dout6 code
abuf_dout7 q_dout7 l_dout7 code
abuf_dout8 q_dout8 l_dout8 code
abuf_dout9 q_dout9 l_dout9 code
aout [l_dout_valid l_dout_ch l_dout_pn
+  l_dout9 l_dout8 l_dout7 l_dout6 l_dout5 l_dout4 l_dout3 l_dout2 l_dout1 l_dout0
+  q_m0_b8 q_m0_b7 q_m0_b6 q_m0_b5 q_m0_b4 q_m0_b3 q_m0_b2 q_m0_b1 q_m0_b0
+  q_m1_b8 q_m1_b7 q_m1_b6 q_m1_b5 q_m1_b4 q_m1_b3 q_m1_b2 q_m1_b1 q_m1_b0
+  q_m0_a8 q_m0_a7 q_m0_a6 q_m0_a5 q_m0_a4 q_m0_a3 q_m0_a2 q_m0_a1 q_m0_a0
+  q_m1_a8 q_m1_a7 q_m1_a6 q_m1_a5 q_m1_a4 q_m1_a3 q_m1_a2 q_m1_a1 q_m1_a0
+  l_pn_b l_cen_b q_arm_b l_win_b l_pn_a l_cen_a q_arm_a l_win_a l_run]
+ [dout_valid dout_ch dout_pn
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  m0_b8 m0_b7 m0_b6 m0_b5 m0_b4 m0_b3 m0_b2 m0_b1 m0_b0
+  m1_b8 m1_b7 m1_b6 m1_b5 m1_b4 m1_b3 m1_b2 m1_b1 m1_b0
+  m0_a8 m0_a7 m0_a6 m0_a5 m0_a4 m0_a3 m0_a2 m0_a1 m0_a0
+  m1_a8 m1_a7 m1_a6 m1_a5 m1_a4 m1_a3 m1_a2 m1_a1 m1_a0
+  pn_b cen_b arm_b win_b pn_a cen_a arm_a win_a run] to_analog
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model ctrl d_cosim(simulation="$ROOT/build/cosim/drytwin_ctrl_cosim.so" delay={logic_delay})
.model track d_buffer(rise_delay={track_delay} fall_delay={track_delay} input_load=1f)
.model enable d_buffer(rise_delay={cen_delay} fall_delay={cen_delay} input_load=1f)
.model gate d_buffer(rise_delay={run_delay} fall_delay={run_delay} input_load=1f)
.model code d_buffer(rise_delay={code_delay} fall_delay={code_delay} input_load=1f)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

xtop inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top
