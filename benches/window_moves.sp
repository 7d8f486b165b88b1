Drytwin window bench: settling of channel A's MSB moves on both DAC sides
* The top plates hold vcm (no sampler, comparator input and wiring as a
* capacitor each) and the bottom plates start at their reset state. Bit 8
* moves by m1 at 5 ns and back at 25 ns, then by m0 at 45 ns and back at
* 65 ns, each from an ideal source with a 100 ps ramp, as the logic's bridge
* drives it. The post script measures how long each move takes to settle to
* a quarter LSB.

vdda vdda 0 {vdd}

* each reference pin through its bond, as in the converter harness
vrefp_src vrp 0 {vrefp}
vrefn_src vrn 0 {vrefn}
cbypass_p vrp 0 100n
cbypass_n vrn 0 100n
lbond_p vrp bond_p 1n
rbond_p bond_p vrefp 0.5
lbond_n vrn bond_n 1n
rbond_n bond_n vrefn 0.5

* channel A's decoupling and damping switches, copied from drytwin_top
xdecap refn refp refn 0 sg13_lv_nmos w=10u l=2u m=650
xground 0 refp 0 0 sg13_lv_nmos w=10u l=2u m=160
xdamp_p vrefp 0 refp vdda sg13_lv_pmos w=10u l=0.13u m=70
xdamp_n vrefn vdda refn 0 sg13_lv_nmos w=10u l=0.13u m=21

* Top-plate load beside the DAC: 39 fF of switch junctions and comparator
* input and 14 fF of the drawn core's wiring. 1 Gohm to vcm gives the
* floating plates their operating point and leaks 2 uV in the run.
vcm cm 0 {vcm}
ctop_p topp 0 53f
ctop_n topn 0 53f
rhold_p topp cm 1g
rhold_n topn cm 1g

* moves of bit 8
vm1 m1_8 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vm0 m0_8 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)

* m1 lowers topp and raises topn
xdac_p topp 0 0 0 0 0 0 0 0 m1_8 0 0 0 0 0 0 0 0 m0_8 refp refn vdda 0 drytwin_dac
xdac_n topn 0 0 0 0 0 0 0 0 m0_8 0 0 0 0 0 0 0 0 m1_8 refp refn vdda 0 drytwin_dac

.tran 0.1n 85n 0 10p
.control
save topp topn m1_8 m0_8
run
let top = v(topp) - v(topn)
set wr_singlescale
set wr_vecnames
wrdata window_moves.txt top m1_8 m0_8
let points = length(time)
echo "time_points = $&points"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
