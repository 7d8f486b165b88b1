Drytwin window bench: arm against the sampling edge, early and late
* The drawn core alone, its top plates loaded by the DAC's capacitance. Each
* channel takes a sample every eight cycles, B four cycles after A: win for
* one cycle from the falling clk edge 21.9 ns ahead of the sampling edge, arm
* from the falling edge just before it. Every logic input comes from an ideal
* source with a 100 ps ramp, as from the logic's bridge, and each sample moves
* arm's edges by its own offset from the falling edge at the clk pin. A takes
* the early offsets and two late ones, B the other late ones, and 0.05 ns is
* each channel's reference. The input ramps through every sampling edge at
* 0.25 V/ns, so the held value gives the sampling instant, as in the skew
* bench.
.include $ROOT/spice/drytwin_core.spice

.param period=6.25n
* half-supply crossings of the bench clock, and a 100 ps ramp about an instant
.func rise(k) {k*period + 50p}
.func fall(k) {k*period + 3.175n}
.func on(t) {t - 50p}
.func off(t) {t + 50p}

* arm offsets; A samples at rise(8 + 8k), B at rise(12 + 8k)
.param arm_a0=-0.225n arm_a1=-0.20n arm_a2=-0.15n arm_a3=0.05n arm_a4=0.5n arm_a5=0.8n
.param arm_b0=0.05n arm_b1=1.0n arm_b2=1.2n arm_b3=1.5n arm_b4=1.8n arm_b5=2.2n
.param win=0.5n

vdda vdda 0 {vdd}

