DAC core transfer at fixed trial codes

* DEVICE UNDER TEST
xsampler vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
ctop top 0 10f
cref ref 0 10f

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 100
vvcm vcm_src 0 0.5
rvcm vcm_src vcm 400k
cvcm vcm 0 10p

* INPUT
* Five conversions of 12 us. vin is the centre of codes 19, 253, 2 and 136, then exactly
* 128 LSB for the midscale carry, which is converted as if the SAR had decided 127.
rvin vin_src vin 1k
vin vin_src 0 pwl(0 {19.5*vref/256} 12u {19.5*vref/256} 12.002u {253.5*vref/256}
+ 24u {253.5*vref/256} 24.002u {2.5*vref/256}
+ 36u {2.5*vref/256} 36.002u {136.5*vref/256}
+ 48u {136.5*vref/256} 48.002u {128*vref/256})

* TIMING
* The PWL sources of this section are typed out by scripts/dac_transfer_pwl.py.
* sample and rst rise together, rst falls at 1.5 us and sample at 2 us with the first
* trial. Eight SAR trials follow at 1 us, then the decided code and the code above it.
vsample sample_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 12u 0 12.002u {vdd} 14u {vdd} 14.002u 0 24u 0
+ 24.002u {vdd} 26u {vdd} 26.002u 0 36u 0 36.002u {vdd} 38u {vdd} 38.002u 0 48u 0 48.002u {vdd}
+ 50u {vdd} 50.002u 0)
vrst rst_src 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 12u 0 12.002u {vdd} 13.5u {vdd} 13.502u 0 24u 0
+ 24.002u {vdd} 25.5u {vdd} 25.502u 0 36u 0 36.002u {vdd} 37.5u {vdd} 37.502u 0 48u 0 48.002u {vdd}
+ 49.5u {vdd} 49.502u 0)
vd7 d7_src 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 14u 0 14.002u {vdd} 24u {vdd} 24.002u 0
+ 26u 0 26.002u {vdd} 27u {vdd} 27.002u 0 38u 0 38.002u {vdd} 48u {vdd} 48.002u 0 50u 0
+ 50.002u {vdd} 51u {vdd} 51.002u 0 59u 0 59.002u {vdd})
vd6 d6_src 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 15u 0 15.002u {vdd} 24u {vdd} 24.002u 0
+ 27u 0 27.002u {vdd} 28u {vdd} 28.002u 0 39u 0 39.002u {vdd} 40u {vdd} 40.002u 0 51u 0
+ 51.002u {vdd} 59u {vdd} 59.002u 0)
vd5 d5_src 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 16u 0 16.002u {vdd} 24u {vdd} 24.002u 0
+ 28u 0 28.002u {vdd} 29u {vdd} 29.002u 0 40u 0 40.002u {vdd} 41u {vdd} 41.002u 0 52u 0
+ 52.002u {vdd} 59u {vdd} 59.002u 0)
vd4 d4_src 0 pwl(0 0 5u 0 5.002u {vdd} 12u {vdd} 12.002u 0 17u 0 17.002u {vdd} 24u {vdd} 24.002u 0
+ 29u 0 29.002u {vdd} 30u {vdd} 30.002u 0 41u 0 41.002u {vdd} 42u {vdd} 42.002u 0 53u 0
+ 53.002u {vdd} 59u {vdd} 59.002u 0)
vd3 d3_src 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 18u 0 18.002u {vdd} 24u {vdd} 24.002u 0
+ 30u 0 30.002u {vdd} 31u {vdd} 31.002u 0 42u 0 42.002u {vdd} 48u {vdd} 48.002u 0 54u 0
+ 54.002u {vdd} 59u {vdd} 59.002u 0)
vd2 d2_src 0 pwl(0 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0
+ 19u 0 19.002u {vdd} 24u {vdd} 24.002u 0 31u 0 31.002u {vdd} 32u {vdd} 32.002u 0 43u 0
+ 43.002u {vdd} 44u {vdd} 44.002u 0 55u 0 55.002u {vdd} 59u {vdd} 59.002u 0)
vd1 d1_src 0 pwl(0 0 8u 0 8.002u {vdd} 11u {vdd} 11.002u 0 20u 0 20.002u {vdd} 21u {vdd} 21.002u 0
+ 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0 32u 0 32.002u {vdd} 36u {vdd} 36.002u 0 44u 0
+ 44.002u {vdd} 45u {vdd} 45.002u 0 56u 0 56.002u {vdd} 59u {vdd} 59.002u 0)
vd0 d0_src 0 pwl(0 0 9u 0 9.002u {vdd} 11u {vdd} 11.002u 0 21u 0 21.002u {vdd} 23u {vdd} 23.002u 0
+ 33u 0 33.002u {vdd} 34u {vdd} 34.002u 0 35u 0 35.002u {vdd} 36u {vdd} 36.002u 0 45u 0
+ 45.002u {vdd} 46u {vdd} 46.002u 0 47u 0 47.002u {vdd} 48u {vdd} 48.002u 0 57u 0 57.002u {vdd}
+ 59u {vdd} 59.002u 0)
rsample sample_src sample 100
rrst rst_src rst 100
rd7 d7_src d7 100
rd6 d6_src d6 100
rd5 d5_src d5 100
rd4 d4_src d4 100
rd3 d3_src d3 100
rd2 d2_src d2 100
rd1 d1_src d1 100
rd0 d0_src d0 100

