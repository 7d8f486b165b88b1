drytwin comparator input noise estimate
* The comparator alone keeps gear and the default charge tolerance. Under the
* trap and chgtol 1e-13 of the benches of the top, one offset sample stopped
* with 'timestep too small' at node inp.
.option method=gear chgtol=1e-14

.param tcycle=6.25n
.param small=1m

vdda vdda 0 {vdd}

* whole comparator
* One evaluation of the whole comparator at 1 mV from reset, loaded as in the
* decision testbench.
vinp srcp 0 {vcm+small/2}
vinn srcn 0 {vcm-small/2}
rinp srcp inp 100
rinn srcn inn 100
xtopp inp 0 cap_cmim w=39u l=39u
xtopn inn 0 cap_cmim w=39u l=39u
vck srcck 0 pulse({vdd} 0 1n 100p 100p 3.025n {tcycle})
rck srcck ckin 50
xckd_n clk ckin 0 0 sg13_lv_nmos w=2u l=0.13u
xckd_p clk ckin vdda vdda sg13_lv_pmos w=4u l=0.13u
cck clk 0 5f
xcmp inp inn clk outp outn vdda 0 drytwin_cmp
xldp_n ldp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldp_p ldp outp vdda vdda sg13_lv_pmos w=1u l=0.13u
xldn_n ldn outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldn_p ldn outn vdda vdda sg13_lv_pmos w=1u l=0.13u
cwp outp 0 5f
cwn outn 0 5f
.ic v(outp)=0 v(outn)={vdd}

* input pair at the start of evaluation
* The tail is on and the drains sit at vdda, held through noiseless 100 ohm
* loads that only sense the differential current.
vcmn fin 0 {vcm}
vdiff fip fin dc 0 ac 1
xfront fip fin vdda fdp fdn 0 drytwin_cmp_input
rfdp vdda fdp 100 noisy=0
rfdn vdda fdn 100 noisy=0

.tran 5p 4n

.control
save v(clk) v(xcmp.latp) v(xcmp.latn) v(vdda)
run

* integration time
* Integration is taken to end when the latch nodes have fallen 0.35 V, about
* one PMOS threshold, where regeneration takes over.
let half = v(vdda)[0]/2
let tripped = v(vdda)[0] - 0.35
let latch = 0.5 * (v(xcmp.latp) + v(xcmp.latn))
meas tran tclk when v(clk)=$&half rise=1
meas tran tend when latch=$&tripped fall=1
let tint = tend - tclk
let tint_ps = 1e12 * tint
echo "tint_ps = $&tint_ps"
set window = $&tint

* white input noise
* The whole save list is dropped, because it would also hold back the noise
* spectra. The point at 100 MHz is past the flicker corner.
delete all
noise v(fdp,fdn) vdiff dec 10 1e6 1e10
setplot noise1
let density = inoise_spectrum[20]
let density_nv = 1e9 * density
echo "density_nv = $&density_nv"

* integrated over the evaluation
* An integrator open for tint has a noise bandwidth of 1 / (2 tint).
let noise = 1e6 * density / sqrt(2 * $window)
echo "noise_uv = $&noise"
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc

.end
