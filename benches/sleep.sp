Drytwin sleep bench: supply and reference current in power-down, from a transient
* The bench clock keeps running while run is low, as it does on the sensor chip.
* Every logic input sits at its sleep level: run, win, arm, cen and all DAC moves low.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice

vdda vdda 0 {vdd}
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

vcm cm 0 {vcm}
rsource_p cm inp 50
rsource_n cm inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

xtop inp inn clk 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top

.tran 1n 300n uic
.control
save vdda#branch vrefp_a_src#branch vrefn_a_src#branch vrefp_b_src#branch vrefn_b_src#branch
run
* current delivered by each source; a reference that sinks current adds nothing
meas tran vdda_idle avg i(vdda) from=200n to=300n
meas tran vrefp_a_idle avg i(vrefp_a_src) from=200n to=300n
meas tran vrefn_a_idle avg i(vrefn_a_src) from=200n to=300n
meas tran vrefp_b_idle avg i(vrefp_b_src) from=200n to=300n
meas tran vrefn_b_idle avg i(vrefn_b_src) from=200n to=300n
let delivered = -vector(5)
let delivered[0] = -vdda_idle
let delivered[1] = -vrefp_a_idle
let delivered[2] = -vrefn_a_idle
let delivered[3] = -vrefp_b_idle
let delivered[4] = -vrefn_b_idle
let idle_current_ua = 5 * mean((delivered + abs(delivered)) / 2) * 1e6
let vdda_current_ua = -vdda_idle * 1e6
let reference_current_ua = -(vrefp_a_idle + vrefp_b_idle) * 1e6
echo "idle_current_ua = $&idle_current_ua"
echo "vdda_current_ua = $&vdda_current_ua"
echo "reference_current_ua = $&reference_current_ua"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
