* drytwin_phase: shared clock buffer, sampling latches and comparator clocks

.subckt drytwin_phase_inverter in out vdda vss wn=0.5u wp=1u l=0.13u
xp out in vdda vdda sg13_lv_pmos w={wp} l={l}
xn out in vss vss sg13_lv_nmos w={wn} l={l}
.ends drytwin_phase_inverter

* input a is the one next to the output, the faster input
.subckt drytwin_phase_nand a b out vdda vss wn=1u wp=1u
xpa out a vdda vdda sg13_lv_pmos w={wp} l=0.13u
xpb out b vdda vdda sg13_lv_pmos w={wp} l=0.13u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_phase_nand

.subckt drytwin_phase_nand3 a b c out vdda vss wn=1u wp=1u
xpa out a vdda vdda sg13_lv_pmos w={wp} l=0.13u
xpb out b vdda vdda sg13_lv_pmos w={wp} l=0.13u
xpc out c vdda vdda sg13_lv_pmos w={wp} l=0.13u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b low vss sg13_lv_nmos w={wn} l=0.13u
xnc low c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drytwin_phase_nand3

* One channel's sampling latch and comparator clock. sample is set while win is
* high and reset by the first clk_int edge while arm is high; it then stays low
* whatever clk does, so only that one clk edge sets the sampling instant.
.subckt drytwin_phase_channel clk_int run win arm cen sample strike ckc vdda vss
xwin win set_n vdda vss drytwin_phase_inverter
xarm1 arm arm_n vdda vss drytwin_phase_inverter
xarm2 arm_n arm_int vdda vss drytwin_phase_inverter

* Sampling latch, which holds the switches off for the rest of the frame. run
* low holds it reset, because a latch left set from power-up keeps the boosters
* in their track phase, so they never charge and the first sample after the
* wake is taken on unboosted switches.
xreset clk_int arm_int reset_n vdda vss drytwin_phase_nand wn=1u wp=1u
xlatch_q set_n q_n q vdda vss drytwin_phase_nand wn=1u wp=1u
xlatch_qn reset_n q run q_n vdda vss drytwin_phase_nand3 wn=1u wp=1u

* Strike: clk AND arm, a nand and a driver straight to the sampler's discharge
* devices. They are the only stages of the sampling edge that the other channel
* does not share, so they are sized for matching rather than speed. arm reaches
* the nand through two slow inverters, because arm rises at the falling clk
* edge and the gate must not pass a glitch from that race while the switches
* track.
xarm3 arm_int arm_slow vdda vss drytwin_phase_inverter wn=0.3u wp=0.6u l=0.5u
xarm4 arm_slow armed vdda vss drytwin_phase_inverter wn=0.3u wp=0.6u l=0.5u
xstrike_n clk_int armed strike_n vdda vss drytwin_phase_nand wn=8u wp=2u
xstrike strike_n strike vdda vss drytwin_phase_inverter wn=3u wp=16u

* sample driver, for the booster's input inverters and the route
xdrive1 q q_buf vdda vss drytwin_phase_inverter wn=0.6u wp=1.2u
xdrive2 q_buf sample vdda vss drytwin_phase_inverter wn=1.5u wp=3u

* comparator clock
xcen1 cen cen_n vdda vss drytwin_phase_inverter
xcen2 cen_n cen_int vdda vss drytwin_phase_inverter
xclock clk_int cen_int ckc_n vdda vss drytwin_phase_nand wn=1u wp=1u
xclock_drive ckc_n ckc vdda vss drytwin_phase_inverter wn=1.5u wp=3u
.ends drytwin_phase_channel

.subckt drytwin_phase clk run win_a arm_a win_b arm_b cen_a cen_b
+ sample_a sample_b strike_a strike_b ckc_a ckc_b vdda vss
* clock buffer, gated by run at its first stage so a clock left running costs nothing in sleep
xgate clk run clk_n vdda vss drytwin_phase_nand wn=8u wp=6u
xbuffer clk_n clk_int vdda vss drytwin_phase_inverter wn=4u wp=8u

* both channel paths hang on clk_int, routed as mirror images in the core
xchannel_a clk_int run win_a arm_a cen_a sample_a strike_a ckc_a vdda vss drytwin_phase_channel
xchannel_b clk_int run win_b arm_b cen_b sample_b strike_b ckc_b vdda vss drytwin_phase_channel
.ends drytwin_phase
