KOLSAR vcm_wake: vcm at the first sampling instant after a wake
.include $ROOT/circuits/kolsar_core.spice
.csparam supply={vdd}
.csparam half_ref={vref/2}

* SUPPLIES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* LOGIC OUTPUTS AFTER A WAKE
* en rises at 1 us after a long sleep. rst and vcm_fast fall together at the first
* sampling instant 9 us later, with the clock phase of adc_wake.
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd})
vopen open_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vfast fast_source 0 pwl(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0)
vlow low_source 0 0
rsample wake_source sample 100
rrst open_source rst 100
rcmp_en wake_source cmp_en 100
rvcm_en wake_source vcm_en 100
rvcm_fast fast_source vcm_fast 100
rclk_cmp low_source clk_cmp 100
rd7 low_source d7 100
rd6 low_source d6 100
rd5 low_source d5 100
rd4 low_source d4 100
rd3 low_source d3 100
rd2 low_source d2 100
rd1 low_source d1 100
rd0 low_source d0 100

* CONVERTER CORE
* The input sits at the centre of code 19, the first input that adc_wake converts.
vin vin_source 0 {19.5*vref/256}
rin vin_source vin 1k
xcore vin vref sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd 0 kolsar_core
ccmp cmp 0 5f

.tran 1n 10.2u
.control
save v(xcore.vcm) v(rst)
run
let half = supply/2
set half = $&half
meas tran vcm_sample_v find v(xcore.vcm) when v(rst)=$half fall=1 > /dev/null

* The slew is taken over the 100 ns ahead of the edge. The edge's own charge
* injection moves vcm after the top plate is already sampled.
meas tran vcm_early find v(xcore.vcm) at=9.9u > /dev/null
meas tran vcm_late find v(xcore.vcm) at=10u > /dev/null
let vcm_slew_uv_ns = abs(vcm_late - vcm_early)*1e6/100
let vcm_error_mv = (vcm_sample_v - half_ref)*1e3
let vcm_offset_mv = abs(vcm_error_mv)
print vcm_sample_v vcm_error_mv vcm_offset_mv vcm_slew_uv_ns
.endc
.end
