* drytwin_cmp: StrongARM comparator with set-reset latch

* Tail and input pair, a subcircuit of its own so that the noise testbench can
* bias it as at the start of evaluation.
.subckt drytwin_cmp_input inp inn ck dp dn vss
xtail tail ck vss vss sg13_lv_nmos w=2u l=0.13u $ sets the integration current

* input pair
* Separate instances so that each draws its own mismatch. W L = 5 um2 gives
* 2.5 mV sigma for the pair at the kit's 3.9 mV um.
xinp dp inp tail vss sg13_lv_nmos w=10u l=0.5u ng=4
xinn dn inn tail vss sg13_lv_nmos w=10u l=0.5u ng=4
.ends drytwin_cmp_input

.subckt drytwin_cmp inp inn clk outp outn vdda vss

* clock buffer
xckb_n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u
xckb_p ckb clk vdda vdda sg13_lv_pmos w=2u l=0.13u
xck_n ck ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives tail and four reset gates
xck_p ck ckb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4

* tail and input pair
xinput inp inn ck dp dn vss drytwin_cmp_input

* regenerative latch
* Node latp falls when inp is above inn.
xlatp_n latp latn dp vss sg13_lv_nmos w=3u l=0.3u ng=2 $ longer than minimum for matching
xlatn_n latn latp dn vss sg13_lv_nmos w=3u l=0.3u ng=2
xlatp_p latp latn vdda vdda sg13_lv_pmos w=3u l=0.3u ng=2
xlatn_p latn latp vdda vdda sg13_lv_pmos w=3u l=0.3u ng=2

* reset switches
xrstp_x latp ck vdda vdda sg13_lv_pmos w=1u l=0.13u
xrstn_x latn ck vdda vdda sg13_lv_pmos w=1u l=0.13u
xrstp_d dp ck vdda vdda sg13_lv_pmos w=1u l=0.13u
xrstn_d dn ck vdda vdda sg13_lv_pmos w=1u l=0.13u

* latch node buffers
* Inverters keep the latch nodes' load the same whatever the held decision.
* A set-reset gate on the latch nodes loads them by its state, which showed
* as 4.6 mV of hysteresis at typical.
xbufp_n setp latp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufp_p setp latp vdda vdda sg13_lv_pmos w=1u l=0.13u
xbufn_n setn latn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufn_p setn latn vdda vdda sg13_lv_pmos w=1u l=0.13u

* set-reset latch
* NOR pair; both set inputs sit low in reset, so the last decision is held.
xsrp_a outn setp vss vss sg13_lv_nmos w=1u l=0.13u
xsrp_b outn outp vss vss sg13_lv_nmos w=1u l=0.13u
xsrp_c srp setp vdda vdda sg13_lv_pmos w=2u l=0.13u
xsrp_d outn outp srp vdda sg13_lv_pmos w=2u l=0.13u
xsrn_a outp setn vss vss sg13_lv_nmos w=1u l=0.13u
xsrn_b outp outn vss vss sg13_lv_nmos w=1u l=0.13u
xsrn_c srn setn vdda vdda sg13_lv_pmos w=2u l=0.13u
xsrn_d outp outn srn vdda sg13_lv_pmos w=2u l=0.13u

.ends drytwin_cmp