.tran 1n 60u

.control
save v(top) v(ref) v(vs) v(vin_src) v(vref) v(vdd) v(xdac.top_lsb) i(vvref) i(vdd)
save v(xdac.xsw7.pass_n) v(xdac.xsw7.pass_p) v(xdac.xsw7.up_b) v(xdac.xsw7.down)
save v(xdac.xsw6.pass_n) v(xdac.xsw6.up_b) v(xdac.xsw6.down)
save v(xdac.xsw4.pass_p) v(xdac.xsw4.up_b)
run

* BREAK BEFORE MAKE
* A gate counts as off within 0.2 V of its off rail and as on beyond it. Each gap runs
* from one path going off to the next path coming on, and is negative on overlap.
let high = v(vdd)[0] - 0.2
meas tran gap_hold_up_s trig v(xdac.xsw7.pass_n) val=0.2 fall=1 td=1.9u targ v(xdac.xsw7.up_b) val=$&high fall=1 td=1.9u
meas tran gap_hold_down_s trig v(xdac.xsw6.pass_n) val=0.2 fall=1 td=1.9u targ v(xdac.xsw6.down) val=0.2 rise=1 td=1.9u
meas tran gap_up_down_s trig v(xdac.xsw7.up_b) val=$&high rise=1 td=2.9u targ v(xdac.xsw7.down) val=0.2 rise=1 td=2.9u
meas tran gap_down_up_s trig v(xdac.xsw6.down) val=0.2 fall=1 td=2.9u targ v(xdac.xsw6.up_b) val=$&high fall=1 td=2.9u
meas tran gap_track_up_s trig v(xdac.xsw4.up_b) val=$&high rise=1 td=11.9u targ v(xdac.xsw4.pass_p) val=$&high fall=1 td=11.9u
meas tran gap_track_down_s trig v(xdac.xsw7.down) val=0.2 fall=1 td=11.9u targ v(xdac.xsw7.pass_p) val=$&high fall=1 td=11.9u

* PEAKS
* These include the dips while a plate floats between its two drivers and the kick when
* tracking starts, which last a few nanoseconds. They are taken before resampling.
let top_peak_min_v = vecmin(v(top))
let top_peak_max_v = vecmax(v(top))
let top_lsb_peak_min_v = vecmin(v(xdac.top_lsb))
let top_lsb_peak_max_v = vecmax(v(xdac.top_lsb))
print top_peak_min_v top_peak_max_v top_lsb_peak_min_v top_lsb_peak_max_v

linearize v(top) v(ref) v(vs) v(vin_src) v(vref) v(vdd) v(xdac.top_lsb) i(vvref) i(vdd)
let lsb = v(vref)[0]/256
let residue = v(top) - v(ref)
let vs_error = abs(v(vs) - v(vin_src))
let top_lsb = v(xdac.top_lsb)
let top = v(top)

