KOLSAR dac_balance: top minus ref at a zero residue, DAC core with the comparator's clock held off

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* CONTROL
* One conversion up to trial 128, as in dac_kick. clk_cmp stays low, so the comparator loads
* top and ref as in a conversion and kicks neither.
vsample sample_source 0 pwl(0 0 1u 0 1.002u {vdd} 2.5u {vdd} 2.502u 0)
vrst rst_source 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
vd7 d7_source 0 pwl(0 0 2.5u 0 2.502u {vdd})
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rsample sample_source sample 100
rrst rst_source rst 100
rd7 d7_source d7 100
ren en_source cmp_en 100
vlow low_source 0 0
rclk low_source clk_cmp 100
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
* Exactly 128 LSB, so that the residue at trial 128 is zero.
vin vin_source 0 {128*vref/256}
rin vin_source vin 1k

* CORE WITHOUT THE LOGIC
xsample vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xvcm vref vcm vcm_en vcm_fast vdd 0 vcm_gen
xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator
ccmp cmp 0 5f

* The figures are tens of microvolts on nodes near 0.5 V, under the 50 uV that reltol=1e-4 allows,
* so the tolerances are tightened. The schematic core read +0.035 and +0.018 mV at slow_cold under
* reltol=1e-4 and -0.037 and -0.057 mV under these.
.options trtol=1 reltol=1e-6 vntol=1e-9
.tran 1n 3u
.control
save v(top) v(ref)
run
let difference = v(top) - v(ref)

* top minus ref 0.4 us after rst falls, while the input is still tracked, and 1 ns before
* the trial's clk_cmp edge in dac_kick
meas tran after_rst find difference at=2.4u
meas tran at_trial find difference at=2.999u
let after_rst_mv = after_rst*1e3
let at_trial_mv = at_trial*1e3
print after_rst_mv at_trial_mv
.endc
.end
