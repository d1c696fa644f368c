KOLSAR dac_kick: quarter-LSB residues at a low and a high code state, DAC core and comparator

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* CONTROL
* Four conversions. The first two decide trial 128 alone, for inputs a quarter LSB below and above it.
* The last two walk a full conversion up to trial 254 with 1 us cycles, so that top spends its first
* microseconds far below vcm as in a real conversion near full scale, and then decide a quarter LSB below and above.
vsample sample_source 0 pwl(0 0 1u 0 1.002u {vdd} 2.5u {vdd} 2.502u 0 4u 0 4.002u {vdd} 5.5u {vdd} 5.502u 0
+ 7u 0 7.002u {vdd} 8.5u {vdd} 8.502u 0 15.5u 0 15.502u {vdd} 17u {vdd} 17.002u 0)
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0
+ 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 15.5u 0 15.502u {vdd} 16.5u {vdd} 16.502u 0)
vclk clk_source 0 pwl(0 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0 6u 0 6.002u {vdd} 6.5u {vdd} 6.502u 0
+ 9u 0 9.002u {vdd} 9.5u {vdd} 9.502u 0 10u 0 10.002u {vdd} 10.5u {vdd} 10.502u 0
+ 11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0 12u 0 12.002u {vdd} 12.5u {vdd} 12.502u 0
+ 13u 0 13.002u {vdd} 13.5u {vdd} 13.502u 0 14u 0 14.002u {vdd} 14.5u {vdd} 14.502u 0
+ 15u 0 15.002u {vdd} 15.5u {vdd} 15.502u 0 17.5u 0 17.502u {vdd} 18u {vdd} 18.002u 0
+ 18.5u 0 18.502u {vdd} 19u {vdd} 19.002u 0 19.5u 0 19.502u {vdd} 20u {vdd} 20.002u 0
+ 20.5u 0 20.502u {vdd} 21u {vdd} 21.002u 0 21.5u 0 21.502u {vdd} 22u {vdd} 22.002u 0
+ 22.5u 0 22.502u {vdd} 23u {vdd} 23.002u 0 23.5u 0 23.502u {vdd} 24u {vdd} 24.002u 0)
vd7 d7_source 0 pwl(0 0 2.5u 0 2.502u {vdd} 4u {vdd} 4.002u 0 5.5u 0 5.502u {vdd} 7u {vdd} 7.002u 0
+ 8.5u 0 8.502u {vdd} 15.5u {vdd} 15.502u 0 17u 0 17.002u {vdd} 24u {vdd} 24.002u 0)
vd6 d6_source 0 pwl(0 0 9.5u 0 9.502u {vdd} 15.5u {vdd} 15.502u 0 18u 0 18.002u {vdd} 24u {vdd} 24.002u 0)
vd5 d5_source 0 pwl(0 0 10.5u 0 10.502u {vdd} 15.5u {vdd} 15.502u 0 19u 0 19.002u {vdd} 24u {vdd} 24.002u 0)
vd4 d4_source 0 pwl(0 0 11.5u 0 11.502u {vdd} 15.5u {vdd} 15.502u 0 20u 0 20.002u {vdd} 24u {vdd} 24.002u 0)
vd3 d3_source 0 pwl(0 0 12.5u 0 12.502u {vdd} 15.5u {vdd} 15.502u 0 21u 0 21.002u {vdd} 24u {vdd} 24.002u 0)
vd2 d2_source 0 pwl(0 0 13.5u 0 13.502u {vdd} 15.5u {vdd} 15.502u 0 22u 0 22.002u {vdd} 24u {vdd} 24.002u 0)
vd1 d1_source 0 pwl(0 0 14.5u 0 14.502u {vdd} 15.5u {vdd} 15.502u 0 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0)
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rsample sample_source sample 100
rrst rst_source rst 100
rclk clk_source clk_cmp 100
ren en_source cmp_en 100
rd7 d7_source d7 100
rd6 d6_source d6 100
rd5 d5_source d5 100
rd4 d4_source d4 100
rd3 d3_source d3 100
rd2 d2_source d2 100
rd1 d1_source d1 100
vlow low_source 0 0
rd0 low_source d0 100
rfast low_source vcm_fast 100
vhigh high_source 0 {vdd}
rvcm_en high_source vcm_en 100

