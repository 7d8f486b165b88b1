Drytwin window bench: win and pn against the track
* The drawn core alone, its top plates loaded by the DAC's capacitance. Each
* channel takes a sample every eight cycles, B four cycles after A: win for
* one cycle from the falling clk edge 21.9 ns ahead of the sampling edge, arm
* from the falling edge just before it, both from ideal sources with 100 ps
* ramps, as from the logic's bridge. A tracks a full-scale step, 1.4 V
* differential, with win at the early and at the late edge of its window. B
* moves pn at its own late edge, one falling edge ahead of win at its early
* edge, and then as if pn changed with win, up to 2 ns after it.
.include $ROOT/spice/drytwin_core.spice

.param period=6.25n
* half-supply crossings of the bench clock, and a 100 ps ramp about an instant
.func rise(k) {k*period + 50p}
.func fall(k) {k*period + 3.175n}
.func on(t) {t - 50p}
.func off(t) {t + 50p}

* A samples at rise(8 + 8k), its first sample only setting up the step for the next
.param win_a0=0 win_a1=0 win_a2=0 win_a3=2n win_a4=2n
* B samples at rise(12 + 8k); its win and pn offsets
.param win_b0=0 win_b1=0 win_b2=0 win_b3=0 win_b4=0
.param pn_b0=2n pn_b1=2n pn_b2=0.5n pn_b3=1n pn_b4=2n
.param arm=0.5n

vdda vdda 0 {vdd}

* A's input, stepped 2 ns after each of A's sampling edges, from 50 ohm into the pads
vcm cm 0 {vcm}
vstep_p in_p cm pwl(0 0
+ {rise(0)+2n} 0 {rise(0)+2.1n} -0.35
+ {rise(8)+2n} -0.35 {rise(8)+2.1n} 0.35
+ {rise(16)+2n} 0.35 {rise(16)+2.1n} -0.35
+ {rise(24)+2n} -0.35 {rise(24)+2.1n} 0.35
+ {rise(32)+2n} 0.35 {rise(32)+2.1n} -0.35)
estep_n in_n cm in_p cm -1
rsource_p in_p inp 50
rsource_n in_n inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from 50 ohm, first rising edge at 0
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Both sampling latches power up in either state, so arm is also high until
* after the first clk fall and the rising edge at 0 puts both in hold.
vwin_a win_a 0 pwl(0 0
+ {on(fall(4)+win_a0)} 0 {off(fall(4)+win_a0)} {vdd} {on(fall(5)+win_a0)} {vdd} {off(fall(5)+win_a0)} 0
+ {on(fall(12)+win_a1)} 0 {off(fall(12)+win_a1)} {vdd} {on(fall(13)+win_a1)} {vdd} {off(fall(13)+win_a1)} 0
+ {on(fall(20)+win_a2)} 0 {off(fall(20)+win_a2)} {vdd} {on(fall(21)+win_a2)} {vdd} {off(fall(21)+win_a2)} 0
+ {on(fall(28)+win_a3)} 0 {off(fall(28)+win_a3)} {vdd} {on(fall(29)+win_a3)} {vdd} {off(fall(29)+win_a3)} 0
+ {on(fall(36)+win_a4)} 0 {off(fall(36)+win_a4)} {vdd} {on(fall(37)+win_a4)} {vdd} {off(fall(37)+win_a4)} 0)
varm_a arm_a 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0
+ {on(fall(7)+arm)} 0 {off(fall(7)+arm)} {vdd} {on(fall(8)+arm)} {vdd} {off(fall(8)+arm)} 0
+ {on(fall(15)+arm)} 0 {off(fall(15)+arm)} {vdd} {on(fall(16)+arm)} {vdd} {off(fall(16)+arm)} 0
+ {on(fall(23)+arm)} 0 {off(fall(23)+arm)} {vdd} {on(fall(24)+arm)} {vdd} {off(fall(24)+arm)} 0
+ {on(fall(31)+arm)} 0 {off(fall(31)+arm)} {vdd} {on(fall(32)+arm)} {vdd} {off(fall(32)+arm)} 0
+ {on(fall(39)+arm)} 0 {off(fall(39)+arm)} {vdd} {on(fall(40)+arm)} {vdd} {off(fall(40)+arm)} 0)
vwin_b win_b 0 pwl(0 0
+ {on(fall(8)+win_b0)} 0 {off(fall(8)+win_b0)} {vdd} {on(fall(9)+win_b0)} {vdd} {off(fall(9)+win_b0)} 0
+ {on(fall(16)+win_b1)} 0 {off(fall(16)+win_b1)} {vdd} {on(fall(17)+win_b1)} {vdd} {off(fall(17)+win_b1)} 0
+ {on(fall(24)+win_b2)} 0 {off(fall(24)+win_b2)} {vdd} {on(fall(25)+win_b2)} {vdd} {off(fall(25)+win_b2)} 0
+ {on(fall(32)+win_b3)} 0 {off(fall(32)+win_b3)} {vdd} {on(fall(33)+win_b3)} {vdd} {off(fall(33)+win_b3)} 0
+ {on(fall(40)+win_b4)} 0 {off(fall(40)+win_b4)} {vdd} {on(fall(41)+win_b4)} {vdd} {off(fall(41)+win_b4)} 0)
varm_b arm_b 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0
+ {on(fall(11)+arm)} 0 {off(fall(11)+arm)} {vdd} {on(fall(12)+arm)} {vdd} {off(fall(12)+arm)} 0
+ {on(fall(19)+arm)} 0 {off(fall(19)+arm)} {vdd} {on(fall(20)+arm)} {vdd} {off(fall(20)+arm)} 0
+ {on(fall(27)+arm)} 0 {off(fall(27)+arm)} {vdd} {on(fall(28)+arm)} {vdd} {off(fall(28)+arm)} 0
+ {on(fall(35)+arm)} 0 {off(fall(35)+arm)} {vdd} {on(fall(36)+arm)} {vdd} {off(fall(36)+arm)} 0
+ {on(fall(43)+arm)} 0 {off(fall(43)+arm)} {vdd} {on(fall(44)+arm)} {vdd} {off(fall(44)+arm)} 0)

