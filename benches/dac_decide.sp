KOLSAR dac_decide: quarter-LSB residues decided by the comparator on the DAC core

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* CONTROL, TWO CONVERSIONS OF 4 US
* First trial only (d7). The first input sits a quarter LSB below the trial level and the second a quarter above,
* so the SR latch output toggles in both.
vsample sample_source 0 pulse(0 {vdd} 0 2n 2n 2u 4u)
rsample sample_source sample 100
vrst rst_source 0 pulse({vdd} 0 1.5u 2n 2n 2.5u 4u)
rrst rst_source rst 100
vd7 d7_source 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)
rd7 d7_source d7 100
vclk clk_source 0 pulse(0 {vdd} 2.5u 2n 2n 0.5u 4u)
rclk clk_source clk_cmp 100
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren en_source cmp_en 100
vlow low_source 0 0
rd6 low_source d6 100
rd5 low_source d5 100
rd4 low_source d4 100
rd3 low_source d3 100
rd2 low_source d2 100
rd1 low_source d1 100
rd0 low_source d0 100
rfast low_source vcm_fast 100
vhigh high_source 0 {vdd}
rvcm_en high_source vcm_en 100

* INPUT
vin vin_source 0 pwl(0 {127.75*vref/256} 3.2u {127.75*vref/256} 3.202u {128.25*vref/256})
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
* trtol stays at its default. With the step held through each decision, trtol=1 moved decide_ns
* by 1 ps at slow_cold.
.param break_step=20p
.param window=6n
vbreak1 break1 0 pulse(0 1 2499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak2 break2 0 pulse(0 1 6499.5n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})

.tran 1n 8u 0 20n
.control
save v(clk_cmp) v(cmp) v(top) v(ref) v(vdd)
run
meas tran supply find v(vdd) at=1u
meas tran clk_rise1 when v(clk_cmp)=0.5*supply rise=1
meas tran out_rise when v(cmp)=0.5*supply rise=1
meas tran clk_rise2 when v(clk_cmp)=0.5*supply rise=2
meas tran out_fall when v(cmp)=0.5*supply fall=1
meas tran top_below find v(top) at=2.49u
meas tran ref_below find v(ref) at=2.49u
meas tran top_above find v(top) at=6.49u
meas tran ref_above find v(ref) at=6.49u
let decide_below_ns = (out_rise - clk_rise1)*1e9
let decide_above_ns = (out_fall - clk_rise2)*1e9
let decide_ns = decide_below_ns
if decide_above_ns > decide_below_ns
  let decide_ns = decide_above_ns
end
let residue_below_mv = (top_below - ref_below)*1e3
let residue_above_mv = (top_above - ref_above)*1e3
print decide_ns decide_below_ns decide_above_ns residue_below_mv residue_above_mv
.endc
.end
