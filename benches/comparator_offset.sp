drytwin comparator offset by ramp search
* The comparator alone keeps gear and the default charge tolerance. Under the
* trap and chgtol 1e-13 of the benches of the top, one offset sample stopped
* with 'timestep too small' at node inp.
.option method=gear chgtol=1e-14

.param tcycle=6.25n
.param tstart={2*tcycle}
.param steps=12
.param centre=0
.param span=120m

vdda vdda 0 {vdd}

* inputs
* The differential input ramps through span in 12 clock cycles about centre.
* Four passes narrow the span from 120 mV to 24, 4.8 and 1.2 mV about the last
* flip, so the search reaches 60 mV and the final ramp moves 0.1 mV a cycle.
vinp srcp 0 pwl(0 {vcm+(centre-span/2)/2} {tstart} {vcm+(centre-span/2)/2}
+ {tstart+steps*tcycle} {vcm+(centre+span/2)/2})
vinn srcn 0 pwl(0 {vcm-(centre-span/2)/2} {tstart} {vcm-(centre-span/2)/2}
+ {tstart+steps*tcycle} {vcm-(centre+span/2)/2})

* DAC top plates
rinp srcp inp 100
rinn srcn inn 100
xtopp inp 0 cap_cmim w=39u l=39u
xtopn inn 0 cap_cmim w=39u l=39u

* clock
* Each rising edge comes just after a multiple of tcycle, where the input and
* the held decision are read.
vck srcck 0 pulse({vdd} 0 {tcycle} 100p 100p 3.025n {tcycle})
rck srcck ckin 50
xckd_n clk ckin 0 0 sg13_lv_nmos w=2u l=0.13u
xckd_p clk ckin vdda vdda sg13_lv_pmos w=4u l=0.13u
cck clk 0 5f

* comparator
xcmp inp inn clk outp outn vdda 0 drytwin_cmp

* logic load
xldp_n ldp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldp_p ldp outp vdda vdda sg13_lv_pmos w=1u l=0.13u
xldn_n ldn outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldn_p ldn outn vdda vdda sg13_lv_pmos w=1u l=0.13u
cwp outp 0 5f
cwn outn 0 5f

.ic v(outp)=0 v(outn)={vdd}

.tran {tcycle} {tstart+(steps+2)*tcycle}

.control
save v(inp) v(inn) v(outp) v(outn)
compose spans values 120e-3 24e-3 4.8e-3 1.2e-3
let pass = 0
let found = 1
while pass lt 4
  if pass gt 0
    let next = spans[pass]
    alterparam centre = $&centre
    alterparam span = $&next
    reset
  end
  run
  linearize v(inp) v(inn) v(outp) v(outn)

  * transition search
  * The decision read at sample k was taken on the input read at sample k-1.
  let input = v(inp) - v(inn)
  let decision = v(outp) - v(outn)
  let count = length(input)
  let last_low = -1
  let first_high = -1
  let flips = 0
  let k = 3
  while k lt count
    let before = k - 1
    if decision[k] * decision[before] lt 0
      let flips = flips + 1
    end
    if decision[k] lt 0
      let last_low = before
    else
      if first_high lt 0
        let first_high = before
      end
    end
    let k = k + 1
  end

  if last_low lt 0 or first_high lt 0
    let found = 0
    break
  end
  let centre = 0.5 * (input[last_low] + input[first_high])
  let pass = pass + 1
end

if found
  let offset = 1000 * centre
  echo "offset_mv = $&offset"
  echo "flips = $&flips"
else
  echo "no flip in the ramp"
end
* time of the whole run, for the bench times
rusage totalcputime
quit
.endc

.end
