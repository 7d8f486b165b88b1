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

* Logic. d_cosim takes each node list MSB first. Every output is given the
* slowest delay allowed at the logic's pins (0.6 ns after the falling clk edge)
* so the DAC settles in the time it will really have.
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
+  q_m0_b8 q_m0_b7 q_m0_b6 q_m0_b5 q_m0_b4 q_m0_b3 q_m0_b2 q_m0_b1 q_m0_b0
+  q_m1_b8 q_m1_b7 q_m1_b6 q_m1_b5 q_m1_b4 q_m1_b3 q_m1_b2 q_m1_b1 q_m1_b0
+  q_m0_a8 q_m0_a7 q_m0_a6 q_m0_a5 q_m0_a4 q_m0_a3 q_m0_a2 q_m0_a1 q_m0_a0
+  q_m1_a8 q_m1_a7 q_m1_a6 q_m1_a5 q_m1_a4 q_m1_a3 q_m1_a2 q_m1_a1 q_m1_a0
+  q_pn_b q_cen_b q_arm_b q_win_b q_pn_a q_cen_a q_arm_a q_win_a q_run]
+ [dout_valid dout_ch dout_pn
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  m0_b8 m0_b7 m0_b6 m0_b5 m0_b4 m0_b3 m0_b2 m0_b1 m0_b0
+  m1_b8 m1_b7 m1_b6 m1_b5 m1_b4 m1_b3 m1_b2 m1_b1 m1_b0
+  m0_a8 m0_a7 m0_a6 m0_a5 m0_a4 m0_a3 m0_a2 m0_a1 m0_a0
+  m1_a8 m1_a7 m1_a6 m1_a5 m1_a4 m1_a3 m1_a2 m1_a1 m1_a0
+  pn_b cen_b arm_b win_b pn_a cen_a arm_a win_a run] to_analog
.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model ctrl d_cosim(simulation="$ROOT/build/cosim/drytwin_ctrl_cosim.so" delay=600p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p)

xtop inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top
