* drytwin_dac: one side of one channel's split binary capacitor DAC

* one half-unit plate; 1.15 um square clears MIM.a and MIM.f (1.32 um2, about 2 fF)
.subckt drytwin_dac_plates_1 top bottom
xc top bottom cap_cmim w=1.15u l=1.15u
.ends drytwin_dac_plates_1


* every plate is its own instance, so each draws its own mismatch
.subckt drytwin_dac_plates_2 top bottom
x0 top bottom drytwin_dac_plates_1
x1 top bottom drytwin_dac_plates_1
.ends drytwin_dac_plates_2

.subckt drytwin_dac_plates_4 top bottom
x0 top bottom drytwin_dac_plates_2
x1 top bottom drytwin_dac_plates_2
.ends drytwin_dac_plates_4

.subckt drytwin_dac_plates_8 top bottom
x0 top bottom drytwin_dac_plates_4
x1 top bottom drytwin_dac_plates_4
.ends drytwin_dac_plates_8

.subckt drytwin_dac_plates_16 top bottom
x0 top bottom drytwin_dac_plates_8
x1 top bottom drytwin_dac_plates_8
.ends drytwin_dac_plates_16

.subckt drytwin_dac_plates_32 top bottom
x0 top bottom drytwin_dac_plates_16
x1 top bottom drytwin_dac_plates_16
.ends drytwin_dac_plates_32

.subckt drytwin_dac_plates_64 top bottom
x0 top bottom drytwin_dac_plates_32
x1 top bottom drytwin_dac_plates_32
.ends drytwin_dac_plates_64

.subckt drytwin_dac_plates_128 top bottom
x0 top bottom drytwin_dac_plates_64
x1 top bottom drytwin_dac_plates_64
.ends drytwin_dac_plates_128

.subckt drytwin_dac_plates_256 top bottom
x0 top bottom drytwin_dac_plates_128
x1 top bottom drytwin_dac_plates_128
.ends drytwin_dac_plates_256

* reference-rail driver: vdda-level input, output between vrefn and vrefp
.subckt drytwin_dac_driver in out vrefp vrefn vdda vss wn=0.3u wp=0.6u
xp out in vrefp vdda sg13_lv_pmos w={wp} l=0.13u
xn out in vrefn vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_dac_driver

.subckt drytwin_dac_inverter in out vdda vss wn=0.3u wp=0.6u
xp out in vdda vdda sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_dac_inverter

* Half of weight 2^k. The vrefp half rests at vrefp with its control low, so it
* takes three inversions; the vrefn half rests at vrefn through two.
.subckt drytwin_dac_half_p control bottom vrefp vrefn vdda vss plates=1 wn=0.3u wp=0.6u wi=0.3u
xin control a vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xmid a b vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xdrive b bottom vrefp vrefn vdda vss drytwin_dac_driver wn={wn} wp={wp}
* wire estimate: 2 fF of routing plus 0.05 fF a plate
cwire bottom vss {2e-15 + 0.05e-15*plates}
.ends drytwin_dac_half_p

.subckt drytwin_dac_half_n control bottom vrefp vrefn vdda vss plates=1 wn=0.3u wp=0.6u wi=0.3u
xin control b vdda vss drytwin_dac_inverter wn={wi} wp={2*wi}
xdrive b bottom vrefp vrefn vdda vss drytwin_dac_driver wn={wn} wp={wp}
cwire bottom vss {2e-15 + 0.05e-15*plates}
.ends drytwin_dac_half_n

.subckt drytwin_dac top dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 up0 up1 up2 up3 up4 up5 up6 up7 up8 vrefp vrefn vdda vss
* driver widths scale with the load so every half settles alike (about 0.3 ns);
* below bit 5 the minimum inverter is already fast enough

* bit 8, 256 plates a half
xhp8 dn8 bottom_p8 vrefp vrefn vdda vss drytwin_dac_half_p plates=256 wn=4.0u wp=8.0u wi=1.0u
xcp8 top bottom_p8 drytwin_dac_plates_256

xhn8 up8 bottom_n8 vrefp vrefn vdda vss drytwin_dac_half_n plates=256 wn=4.0u wp=8.0u wi=1.0u
xcn8 top bottom_n8 drytwin_dac_plates_256

