Drytwin window bench: comparator clock enables and run, early and late
* The drawn core alone, its top plates loaded by the DAC's capacitance. Both
* channels take one sample of a 10 mV input and then hold it. Each then runs
* a comparator window every four cycles, cen high for two cycles from a
* falling clk edge, so each window should pass exactly two whole clk pulses to
* ckc. Every logic input comes from an ideal source with a 100 ps ramp, as
* from the logic's bridge, and each window moves cen's edges by its own offset
* from the falling edge at the clk pin: A takes the early offsets, B the late
* ones. Then run drops for two cycles three times, with both channels idle,
* at offsets inside the low half of the clock and one beyond it.
.include $ROOT/spice/drytwin_core.spice

.param period=6.25n
* half-supply crossings of the bench clock, and a 100 ps ramp about an instant
.func rise(k) {k*period + 50p}
.func fall(k) {k*period + 3.175n}
.func on(t) {t - 50p}
.func off(t) {t + 50p}

* cen windows of A from fall(4 + 4k), of B from fall(6 + 4k); run drops from fall(36 + 4k)
.param cen_a0=-0.15n cen_a1=-0.12n cen_a2=-0.10n cen_a3=-0.075n cen_a4=-0.05n cen_a5=-0.03n cen_a6=0.05n
.param cen_b0=0.05n cen_b1=2.5n cen_b2=2.8n cen_b3=2.9n cen_b4=3.0n cen_b5=3.1n cen_b6=3.2n
.param run0=0 run1=2.5n run2=3.3n

vdda vdda 0 {vdd}

* 10 mV input, through 50 ohm and the pads
vcm cm 0 {vcm}
vin_p in_p cm 5m
vin_n in_n cm -5m
rsource_p in_p inp 50
rsource_n in_n inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from 50 ohm, first rising edge at 0
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* One sample each at rise(4): arm is high until after the first clk fall, so
* the rising edge at 0 puts both latches in hold, and win sets them again.
vwin win 0 pwl(0 0 {on(fall(1))} 0 {off(fall(1))} {vdd} {on(fall(2))} {vdd} {off(fall(2))} 0)
varm arm 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0
+ {on(fall(3))} 0 {off(fall(3))} {vdd} {on(fall(4))} {vdd} {off(fall(4))} 0)

vcen_a cen_a 0 pwl(0 0
+ {on(fall(4)+cen_a0)} 0 {off(fall(4)+cen_a0)} {vdd} {on(fall(6)+cen_a0)} {vdd} {off(fall(6)+cen_a0)} 0
+ {on(fall(8)+cen_a1)} 0 {off(fall(8)+cen_a1)} {vdd} {on(fall(10)+cen_a1)} {vdd} {off(fall(10)+cen_a1)} 0
+ {on(fall(12)+cen_a2)} 0 {off(fall(12)+cen_a2)} {vdd} {on(fall(14)+cen_a2)} {vdd} {off(fall(14)+cen_a2)} 0
+ {on(fall(16)+cen_a3)} 0 {off(fall(16)+cen_a3)} {vdd} {on(fall(18)+cen_a3)} {vdd} {off(fall(18)+cen_a3)} 0
+ {on(fall(20)+cen_a4)} 0 {off(fall(20)+cen_a4)} {vdd} {on(fall(22)+cen_a4)} {vdd} {off(fall(22)+cen_a4)} 0
+ {on(fall(24)+cen_a5)} 0 {off(fall(24)+cen_a5)} {vdd} {on(fall(26)+cen_a5)} {vdd} {off(fall(26)+cen_a5)} 0
+ {on(fall(28)+cen_a6)} 0 {off(fall(28)+cen_a6)} {vdd} {on(fall(30)+cen_a6)} {vdd} {off(fall(30)+cen_a6)} 0)
vcen_b cen_b 0 pwl(0 0
+ {on(fall(6)+cen_b0)} 0 {off(fall(6)+cen_b0)} {vdd} {on(fall(8)+cen_b0)} {vdd} {off(fall(8)+cen_b0)} 0
+ {on(fall(10)+cen_b1)} 0 {off(fall(10)+cen_b1)} {vdd} {on(fall(12)+cen_b1)} {vdd} {off(fall(12)+cen_b1)} 0
+ {on(fall(14)+cen_b2)} 0 {off(fall(14)+cen_b2)} {vdd} {on(fall(16)+cen_b2)} {vdd} {off(fall(16)+cen_b2)} 0
+ {on(fall(18)+cen_b3)} 0 {off(fall(18)+cen_b3)} {vdd} {on(fall(20)+cen_b3)} {vdd} {off(fall(20)+cen_b3)} 0
+ {on(fall(22)+cen_b4)} 0 {off(fall(22)+cen_b4)} {vdd} {on(fall(24)+cen_b4)} {vdd} {off(fall(24)+cen_b4)} 0
+ {on(fall(26)+cen_b5)} 0 {off(fall(26)+cen_b5)} {vdd} {on(fall(28)+cen_b5)} {vdd} {off(fall(28)+cen_b5)} 0
+ {on(fall(30)+cen_b6)} 0 {off(fall(30)+cen_b6)} {vdd} {on(fall(32)+cen_b6)} {vdd} {off(fall(32)+cen_b6)} 0)
vrun run 0 pwl(0 {vdd}
+ {on(fall(36)+run0)} {vdd} {off(fall(36)+run0)} 0 {on(fall(38)+run0)} 0 {off(fall(38)+run0)} {vdd}
+ {on(fall(40)+run1)} {vdd} {off(fall(40)+run1)} 0 {on(fall(42)+run1)} 0 {off(fall(42)+run1)} {vdd}
+ {on(fall(44)+run2)} {vdd} {off(fall(44)+run2)} 0 {on(fall(46)+run2)} 0 {off(fall(46)+run2)} {vdd})

* straight pairs
vlow pn 0 0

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

xcore inp inn clk run win arm win arm cen_a cen_b pn pn
+ topp_a topn_a topp_b topn_b dec_a dec_b vdda 0 drytwin_core

* logic inputs on the decisions
xload_an load_a dec_a 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_ap load_a dec_a vdda vdda sg13_lv_pmos w=1u l=0.13u
xload_bn load_b dec_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
xload_bp load_b dec_b vdda vdda sg13_lv_pmos w=1u l=0.13u

.tran 0.1n 294n uic
.control
save clk run cen_a cen_b xcore.ckc_a xcore.ckc_b xcore.xphase_clk_int xcore.sample_a xcore.sample_b
+ xcore.strike_a xcore.strike_b
run
let ckc_a = v(xcore.ckc_a)
let ckc_b = v(xcore.ckc_b)
let clk_int = v(xcore.xphase_clk_int)
let sample_a = v(xcore.sample_a)
let sample_b = v(xcore.sample_b)
let strike_a = v(xcore.strike_a)
let strike_b = v(xcore.strike_b)
set wr_singlescale
set wr_vecnames
wrdata window_clock.txt clk run cen_a cen_b ckc_a ckc_b clk_int sample_a sample_b strike_a strike_b
let points = length(time)
echo "time_points = $&points"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