* SAMPLED INPUT, FIRST TRIAL AND HELD LEVELS
* Samples are 1 ns apart, so index 1000 is 1 us. Each conversion starts 12 us after the last,
* and the held levels are read at the comparator instant of each of its ten codes.
let vs_worst = 0
let track_worst = 0
let settle_worst = 0
let top_lsb_low = 1
let top_lsb_high = 0
let top_low = 1
let top_high = 0
foreach start 0 12000 24000 36000 48000
  let here = vs_error[$start + 1500]
  let vs_worst = vs_worst + (here - vs_worst)*(here gt vs_worst)
  let here = vs_error[$start + 200]
  let track_worst = track_worst + (here - track_worst)*(here gt track_worst)
  let here = abs(residue[$start + 2100] - residue[$start + 2500])
  let settle_worst = settle_worst + (here - settle_worst)*(here gt settle_worst)

  foreach cycle 2500 3500 4500 5500 6500 7500 8500 9500 10500 11500
    let here = top_lsb[$start + $cycle]
    let top_lsb_low = top_lsb_low + (here - top_lsb_low)*(here lt top_lsb_low)
    let top_lsb_high = top_lsb_high + (here - top_lsb_high)*(here gt top_lsb_high)
    let here = top[$start + $cycle]
    let top_low = top_low + (here - top_low)*(here lt top_low)
    let top_high = top_high + (here - top_high)*(here gt top_high)
  end
end
let vs_settle_lsb = vs_worst/lsb
let vs_200ns_lsb = track_worst/lsb
let settle_100ns_lsb = settle_worst/lsb
print vs_settle_lsb vs_200ns_lsb settle_100ns_lsb

* RESIDUES AT THE COMPARATOR INSTANT
let res_19_mv = 1000*residue[10500]
let res_19p1_mv = 1000*residue[11500]
let res_253_mv = 1000*residue[22500]
let res_253p1_mv = 1000*residue[23500]
let res_2_mv = 1000*residue[34500]
let res_2p1_mv = 1000*residue[35500]
let res_136_mv = 1000*residue[46500]
let res_136p1_mv = 1000*residue[47500]
let res_127_mv = 1000*residue[58500]
let res_128_mv = 1000*residue[59500]
print res_19_mv res_19p1_mv res_253_mv res_253p1_mv res_2_mv res_2p1_mv
print res_136_mv res_136p1_mv res_127_mv res_128_mv

let sign_changes = (res_19_mv lt 0)*(res_19p1_mv gt 0) + (res_253_mv lt 0)*(res_253p1_mv gt 0)
let sign_changes = sign_changes + (res_2_mv lt 0)*(res_2p1_mv gt 0) + (res_136_mv lt 0)*(res_136p1_mv gt 0)
print sign_changes

* GAIN AND CARRY
* Each input crosses the DAC at the fractional code where the residue, interpolated
* between the two codes, is zero.
let step_19 = res_19p1_mv - res_19_mv
let step_253 = res_253p1_mv - res_253_mv
let step_2 = res_2p1_mv - res_2_mv
let step_136 = res_136p1_mv - res_136_mv
let cross_19 = 19 - res_19_mv/step_19
let cross_253 = 253 - res_253_mv/step_253
let cross_2 = 2 - res_2_mv/step_2
let cross_136 = 136 - res_136_mv/step_136
let cross_128 = 127 - res_127_mv/(res_128_mv - res_127_mv)
let gain_err_pct = 100*((cross_253 - cross_19)/(253.5 - 19.5) - 1)
let offset_lsb = cross_136 - 136.5
let worst = abs(cross_19 - 19.5)
let here = abs(cross_253 - 253.5)
let worst = worst + (here - worst)*(here gt worst)
let here = abs(cross_2 - 2.5)
let worst = worst + (here - worst)*(here gt worst)
let here = abs(cross_136 - 136.5)
let worst = worst + (here - worst)*(here gt worst)
let here = abs(cross_128 - 128)
let worst = worst + (here - worst)*(here gt worst)
let transition_err_lsb = worst
let carry_dnl_lsb = 4*(res_128_mv - res_127_mv)/(step_19 + step_253 + step_2 + step_136) - 1
print gain_err_pct offset_lsb transition_err_lsb carry_dnl_lsb

* ENERGY PER CONVERSION
let vref_energy_pj = -1e12*v(vref)[0]*mean(i(vvref))*60e-6/5
let vdd_energy_pj = -1e12*v(vdd)[0]*mean(i(vdd))*60e-6/5
print vref_energy_pj vdd_energy_pj

* HELD RANGES
let top_lsb_min_v = top_lsb_low
let top_lsb_max_v = top_lsb_high
let top_min_v = top_low
let top_max_v = top_high
print top_lsb_min_v top_lsb_max_v top_min_v top_max_v
.endc
.end
