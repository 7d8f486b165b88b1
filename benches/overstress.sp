Drytwin overstress bench: terminal voltages of every sampler device over track and hold
* Both samplers track and hold both ends of the input range with pn 0 and
* pn 1, and each hold sees the input at the other end. The post script finds
* the sampler devices in the netlist of the run and reads their nets from
* overstress.raw. Every node is saved, because ngspice can't save a subtree.
.include $ROOT/spice/drytwin_core.spice
.include $ROOT/spice/drytwin_top.spice

* supplies and references, each reference pin through its bond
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

* Input at the ends of its range, inp at vrefn and inn at vrefp or the
* reverse. Sampling edges fall at 75 + 50 k ns, B first. The input steps
* 11 ns after an edge, so every held value meets the other end of the range.
* A samples high, low, high, low from 125 ns and B low, low, high, low, high
* from 75 ns.
vinp inp_src 0 pwl(0 {vrefn} 86n {vrefn} 86.5n {vrefp}
+ 136n {vrefp} 136.5n {vrefn} 236n {vrefn} 236.5n {vrefp}
+ 336n {vrefp} 336.5n {vrefn} 436n {vrefn} 436.5n {vrefp}
+ 486n {vrefp} 486.5n {vrefn})
vinn inn_src 0 pwl(0 {vrefp} 86n {vrefp} 86.5n {vrefn}
+ 136n {vrefn} 136.5n {vrefp} 236n {vrefp} 236.5n {vrefn}
+ 336n {vrefn} 336.5n {vrefp} 436n {vrefp} 436.5n {vrefn}
+ 486n {vrefn} 486.5n {vrefp})
rsource_p inp_src inp 50
rsource_n inn_src inn 50
cpad_p inp 0 1p
cpad_n inn 0 1p

* 160 MHz bit clock from a 50 ohm source
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50

* Logic stand-ins with 100 ps edges through 200 ohm.
* Both sampling latches power up in either state, so arm is also high until
* the first clk fall and the rising edge at 6.25 ns puts both in hold. The
* boosters then charge before the first track, B's at 46.875 ns and A's at
* 96.875 ns.
vrun run_src 0 {vdd}
vwin_a win_a_src 0 pulse(0 {vdd} 96.875n 100p 100p 12.4n 100n)
varm_a arm_a_src arm_a_reset pulse(0 {vdd} 21.875n 100p 100p 6.15n 100n)
varm_a_reset arm_a_reset 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0)
vwin_b win_b_src 0 pulse(0 {vdd} 46.875n 100p 100p 12.4n 100n)
varm_b arm_b_src arm_b_reset pulse(0 {vdd} 71.875n 100p 100p 6.15n 100n)
varm_b_reset arm_b_reset 0 pwl(0 {vdd} 5.125n {vdd} 5.225n 0)
vpn_a pn_a_src 0 pwl(0 0 296.875n 0 296.975n {vdd})
vpn_b pn_b_src 0 pwl(0 0 346.875n 0 346.975n {vdd})
rrun run_src run 200
rwin_a win_a_src win_a 200
rarm_a arm_a_src arm_a 200
rwin_b win_b_src win_b 200
rarm_b arm_b_src arm_b 200
rpn_a pn_a_src pn_a 200
rpn_b pn_b_src pn_b 200

xtop inp inn clk run win_a arm_a win_b arm_b 0 0 pn_a pn_b
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0  0 0 0 0 0 0 0 0 0
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda 0 drytwin_top

.tran 0.5n 520n uic
.control
run
set filetype=binary
write overstress.raw
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
