* drytwin_dac: one side of one channel's split binary capacitor DAC

* A half's plates as one cap_cmim strip with the area and the perimeter of its
* separate 1.15 um plates (MIM.a and MIM.f need 1.3 um2), so the perimeter term
* stays in and the kit's mismatch, which scales as 1/sqrt(area), draws the sigma
* of the separate plates. A square of the same area would be 8% light. The
* strip is for the schematic only; a drawn DAC keeps unit plates.
.subckt drytwin_dac_plates top bottom plates=1
.param semi={2*plates*1.15u}
.param area={plates*1.15u*1.15u}
.param root={sqrt(max(semi*semi - 4*area, 0))}
xc top bottom cap_cmim w={(semi - root)/2} l={(semi + root)/2}
.ends drytwin_dac_plates

* reference-rail driver: vdda-level input, output between vrefn and vrefp
.subckt drytwin_dac_driver in out vrefp vrefn vdda vss wn=0.3u wp=0.6u
xp out in vrefp vdda sg13_lv_pmos w={wp} l=0.13u
xn out in vrefn vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_dac_driver

.subckt drytwin_dac_inverter in out vdda vss wn=0.3u wp=0.6u
xp out in vdda vdda sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_dac_inverter

* Halves of weight 2^k. With its control low a vrefp half rests at vrefp, so it
* takes an odd number of inversions, and a vrefn half an even number.

* vrefp half with a small driver, which the logic drives directly
.subckt drytwin_dac_half_p control bottom vrefp vrefn vdda vss plates=1 wn=0.3u wp=0.6u
xdrive control bottom vrefp vrefn vdda vss drytwin_dac_driver wn={wn} wp={wp}
* wire estimate: 2 fF of routing plus 0.05 fF a plate
cwire bottom vss {2e-15 + 0.05e-15*plates}
.ends drytwin_dac_half_p

* vrefp half with a large driver, behind two inverters that taper up to it
.subckt drytwin_dac_half_p_tapered control bottom vrefp vrefn vdda vss plates=1 wn=0.3u wp=0.6u wi=0.3u
xin control a vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xmid a b vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xdrive b bottom vrefp vrefn vdda vss drytwin_dac_driver wn={wn} wp={wp}
cwire bottom vss {2e-15 + 0.05e-15*plates}
.ends drytwin_dac_half_p_tapered

.subckt drytwin_dac_half_n control bottom vrefp vrefn vdda vss plates=1 wn=0.3u wp=0.6u wi=0.3u
xin control b vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xdrive b bottom vrefp vrefn vdda vss drytwin_dac_driver wn={wn} wp={wp}
cwire bottom vss {2e-15 + 0.05e-15*plates}
.ends drytwin_dac_half_n

.subckt drytwin_dac top dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 up0 up1 up2 up3 up4 up5 up6 up7 up8 vrefp vrefn vdda vss
* Driver widths scale with the load so every half settles alike (about 0.3 ns);
* below bit 5 the minimum inverter is already fast enough. A vrefp driver of
* 1 um or less loads the logic no more than an input inverter would, so only
* bits 7 and 8 need the taper.

* bit 8, 256 plates a half
xhp8 dn8 bottom_p8 vrefp vrefn vdda vss drytwin_dac_half_p_tapered plates=256 wn=4.0u wp=8.0u wi=1.0u
xcp8 top bottom_p8 drytwin_dac_plates plates=256

xhn8 up8 bottom_n8 vrefp vrefn vdda vss drytwin_dac_half_n plates=256 wn=4.0u wp=8.0u wi=1.0u
xcn8 top bottom_n8 drytwin_dac_plates plates=256

* bit 7, 128 plates a half
xhp7 dn7 bottom_p7 vrefp vrefn vdda vss drytwin_dac_half_p_tapered plates=128 wn=2.0u wp=4.0u wi=0.6u
xcp7 top bottom_p7 drytwin_dac_plates plates=128

xhn7 up7 bottom_n7 vrefp vrefn vdda vss drytwin_dac_half_n plates=128 wn=2.0u wp=4.0u wi=0.6u
xcn7 top bottom_n7 drytwin_dac_plates plates=128

