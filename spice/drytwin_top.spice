* drytwin_top: core, four DAC sides and each channel's reference decoupling
.subckt drytwin_top inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ dec_a dec_b vrefp_a vrefn_a vrefp_b vrefn_b vdda vss
xcore inp inn clk run win_a arm_a win_b arm_b cen_a cen_b pn_a pn_b
+ topp_a topn_a topp_b topn_b dec_a dec_b vdda vss drytwin_core

* m1 lowers topp and raises topn
xdac_pa topp_a m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8 vrefp_a vrefn_a vdda vss drytwin_dac
xdac_na topn_a m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8 vrefp_a vrefn_a vdda vss drytwin_dac
xdac_pb topp_b m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8 vrefp_b vrefn_b vdda vss drytwin_dac
xdac_nb topn_b m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8 vrefp_b vrefn_b vdda vss drytwin_dac

* About 200 pF a channel of thin-oxide NMOS (gate on vrefp), under the DAC plates.
* L = 2 um keeps the channel's series resistance near 1 ohm in all.
xdecap_a vrefn_a vrefp_a vrefn_a vss sg13_lv_nmos w=10u l=2u m=650
xdecap_b vrefn_b vrefp_b vrefn_b vss sg13_lv_nmos w=10u l=2u m=650

* A further 40 pF from vrefp to vss damps the common mode of the two reference
* pins, which otherwise rings on the bonds near 1.6 GHz; vrefn follows through
* the 200 pF above.
xground_a vss vrefp_a vss vss sg13_lv_nmos w=10u l=2u m=160
xground_b vss vrefp_b vss vss sg13_lv_nmos w=10u l=2u m=160
.ends drytwin_top
