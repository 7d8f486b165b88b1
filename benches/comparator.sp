drytwin comparator decision time
* The comparator alone keeps gear and the default charge tolerance. Under the
* trap and chgtol 1e-13 of the benches of the top, one offset sample stopped
* with 'timestep too small' at node inp.
.option method=gear chgtol=1e-14

.param tcycle=6.25n
.param tchange=5n
.param small=1m
.param large=10m

vdda vdda 0 {vdd}

* inputs
* The differential input steps early in each reset phase, as the DAC would,
* through -10, +1, -1, +10 and -10 mV, so every measured cycle flips the
* held decision.
vinp srcp 0 pwl(0 {vcm-large/2}
+ {tchange} {vcm-large/2} {tchange+100p} {vcm+small/2}
+ {tcycle+tchange} {vcm+small/2} {tcycle+tchange+100p} {vcm-small/2}
+ {2*tcycle+tchange} {vcm-small/2} {2*tcycle+tchange+100p} {vcm+large/2}
+ {3*tcycle+tchange} {vcm+large/2} {3*tcycle+tchange+100p} {vcm-large/2})
vinn srcn 0 pwl(0 {vcm+large/2}
+ {tchange} {vcm+large/2} {tchange+100p} {vcm-small/2}
+ {tcycle+tchange} {vcm-small/2} {tcycle+tchange+100p} {vcm+small/2}
+ {2*tcycle+tchange} {vcm+small/2} {2*tcycle+tchange+100p} {vcm-large/2}
+ {3*tcycle+tchange} {vcm-large/2} {3*tcycle+tchange+100p} {vcm+large/2})

* DAC top plates
* Each input sees 2.3 pF of MIM, charged through about 100 ohm like the
* sampled top plate and its drivers.
rinp srcp inp 100
rinn srcn inn 100
xtopp inp 0 cap_cmim w=39u l=39u
xtopn inn 0 cap_cmim w=39u l=39u

* clock
* The source drives the comparator clock through one inverter, standing in
* for the AND output of the phase drivers.
vck srcck 0 pulse({vdd} 0 1n 100p 100p 3.025n {tcycle})
rck srcck ckin 50
xckd_n clk ckin 0 0 sg13_lv_nmos w=2u l=0.13u
xckd_p clk ckin vdda vdda sg13_lv_pmos w=4u l=0.13u
cck clk 0 5f

* comparator
xcmp inp inn clk outp outn vdda 0 drytwin_cmp

* logic load
xldp_n ldp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldp_p ldp outp vdda vdda sg13_lv_pmos w=1u l=0.13u
xldn_n ldn outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldn_p ldn outn vdda vdda sg13_lv_pmos w=1u l=0.13u
cwp outp 0 5f
cwn outn 0 5f

.ic v(outp)=0 v(outn)={vdd}

.tran 5p 31n

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(srcp) v(vdda)
run

let half = v(vdda)[0]/2

* decision times
meas tran tp1 trig v(clk) val=$&half rise=1 td=6.25n targ v(outp) val=$&half rise=1 td=6.25n
meas tran tn1 trig v(clk) val=$&half rise=1 td=12.5n targ v(outn) val=$&half rise=1 td=12.5n
meas tran tp10 trig v(clk) val=$&half rise=1 td=18.75n targ v(outp) val=$&half rise=1 td=18.75n
meas tran tn10 trig v(clk) val=$&half rise=1 td=25n targ v(outn) val=$&half rise=1 td=25n

* kickback in the +1 mV cycle
meas tran vexp find v(srcp) at=9n
meas tran kick_max max v(inp) from=7n to=11n
meas tran kick_min min v(inp) from=7n to=11n
meas tran tfall when v(clk)=$&half fall=1 td=6.25n
meas tran vfall find v(inp) at=tfall

let t_decision = 1e9 * (tp1 gt tn1 ? tp1 : tn1)
let t_decision_10mv = 1e9 * (tp10 gt tn10 ? tp10 : tn10)
let kick_up = kick_max - vexp
let kick_down = vexp - kick_min
let kickback = 1e3 * (kick_up gt kick_down ? kick_up : kick_down)
let kickback_fall = 1e6 * abs(vfall - vexp)

echo "t_decision_ns = $&t_decision"
echo "t_decision_10mv_ns = $&t_decision_10mv"
echo "kickback_mv = $&kickback"
echo "kickback_at_fall_uv = $&kickback_fall"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc

.end
