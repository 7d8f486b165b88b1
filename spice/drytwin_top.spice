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
+ m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8 refp_a refn_a vdda vss drytwin_dac
xdac_na topn_a m0_a0 m0_a1 m0_a2 m0_a3 m0_a4 m0_a5 m0_a6 m0_a7 m0_a8
+ m1_a0 m1_a1 m1_a2 m1_a3 m1_a4 m1_a5 m1_a6 m1_a7 m1_a8 refp_a refn_a vdda vss drytwin_dac
xdac_pb topp_b m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8
+ m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8 refp_b refn_b vdda vss drytwin_dac
xdac_nb topn_b m0_b0 m0_b1 m0_b2 m0_b3 m0_b4 m0_b5 m0_b6 m0_b7 m0_b8
+ m1_b0 m1_b1 m1_b2 m1_b3 m1_b4 m1_b5 m1_b6 m1_b7 m1_b8 refp_b refn_b vdda vss drytwin_dac

* About 200 pF a channel of thin-oxide NMOS (gate on refp), under the DAC plates.
xdecap_a refn_a refp_a refn_a vss sg13_lv_nmos w=10u l=2u m=650
xdecap_b refn_b refp_b refn_b vss sg13_lv_nmos w=10u l=2u m=650

* A further 40 pF from refp to vss damps the common mode of the two reference
* nodes; refn follows through the 200 pF above.
xground_a vss refp_a vss vss sg13_lv_nmos w=10u l=2u m=160
xground_b vss refp_b vss vss sg13_lv_nmos w=10u l=2u m=160

* Damping of the bond resonance. With a 1 nH bond on each pin the decoupling
* rings near 360 MHz, and each DAC move left about half its kick at the next
* decision. About 4 ohm in each pin makes the loop overdamped, so the
* decoupling recharges with a time constant near 2 ns. The kit's resistors are
* not among Drytwin's devices, so each is a MOS switch held on, a PMOS on the
* vrefp pins and an NMOS on the vrefn pins, each with about 1 V of gate drive.
* They measure 4.0 and 3.9 ohm at typical, 4.4 and 5.8 at slow and 3.4 and
* 3.6 at fast. The average reference current drops a little across them, a
* gain error of the channel that the background gain matching takes out.
xdamp_pa vrefp_a vss refp_a vdda sg13_lv_pmos w=10u l=0.13u m=70
xdamp_na vrefn_a vdda refn_a vss sg13_lv_nmos w=10u l=0.13u m=21
xdamp_pb vrefp_b vss refp_b vdda sg13_lv_pmos w=10u l=0.13u m=70
xdamp_nb vrefn_b vdda refn_b vss sg13_lv_nmos w=10u l=0.13u m=21
.ends drytwin_top
