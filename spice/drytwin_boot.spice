* drytwin_boot: one channel's bootstrapped sampler with straight and crossed switch pairs

.subckt drytwin_boot_inverter in out vdda vss wn=0.5u wp=1u
xp out in vdda vdda sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_boot_inverter

.subckt drytwin_boot_nand a b out vdda vss wn=1u wp=1u
xpa out a vdda vdda sg13_lv_pmos w={wp} l=0.13u
xpb out b vdda vdda sg13_lv_pmos w={wp} l=0.13u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_boot_nand

.subckt drytwin_boot_nor a b out vdda vss wn=1u wp=2u
xpa out a mid vdda sg13_lv_pmos w={wp} l=0.13u
xpb mid b vdda vdda sg13_lv_pmos w={wp} l=0.13u
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_boot_nor

* Gate stage: while en is high it connects the boosted plate top to gate, else
* it holds gate at vss. z follows bottom (the input) while on and top while off,
* so the pass device never sees more than vdda when its stage is on.
.subckt drytwin_boot_gate top bottom gate en enb vdda vss wpass=4u woff=6u
* pass and its gate control
xpass gate z top top sg13_lv_pmos w={wpass} l=0.13u
xzoff z gate top top sg13_lv_pmos w=1u l=0.13u $ twice xzhold, so z turns the pass off early in the fall
xzkick z en bottom vss sg13_lv_nmos w=1u l=0.13u $ only starts the stage; xzhold keeps z down
xzhold z gate bottom vss sg13_lv_nmos w=0.5u l=0.13u

* turn-off path; mid is held at vdda while on, so the gate above it sees at most vin across
xprotect gate vdda mid vss sg13_lv_nmos w={woff} l=0.13u
xoff mid enb vss vss sg13_lv_nmos w={woff} l=0.13u
xmidup mid enb vdda vdda sg13_lv_pmos w=1u l=0.13u $ mid reaches vdda about as fast as gate rises
.ends drytwin_boot_gate

* Switch gate stage: the gate stage above with a second, fast discharge from
* strike beside the slow one. The kick must be low before strike rises (it is
* cut when arm rises), so the switch gate's own fall is all that releases the
* pass device at the sampling edge.
.subckt drytwin_boot_switch_gate top bottom gate kick enb strike vdda vss
* pass and its gate control
xpass gate z top top sg13_lv_pmos w=4u l=0.13u
xzoff z gate top top sg13_lv_pmos w=2u l=0.13u
xzkick z kick bottom vss sg13_lv_nmos w=2u l=0.13u
xzhold z gate bottom vss sg13_lv_nmos w=0.5u l=0.13u

* turn-off path, fast from strike and held by enb for the rest of the frame
xprotect gate vdda mid vss sg13_lv_nmos w=8u l=0.13u
xstrike mid strike vss vss sg13_lv_nmos w=8u l=0.13u $ sets the sampling edge
xoff mid enb vss vss sg13_lv_nmos w=2u l=0.13u
xmidup mid strike up vdda sg13_lv_pmos w=1u l=0.13u $ lets go of mid as strike rises
xmidup_en up enb vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends drytwin_boot_switch_gate

* One input leg: boost capacitor, its charge and input devices, and the two
* switches from in, straight to same and crossed to other.
.subckt drytwin_boot_leg in same other sample_late hold_late ground kick_s en_sb kick_x en_xb strike vdda vss
* 0.94 pF boost capacitor, about ten times the charge it shares with the selected gate
xboost top bottom cap_cmim w=25u l=25u

* hold phase: top to vdda, bottom to vss
xcharge vdda g0 top top sg13_lv_pmos w=2u l=0.13u $ recharges top well inside the 72 ns hold
xground bottom ground vss vss sg13_lv_nmos w=4u l=0.13u $ bottom to vss long before the next track

* track phase: bottom to the input through a device on the internal boosted gate
xinput bottom g0 in vss sg13_lv_nmos w=6u l=0.13u $ lifts bottom to the input in about 0.2 ns
xstage0 top bottom g0 sample_late hold_late vdda vss drytwin_boot_gate wpass=2u woff=3u $ drives two small gates only

* straight and crossed gate stages, alike
xstage_s top bottom gate_s kick_s en_sb strike vdda vss drytwin_boot_switch_gate
xstage_x top bottom gate_x kick_x en_xb strike vdda vss drytwin_boot_switch_gate

* Sampling switches, sized for Ron of 40 to 52 ohm at typical and 53 to 77 ohm
* at the slow corner over the 0.2 to 1.0 V input range. Bulk sits at vss, so
* the body effect sets most of that spread.
xswitch_s same gate_s in vss sg13_lv_nmos w=20u l=0.13u ng=10
xswitch_x other gate_x in vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends drytwin_boot_leg

.subckt drytwin_boot inp inn topp topn sample strike arm pn vdda vss
* input inverters
xsample1 sample sample_n vdda vss drytwin_boot_inverter wn=1u wp=2u $ a light load on the phase driver
xsample2 sample_n sample_int vdda vss drytwin_boot_inverter wn=2u wp=4u $ drives both nands and the delay line
xpn1 pn pn_n vdda vss drytwin_boot_inverter wn=0.5u wp=1u $ pn never moves near a sampling edge
xpn2 pn_n pn_int vdda vss drytwin_boot_inverter wn=0.5u wp=1u
xarm1 arm arm_n vdda vss drytwin_boot_inverter wn=0.5u wp=1u
xarm2 arm_n arm_int vdda vss drytwin_boot_inverter wn=0.5u wp=1u

* Slow enables: they turn the selected gate stage on for the track and hold
* both off after the sampling edge; strike alone sets the edge itself. The
* kick ends when arm rises, 3.1 ns ahead of the edge.
xnand_s sample_int pn_n en_sb vdda vss drytwin_boot_nand wn=3u wp=3u
xnand_x sample_int pn_int en_xb vdda vss drytwin_boot_nand wn=3u wp=3u
xkick_s en_sb arm_int kick_s vdda vss drytwin_boot_nor wn=1u wp=3u
xkick_x en_xb arm_int kick_x vdda vss drytwin_boot_nor wn=1u wp=3u

* The switch gates must start to rise while bottom is still at vss. A gate
* stage started with bottom above vdda less a threshold stalls half-way,
* because xzkick is then off before xzhold is on. g0, which lifts bottom,
* therefore follows the switch gates by two inverters, and bottom is grounded
* only after g0 has fallen.
xdelay1 sample_int hold vdda vss drytwin_boot_inverter wn=1u wp=2u
xdelay2 hold sample_late vdda vss drytwin_boot_inverter wn=1u wp=2u
xdelay3 sample_late hold_late vdda vss drytwin_boot_inverter wn=2u wp=4u $ drives both g0 turn-off devices
xdelay4 hold_late sample_later vdda vss drytwin_boot_inverter wn=0.5u wp=1u
xground sample_int sample_later ground vdda vss drytwin_boot_nor wn=2u wp=4u $ drives both 4 um ground devices

* pn low: inp to topp and inn to topn; pn high: inp to topn and inn to topp
xleg_p inp topp topn sample_late hold_late ground kick_s en_sb kick_x en_xb strike vdda vss drytwin_boot_leg
xleg_n inn topn topp sample_late hold_late ground kick_s en_sb kick_x en_xb strike vdda vss drytwin_boot_leg
.ends drytwin_boot