* bit 6, 64 plates a half
xhp6 dn6 bottom_p6 vrefp vrefn vdda vss drytwin_dac_half_p plates=64 wn=1.0u wp=2.0u
xcp6 top bottom_p6 drytwin_dac_plates plates=64

xhn6 up6 bottom_n6 vrefp vrefn vdda vss drytwin_dac_half_n plates=64 wn=1.0u wp=2.0u wi=0.4u
xcn6 top bottom_n6 drytwin_dac_plates plates=64

* bit 5, 32 plates a half
xhp5 dn5 bottom_p5 vrefp vrefn vdda vss drytwin_dac_half_p plates=32 wn=0.5u wp=1.0u
xcp5 top bottom_p5 drytwin_dac_plates plates=32

xhn5 up5 bottom_n5 vrefp vrefn vdda vss drytwin_dac_half_n plates=32 wn=0.5u wp=1.0u wi=0.3u
xcn5 top bottom_n5 drytwin_dac_plates plates=32

* bit 4, 16 plates a half
xhp4 dn4 bottom_p4 vrefp vrefn vdda vss drytwin_dac_half_p plates=16 wn=0.3u wp=0.6u
xcp4 top bottom_p4 drytwin_dac_plates plates=16

xhn4 up4 bottom_n4 vrefp vrefn vdda vss drytwin_dac_half_n plates=16 wn=0.3u wp=0.6u wi=0.3u
xcn4 top bottom_n4 drytwin_dac_plates plates=16

* bit 3, 8 plates a half
xhp3 dn3 bottom_p3 vrefp vrefn vdda vss drytwin_dac_half_p plates=8 wn=0.3u wp=0.6u
xcp3 top bottom_p3 drytwin_dac_plates plates=8

xhn3 up3 bottom_n3 vrefp vrefn vdda vss drytwin_dac_half_n plates=8 wn=0.3u wp=0.6u wi=0.3u
xcn3 top bottom_n3 drytwin_dac_plates plates=8

* bit 2, 4 plates a half
xhp2 dn2 bottom_p2 vrefp vrefn vdda vss drytwin_dac_half_p plates=4 wn=0.3u wp=0.6u
xcp2 top bottom_p2 drytwin_dac_plates plates=4

xhn2 up2 bottom_n2 vrefp vrefn vdda vss drytwin_dac_half_n plates=4 wn=0.3u wp=0.6u wi=0.3u
xcn2 top bottom_n2 drytwin_dac_plates plates=4

* bit 1, 2 plates a half
xhp1 dn1 bottom_p1 vrefp vrefn vdda vss drytwin_dac_half_p plates=2 wn=0.3u wp=0.6u
xcp1 top bottom_p1 drytwin_dac_plates plates=2

xhn1 up1 bottom_n1 vrefp vrefn vdda vss drytwin_dac_half_n plates=2 wn=0.3u wp=0.6u wi=0.3u
xcn1 top bottom_n1 drytwin_dac_plates plates=2

* bit 0, 1 plate a half
xhp0 dn0 bottom_p0 vrefp vrefn vdda vss drytwin_dac_half_p plates=1 wn=0.3u wp=0.6u
xcp0 top bottom_p0 drytwin_dac_plates plates=1

xhn0 up0 bottom_n0 vrefp vrefn vdda vss drytwin_dac_half_n plates=1 wn=0.3u wp=0.6u wi=0.3u
xcn0 top bottom_n0 drytwin_dac_plates plates=1

* dummy unit, one plate held at each reference
xcdp top vrefp drytwin_dac_plates plates=1
xcdn top vrefn drytwin_dac_plates plates=1
* Top-plate wire estimate: about 200 um of TopMetal1 from the array's straps to
* the core at 84 aF/um (area and fringe to substrate in the kit's extraction
* rules), rounded up. The straps over the plates couple mostly to their own
* bottom plates, which the strip capacitors above already hold.
cwire top vss 20f
.ends drytwin_dac