* B's pn: to 1 and back 2 ns after the falling edge ahead of win, then as if
* it changed with win, 0.5, 1 and 2 ns after it
vpn_b pn_b 0 pwl(0 0
+ {on(fall(7)+pn_b0)} 0 {off(fall(7)+pn_b0)} {vdd}
+ {on(fall(15)+pn_b1)} {vdd} {off(fall(15)+pn_b1)} 0
+ {on(fall(24)+pn_b2)} 0 {off(fall(24)+pn_b2)} {vdd}
+ {on(fall(32)+pn_b3)} {vdd} {off(fall(32)+pn_b3)} 0
+ {on(fall(40)+pn_b4)} 0 {off(fall(40)+pn_b4)} {vdd})

* run high, comparators idle, A on its straight pair
vrun run 0 {vdd}
vlow low 0 0
rcen_a low cen_a 1
rcen_b low cen_b 1
rpn_a low pn_a 1

* DAC stand-ins: 2.2 pF of MIM from each top plate to vcm through 100 ohm,
* about the reset drivers
rbottom_pa cm bottom_pa 100
rbottom_na cm bottom_na 100
rbottom_pb cm bottom_pb 100
rbottom_nb cm bottom_nb 100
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

.tran 0.1n 281n uic
.control
save clk win_a arm_a win_b pn_b in_p in_n topp_a topn_a
+ xcore.xboot_b_xleg_p_gate_s xcore.xboot_b_xleg_p_gate_x xcore.xboot_b_xleg_n_gate_s xcore.xboot_b_xleg_n_gate_x
run
let source = v(in_p) - v(in_n)
let held_a = v(topp_a) - v(topn_a)
let gate_sp = v(xcore.xboot_b_xleg_p_gate_s)
let gate_xp = v(xcore.xboot_b_xleg_p_gate_x)
let gate_sn = v(xcore.xboot_b_xleg_n_gate_s)
let gate_xn = v(xcore.xboot_b_xleg_n_gate_x)
set wr_singlescale
set wr_vecnames
wrdata window_track.txt clk win_a arm_a win_b pn_b source held_a gate_sp gate_xp gate_sn gate_xn
let points = length(time)
echo "time_points = $&points"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