* differential ramps through each sampling edge, from 50 ohm into the pads
vcm cm 0 {vcm}
vramp_p ramp_p cm pwl(0 0
+ {rise(8)-9n} 0 {rise(8)-6n} -0.375 {rise(8)-3n} -0.375 {rise(8)+1n} 0.125 {rise(8)+4n} 0.125 {rise(8)+7n} 0
+ {rise(12)-9n} 0 {rise(12)-6n} -0.375 {rise(12)-3n} -0.375 {rise(12)+1n} 0.125 {rise(12)+4n} 0.125 {rise(12)+7n} 0
+ {rise(16)-9n} 0 {rise(16)-6n} -0.375 {rise(16)-3n} -0.375 {rise(16)+1n} 0.125 {rise(16)+4n} 0.125 {rise(16)+7n} 0
+ {rise(20)-9n} 0 {rise(20)-6n} -0.375 {rise(20)-3n} -0.375 {rise(20)+1n} 0.125 {rise(20)+4n} 0.125 {rise(20)+7n} 0
+ {rise(24)-9n} 0 {rise(24)-6n} -0.375 {rise(24)-3n} -0.375 {rise(24)+1n} 0.125 {rise(24)+4n} 0.125 {rise(24)+7n} 0
+ {rise(28)-9n} 0 {rise(28)-6n} -0.375 {rise(28)-3n} -0.375 {rise(28)+1n} 0.125 {rise(28)+4n} 0.125 {rise(28)+7n} 0
+ {rise(32)-9n} 0 {rise(32)-6n} -0.375 {rise(32)-3n} -0.375 {rise(32)+1n} 0.125 {rise(32)+4n} 0.125 {rise(32)+7n} 0
+ {rise(36)-9n} 0 {rise(36)-6n} -0.375 {rise(36)-3n} -0.375 {rise(36)+1n} 0.125 {rise(36)+4n} 0.125 {rise(36)+7n} 0
+ {rise(40)-9n} 0 {rise(40)-6n} -0.375 {rise(40)-3n} -0.375 {rise(40)+1n} 0.125 {rise(40)+4n} 0.125 {rise(40)+7n} 0
+ {rise(44)-9n} 0 {rise(44)-6n} -0.375 {rise(44)-3n} -0.375 {rise(44)+1n} 0.125 {rise(44)+4n} 0.125 {rise(44)+7n} 0
+ {rise(48)-9n} 0 {rise(48)-6n} -0.375 {rise(48)-3n} -0.375 {rise(48)+1n} 0.125 {rise(48)+4n} 0.125 {rise(48)+7n} 0
+ {rise(52)-9n} 0 {rise(52)-6n} -0.375 {rise(52)-3n} -0.375 {rise(52)+1n} 0.125 {rise(52)+4n} 0.125 {rise(52)+7n} 0)
vramp_n ramp_n cm pwl(0 0
+ {rise(8)-9n} 0 {rise(8)-6n} 0.375 {rise(8)-3n} 0.375 {rise(8)+1n} -0.125 {rise(8)+4n} -0.125 {rise(8)+7n} 0
+ {rise(12)-9n} 0 {rise(12)-6n} 0.375 {rise(12)-3n} 0.375 {rise(12)+1n} -0.125 {rise(12)+4n} -0.125 {rise(12)+7n} 0
+ {rise(16)-9n} 0 {rise(16)-6n} 0.375 {rise(16)-3n} 0.375 {rise(16)+1n} -0.125 {rise(16)+4n} -0.125 {rise(16)+7n} 0
+ {rise(20)-9n} 0 {rise(20)-6n} 0.375 {rise(20)-3n} 0.375 {rise(20)+1n} -0.125 {rise(20)+4n} -0.125 {rise(20)+7n} 0
+ {rise(24)-9n} 0 {rise(24)-6n} 0.375 {rise(24)-3n} 0.375 {rise(24)+1n} -0.125 {rise(24)+4n} -0.125 {rise(24)+7n} 0
+ {rise(28)-9n} 0 {rise(28)-6n} 0.375 {rise(28)-3n} 0.375 {rise(28)+1n} -0.125 {rise(28)+4n} -0.125 {rise(28)+7n} 0
+ {rise(32)-9n} 0 {rise(32)-6n} 0.375 {rise(32)-3n} 0.375 {rise(32)+1n} -0.125 {rise(32)+4n} -0.125 {rise(32)+7n} 0
+ {rise(36)-9n} 0 {rise(36)-6n} 0.375 {rise(36)-3n} 0.375 {rise(36)+1n} -0.125 {rise(36)+4n} -0.125 {rise(36)+7n} 0
+ {rise(40)-9n} 0 {rise(40)-6n} 0.375 {rise(40)-3n} 0.375 {rise(40)+1n} -0.125 {rise(40)+4n} -0.125 {rise(40)+7n} 0
+ {rise(44)-9n} 0 {rise(44)-6n} 0.375 {rise(44)-3n} 0.375 {rise(44)+1n} -0.125 {rise(44)+4n} -0.125 {rise(44)+7n} 0
+ {rise(48)-9n} 0 {rise(48)-6n} 0.375 {rise(48)-3n} 0.375 {rise(48)+1n} -0.125 {rise(48)+4n} -0.125 {rise(48)+7n} 0
+ {rise(52)-9n} 0 {rise(52)-6n} 0.375 {rise(52)-3n} 0.375 {rise(52)+1n} -0.125 {rise(52)+4n} -0.125 {rise(52)+7n} 0)
rsource_p ramp_p inp 50
rsource_n ramp_n inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from 50 ohm, first rising edge at 0
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Both sampling latches power up in either state, so arm is also high until
* after the first clk fall and the rising edge at 0 puts both in hold.
vwin_a win_a 0 pwl(0 0
+ {on(fall(4)+win)} 0 {off(fall(4)+win)} {vdd} {on(fall(5)+win)} {vdd} {off(fall(5)+win)} 0
+ {on(fall(12)+win)} 0 {off(fall(12)+win)} {vdd} {on(fall(13)+win)} {vdd} {off(fall(13)+win)} 0
+ {on(fall(20)+win)} 0 {off(fall(20)+win)} {vdd} {on(fall(21)+win)} {vdd} {off(fall(21)+win)} 0
+ {on(fall(28)+win)} 0 {off(fall(28)+win)} {vdd} {on(fall(29)+win)} {vdd} {off(fall(29)+win)} 0
+ {on(fall(36)+win)} 0 {off(fall(36)+win)} {vdd} {on(fall(37)+win)} {vdd} {off(fall(37)+win)} 0
+ {on(fall(44)+win)} 0 {off(fall(44)+win)} {vdd} {on(fall(45)+win)} {vdd} {off(fall(45)+win)} 0)
varm_a arm_a 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0
+ {on(fall(7)+arm_a0)} 0 {off(fall(7)+arm_a0)} {vdd} {on(fall(8)+arm_a0)} {vdd} {off(fall(8)+arm_a0)} 0
+ {on(fall(15)+arm_a1)} 0 {off(fall(15)+arm_a1)} {vdd} {on(fall(16)+arm_a1)} {vdd} {off(fall(16)+arm_a1)} 0
+ {on(fall(23)+arm_a2)} 0 {off(fall(23)+arm_a2)} {vdd} {on(fall(24)+arm_a2)} {vdd} {off(fall(24)+arm_a2)} 0
+ {on(fall(31)+arm_a3)} 0 {off(fall(31)+arm_a3)} {vdd} {on(fall(32)+arm_a3)} {vdd} {off(fall(32)+arm_a3)} 0
+ {on(fall(39)+arm_a4)} 0 {off(fall(39)+arm_a4)} {vdd} {on(fall(40)+arm_a4)} {vdd} {off(fall(40)+arm_a4)} 0
+ {on(fall(47)+arm_a5)} 0 {off(fall(47)+arm_a5)} {vdd} {on(fall(48)+arm_a5)} {vdd} {off(fall(48)+arm_a5)} 0)
vwin_b win_b 0 pwl(0 0
+ {on(fall(8)+win)} 0 {off(fall(8)+win)} {vdd} {on(fall(9)+win)} {vdd} {off(fall(9)+win)} 0
+ {on(fall(16)+win)} 0 {off(fall(16)+win)} {vdd} {on(fall(17)+win)} {vdd} {off(fall(17)+win)} 0
+ {on(fall(24)+win)} 0 {off(fall(24)+win)} {vdd} {on(fall(25)+win)} {vdd} {off(fall(25)+win)} 0
+ {on(fall(32)+win)} 0 {off(fall(32)+win)} {vdd} {on(fall(33)+win)} {vdd} {off(fall(33)+win)} 0
+ {on(fall(40)+win)} 0 {off(fall(40)+win)} {vdd} {on(fall(41)+win)} {vdd} {off(fall(41)+win)} 0
+ {on(fall(48)+win)} 0 {off(fall(48)+win)} {vdd} {on(fall(49)+win)} {vdd} {off(fall(49)+win)} 0)
varm_b arm_b 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0
+ {on(fall(11)+arm_b0)} 0 {off(fall(11)+arm_b0)} {vdd} {on(fall(12)+arm_b0)} {vdd} {off(fall(12)+arm_b0)} 0
+ {on(fall(19)+arm_b1)} 0 {off(fall(19)+arm_b1)} {vdd} {on(fall(20)+arm_b1)} {vdd} {off(fall(20)+arm_b1)} 0
+ {on(fall(27)+arm_b2)} 0 {off(fall(27)+arm_b2)} {vdd} {on(fall(28)+arm_b2)} {vdd} {off(fall(28)+arm_b2)} 0
+ {on(fall(35)+arm_b3)} 0 {off(fall(35)+arm_b3)} {vdd} {on(fall(36)+arm_b3)} {vdd} {off(fall(36)+arm_b3)} 0
+ {on(fall(43)+arm_b4)} 0 {off(fall(43)+arm_b4)} {vdd} {on(fall(44)+arm_b4)} {vdd} {off(fall(44)+arm_b4)} 0
+ {on(fall(51)+arm_b5)} 0 {off(fall(51)+arm_b5)} {vdd} {on(fall(52)+arm_b5)} {vdd} {off(fall(52)+arm_b5)} 0)

* run high, comparators idle, straight pairs
vrun run 0 {vdd}
vlow low 0 0
rcen_a low cen_a 1
rcen_b low cen_b 1
rpn_a low pn_a 1
rpn_b low pn_b 1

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

.tran 0.1n 333n uic
.control
save clk arm_a arm_b win_a win_b inp inn topp_a topn_a topp_b topn_b xcore.sample_a xcore.sample_b
run
let input = v(inp) - v(inn)
let held_a = v(topp_a) - v(topn_a)
let held_b = v(topp_b) - v(topn_b)
let sample_a = v(xcore.sample_a)
let sample_b = v(xcore.sample_b)
set wr_singlescale
set wr_vecnames
wrdata window_arm.txt clk arm_a arm_b win_a win_b sample_a sample_b input held_a held_b
let points = length(time)
echo "time_points = $&points"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
