Drytwin model bench: transistor DC codes of both channels at stepped levels
* The model command includes the corner's header and netlist ahead of this
* deck and sets level1 to level8. A samples every 100 ns from 50 ns and B
* 50 ns after A. Each channel's first code, taken at 0 V, is dropped (the
* power-up bench judges the first codes). The next four samples of each
* channel take the levels in turn (A level1, B level2, A level3 and so on),
* and the input steps halfway between samples. After reset the logic's pn
* gives each channel two of these samples with pn 0 and two with pn 1; the
* command checks it.
.include $ROOT/spice/drytwin_top.spice
.include $ROOT/benches/converter_harness.spice

vcm cm 0 {vcm}
vlevel_p inp_src cm pwl(0 0 125n 0 126n {level1/2} 175n {level1/2} 176n {level2/2}
+ 225n {level2/2} 226n {level3/2} 275n {level3/2} 276n {level4/2} 325n {level4/2} 326n {level5/2}
+ 375n {level5/2} 376n {level6/2} 425n {level6/2} 426n {level7/2} 475n {level7/2} 476n {level8/2})
vlevel_n inn_src cm pwl(0 0 125n 0 126n {-level1/2} 175n {-level1/2} 176n {-level2/2}
+ 225n {-level2/2} 226n {-level3/2} 275n {-level3/2} 276n {-level4/2} 325n {-level4/2} 326n {-level5/2}
+ 375n {-level5/2} 376n {-level6/2} 425n {-level6/2} 426n {-level7/2} 475n {-level7/2} 476n {-level8/2})

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vsleep sleep 0 0

.tran 0.78125n 583n uic
.control
* ngspice cuts trtol to 1 once XSPICE devices are present; keep the analog default
set xtrtol=7
save win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 xtop.refp_a xtop.refn_a xtop.refp_b xtop.refn_b
run
let refp_a = v(xtop.refp_a)
let refn_a = v(xtop.refn_a)
let refp_b = v(xtop.refp_b)
let refn_b = v(xtop.refn_b)
linearize win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 refp_a refn_a refp_b refn_b
set wr_singlescale
set wr_vecnames
wrdata codes_capture.txt win_a arm_a win_b arm_b cen_a cen_b dout_valid dout_ch dout_pn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 refp_a refn_a refp_b refn_b
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc
.end
