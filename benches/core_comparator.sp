Drytwin core comparator bench: decision time of channel A at 1 mV behind the DAC's top-plate load
* Channel A samples a zero differential input at 27 ns and then compares in
* cycles 5 to 9 while the DAC stand-ins step its top plates through +10, -1,
* +1, -10 and +10 mV, so cycles 6 to 9 each flip dec_a. Each step starts
* 0.6 ns after the falling clk edge, as the logic moves the DAC. Channel B
* stays idle.
.include $ROOT/spice/drytwin_core.spice

* Bottom-plate steps are scaled up by the top plate's own attenuation (switches
* and comparator input against 2.2 pF); the bench prints what reached the plates.
.param gain=0.985
.param small={1m/gain}
.param large={10m/gain}

vdda vdda 0 {vdd}

* input at the common mode, through 50 ohm and the pad
vinput input 0 {vcm}
rsource_p input inp 50
rsource_n input inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from 50 ohm, first rising edge at 2 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
rclk clk_source clk 50

* Channel A: win_a from the falling edge of cycle 15 to that of cycle 1,
* arm_a over cycle 3 to 4, cen_a from the falling edge of cycle 4 to that of
* cycle 9. arm_a is also high until the first clk fall so that the first
* rising edge resets the sampling latch, which powers up in either state.
* The sample is the first after power-up, before any hold has charged the
* boosters; both plates track the same node, so they still hold 0 V apart
* near the common mode, and the bench prints the input that reached the plates.
vwin_a win_a_source 0 pulse(0 {vdd} -1.125n 100p 100p 12.4n 100n)
rwin_a win_a_source win_a 100
varm_a arm_a_source arm_a_reset pulse(0 {vdd} 23.875n 100p 100p 6.15n 100n)
varm_a_reset arm_a_reset 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0)
rarm_a arm_a_source arm_a 100
vcen_a cen_a_source 0 pwl(0 0 30.125n 0 30.225n {vdd} 61.375n {vdd} 61.475n 0)
rcen_a cen_a_source cen_a 100

* channel B idle, run high, straight pairs
vhigh high 0 {vdd}
vlow low 0 0
rarm_b high arm_b 100
rwin_b low win_b 100
rcen_b low cen_b 100
rrun high run 100
rpn_a low pn_a 100
rpn_b low pn_b 100

* DAC stand-ins
* Each top plate sees 2.2 pF of MIM to a bottom node driven through 100 ohm,
* about the DAC's reset drivers. A's bottom nodes step apart by the test input.
vbottom_pa source_pa 0 pwl(0 {vcm}
+ 30.725n {vcm} 30.825n {vcm+large/2}
+ 36.975n {vcm+large/2} 37.075n {vcm-small/2}
+ 43.225n {vcm-small/2} 43.325n {vcm+small/2}
+ 49.475n {vcm+small/2} 49.575n {vcm-large/2}
+ 55.725n {vcm-large/2} 55.825n {vcm+large/2})
vbottom_na source_na 0 pwl(0 {vcm}
+ 30.725n {vcm} 30.825n {vcm-large/2}
+ 36.975n {vcm-large/2} 37.075n {vcm+small/2}
+ 43.225n {vcm+small/2} 43.325n {vcm-small/2}
+ 49.475n {vcm-small/2} 49.575n {vcm+large/2}
+ 55.725n {vcm+large/2} 55.825n {vcm-large/2})
rbottom_pa source_pa bottom_pa 100
rbottom_na source_na bottom_na 100
rbottom_pb input bottom_pb 100
rbottom_nb input bottom_nb 100
xplate_pa topp_a bottom_pa cap_cmim w=38.3u l=38.3u
xplate_na topn_a bottom_na cap_cmim w=38.3u l=38.3u
xplate_pb topp_b bottom_pb cap_cmim w=38.3u l=38.3u
xplate_nb topn_b bottom_nb cap_cmim w=38.3u l=38.3u

xcore inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ topp_a topn_a topp_b topn_b dec_a dec_b vdda 0 drytwin_core

* logic inputs on the decisions
xload_an load_a dec_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ap load_a dec_a vdda vdda sg13_lv_pmos w=1u l=0.13u
xload_bn load_b dec_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_bp load_b dec_b vdda vdda sg13_lv_pmos w=1u l=0.13u
cwire_a dec_a 0 5f
cwire_b dec_b 0 5f

.tran 50p 62n uic

.control
save clk dec_a topp_a topn_a vdda
run

let half = v(vdda)[0]/2
let held = v(topp_a) - v(topn_a)

* Decisions against the rising clk edges of cycles 6 to 9 at the core's pin,
* so each time includes the phase drivers' path to the comparator clock.
meas tran t_small_down trig v(clk) val=$&half rise=1 td=39n targ v(dec_a) val=$&half fall=1 td=39n
meas tran t_small_up trig v(clk) val=$&half rise=1 td=45.5n targ v(dec_a) val=$&half rise=1 td=45.5n
meas tran t_large_down trig v(clk) val=$&half rise=1 td=51.5n targ v(dec_a) val=$&half fall=1 td=51.5n
meas tran t_large_up trig v(clk) val=$&half rise=1 td=58n targ v(dec_a) val=$&half rise=1 td=58n

* input on the plates just before the 1 mV edges
meas tran input_down find held at=39.4n
meas tran input_up find held at=45.65n

let t_decision = 1e9 * (t_small_up gt t_small_down ? t_small_up : t_small_down)
let t_decision_10mv = 1e9 * (t_large_up gt t_large_down ? t_large_up : t_large_down)
let input_up_mv = 1e3 * input_up
let input_down_mv = -1e3 * input_down
echo "t_decision_ns = $&t_decision"
echo "t_decision_10mv_ns = $&t_decision_10mv"
echo "input_up_mv = $&input_up_mv"
echo "input_down_mv = $&input_down_mv"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc

.end