* INPUT
vin vin_source 0 pwl(0 {127.75*vref/256} 4u {127.75*vref/256} 4.002u {128.25*vref/256}
+ 7u {128.25*vref/256} 7.002u {253.75*vref/256} 15.5u {253.75*vref/256} 15.502u {254.25*vref/256})
rin vin_source vin 1k

* CORE WITHOUT THE LOGIC
xsample vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xvcm vref vcm vcm_en vcm_fast vdd 0 vcm_gen
xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator
ccmp cmp 0 5f

* STEP CONTROL
* The comparator's inner nodes hold less charge than the default chgtol, so truncation control
* hardly sees them. Each source below puts a breakpoint every break_step through the 6 ns around
* one clk_cmp edge, which holds the step there to break_step while it may grow to 20 ns elsewhere.
* trtol stays at its default. With the step held through each decision, trtol=1 changed no decision
* and moved kick_lsb by 0.0001 at fast_hot.
.param break_step=20p
.param window=6n
vbreak01 break01 0 pulse(0 1 2999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak02 break02 0 pulse(0 1 5999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak03 break03 0 pulse(0 1 8999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak04 break04 0 pulse(0 1 9999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak05 break05 0 pulse(0 1 10999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak06 break06 0 pulse(0 1 11999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak07 break07 0 pulse(0 1 12999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak08 break08 0 pulse(0 1 13999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak09 break09 0 pulse(0 1 14999.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak10 break10 0 pulse(0 1 17499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak11 break11 0 pulse(0 1 18499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak12 break12 0 pulse(0 1 19499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak13 break13 0 pulse(0 1 20499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak14 break14 0 pulse(0 1 21499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak15 break15 0 pulse(0 1 22499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak16 break16 0 pulse(0 1 23499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})

.tran 1n 24.5u 0 20n
.control
save v(clk_cmp) v(cmp) v(top) v(ref) v(vdd) v(vref_source)
run
let difference = v(top) - v(ref)
meas tran supply find v(vdd) at=1u
let trip = supply/2
set trip = $&trip

* DECISIONS
* cmp is read 0.9 us after each clk_cmp edge, just before the next trial. 1 means the trial is above the input.
compose edges values 3u 6u 9u 10u 11u 12u 13u 14u 15u 17.5u 18.5u 19.5u 20.5u 21.5u 22.5u 23.5u
compose expected values 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0
let kick_errors = 0
let index = 0
while index < 16
  let read_at = edges[index] + 0.9u
  meas tran level find v(cmp) at=$&read_at > /dev/null
  let decision = level gt trip
  if decision ne expected[index]
    let kick_errors = kick_errors + 1
    let failed_at_us = edges[index]*1e6
    print failed_at_us
  end
  let index = index + 1
end

* RESIDUES AND KICK
* The residue is top minus ref 1 ns before the quarter-LSB edges. The kick is the mean of top minus ref
* over the first nanosecond after clk_cmp crosses mid-supply, less that residue, in LSB at the top plate.
meas tran vref_level find v(vref_source) at=1u
let lsb_mv = vref_level*1e3/256
compose quarter values 3u 6u 15u 23.5u
let kick_lsb = 0
let index = 0
while index < 4
  let before = quarter[index] - 1n
  meas tran top_before find v(top) at=$&before > /dev/null
  meas tran ref_before find v(ref) at=$&before > /dev/null
  let residue_mv = (top_before - ref_before)*1e3
  let from_edge = quarter[index] - 10n
  meas tran edge when v(clk_cmp)=$trip rise=1 from=$&from_edge > /dev/null
  let window_end = edge + 1n
  meas tran mean_diff avg difference from=$&edge to=$&window_end > /dev/null
  let kick_mv = mean_diff*1e3 - residue_mv
  print residue_mv kick_mv
  if abs(kick_mv) gt kick_lsb*lsb_mv
    let kick_lsb = abs(kick_mv)/lsb_mv
  end
  let index = index + 1
end
print kick_errors kick_lsb
.endc
.end
