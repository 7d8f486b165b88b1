* drytwin_core: the drawn core, both samplers and comparators and the shared phase drivers
.subckt drytwin_core inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ topp_a topn_a topp_b topn_b dec_a dec_b vdda vss
xphase clk run win_a arm_a win_b arm_b cen_a cen_b
+ sample_a sample_b strike_a strike_b ckc_a ckc_b vdda vss drytwin_phase

xboot_a inp inn topp_a topn_a sample_a strike_a arm_a pn_a vdda vss drytwin_boot
xboot_b inp inn topp_b topn_b sample_b strike_b arm_b pn_b vdda vss drytwin_boot

xcmp_a topp_a topn_a ckc_a dec_a decn_a vdda vss drytwin_cmp
xcmp_b topp_b topn_b ckc_b dec_b decn_b vdda vss drytwin_cmp
.ends drytwin_core
