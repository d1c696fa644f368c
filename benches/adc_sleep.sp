KOLSAR adc_sleep: analog blocks asleep, current from vdd and vref
.include $ROOT/circuits/kolsar_core.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* LOGIC OUTPUTS AT THEIR SLEEP LEVELS
vlow low_source 0 0
vhigh high_source 0 {vdd}
rsample low_source sample 100
rrst high_source rst 100
rclk_cmp low_source clk_cmp 100
rcmp_en low_source cmp_en 100
rvcm_en low_source vcm_en 100
rvcm_fast low_source vcm_fast 100
rd7 low_source d7 100
rd6 low_source d6 100
rd5 low_source d5 100
rd4 low_source d4 100
rd3 low_source d3 100
rd2 low_source d2 100
rd1 low_source d1 100
rd0 low_source d0 100

* CONVERTER CORE
vin vin_source 0 {0.5*vref}
rin vin_source vin 1k
xcore vin vref sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd 0 kolsar_core
ccmp cmp 0 5f

.tran 20n 20u
.control
save i(vdd) i(vref_source) v(xcore.xcmp.latch_p) v(xcore.xcmp.latch_n) v(cmp) v(xcore.xcmp.out_bar) v(vdd)
save v(xcore.xcmp.set_b) v(xcore.xcmp.clear_b) v(xcore.xcmp.decided) v(xcore.xcmp.held) v(xcore.xcmp.done_b)
run
meas tran ivdd avg i(vdd) from=15u to=20u
meas tran ivref avg i(vref_source) from=15u to=20u
let sleep_ua = -(ivdd + ivref)*1e6
meas tran supply find v(vdd) at=20u

* LATCHES AT A RAIL
let latch_mid = 0
foreach node xcore.xcmp.latch_p xcore.xcmp.latch_n cmp xcore.xcmp.out_bar xcore.xcmp.set_b xcore.xcmp.clear_b xcore.xcmp.decided xcore.xcmp.held xcore.xcmp.done_b
  meas tran level_last find v($node) at=20u
  if level_last > 0.2*supply and level_last < 0.8*supply
    let latch_mid = latch_mid + 1
  end
end
print sleep_ua latch_mid
if latch_mid > 0
  echo "adc_sleep: a latch output sits between 20% and 80% of vdd"
  quit 1
end
.endc
.end