* bit 7, 128 plates a half
xhp7 dn7 bottom_p7 vrefp vrefn vdda vss drytwin_dac_half_p plates=128 wn=2.0u wp=4.0u wi=0.6u
xcp7 top bottom_p7 drytwin_dac_plates_128

xhn7 up7 bottom_n7 vrefp vrefn vdda vss drytwin_dac_half_n plates=128 wn=2.0u wp=4.0u wi=0.6u
xcn7 top bottom_n7 drytwin_dac_plates_128

* bit 6, 64 plates a half
xhp6 dn6 bottom_p6 vrefp vrefn vdda vss drytwin_dac_half_p plates=64 wn=1.0u wp=2.0u wi=0.4u
xcp6 top bottom_p6 drytwin_dac_plates_64

xhn6 up6 bottom_n6 vrefp vrefn vdda vss drytwin_dac_half_n plates=64 wn=1.0u wp=2.0u wi=0.4u
xcn6 top bottom_n6 drytwin_dac_plates_64

* bit 5, 32 plates a half
xhp5 dn5 bottom_p5 vrefp vrefn vdda vss drytwin_dac_half_p plates=32 wn=0.5u wp=1.0u wi=0.3u
xcp5 top bottom_p5 drytwin_dac_plates_32

xhn5 up5 bottom_n5 vrefp vrefn vdda vss drytwin_dac_half_n plates=32 wn=0.5u wp=1.0u wi=0.3u
xcn5 top bottom_n5 drytwin_dac_plates_32

* bit 4, 16 plates a half
xhp4 dn4 bottom_p4 vrefp vrefn vdda vss drytwin_dac_half_p plates=16 wn=0.3u wp=0.6u wi=0.3u
xcp4 top bottom_p4 drytwin_dac_plates_16

xhn4 up4 bottom_n4 vrefp vrefn vdda vss drytwin_dac_half_n plates=16 wn=0.3u wp=0.6u wi=0.3u
xcn4 top bottom_n4 drytwin_dac_plates_16

* bit 3, 8 plates a half
xhp3 dn3 bottom_p3 vrefp vrefn vdda vss drytwin_dac_half_p plates=8 wn=0.3u wp=0.6u wi=0.3u
xcp3 top bottom_p3 drytwin_dac_plates_8

xhn3 up3 bottom_n3 vrefp vrefn vdda vss drytwin_dac_half_n plates=8 wn=0.3u wp=0.6u wi=0.3u
xcn3 top bottom_n3 drytwin_dac_plates_8

* bit 2, 4 plates a half
xhp2 dn2 bottom_p2 vrefp vrefn vdda vss drytwin_dac_half_p plates=4 wn=0.3u wp=0.6u wi=0.3u
xcp2 top bottom_p2 drytwin_dac_plates_4

xhn2 up2 bottom_n2 vrefp vrefn vdda vss drytwin_dac_half_n plates=4 wn=0.3u wp=0.6u wi=0.3u
xcn2 top bottom_n2 drytwin_dac_plates_4

* bit 1, 2 plates a half
xhp1 dn1 bottom_p1 vrefp vrefn vdda vss drytwin_dac_half_p plates=2 wn=0.3u wp=0.6u wi=0.3u
xcp1 top bottom_p1 drytwin_dac_plates_2

xhn1 up1 bottom_n1 vrefp vrefn vdda vss drytwin_dac_half_n plates=2 wn=0.3u wp=0.6u wi=0.3u
xcn1 top bottom_n1 drytwin_dac_plates_2

* bit 0, 1 plates a half
xhp0 dn0 bottom_p0 vrefp vrefn vdda vss drytwin_dac_half_p plates=1 wn=0.3u wp=0.6u wi=0.3u
xcp0 top bottom_p0 drytwin_dac_plates_1

xhn0 up0 bottom_n0 vrefp vrefn vdda vss drytwin_dac_half_n plates=1 wn=0.3u wp=0.6u wi=0.3u
xcn0 top bottom_n0 drytwin_dac_plates_1
* dummy unit, one plate held at each reference
xcdp top vrefp drytwin_dac_plates_1
xcdn top vrefn drytwin_dac_plates_1
* top-plate wire estimate for a 1024-plate array
cwire top vss 100f
.ends drytwin_dac
