comparator decision time, sleep current and sleep state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcmin=0.5
.param vhalf=0.5m
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}
vdd_reg vdd_reg 0 {vdd}

* INPUTS
* The differential is +1 mV at the first clk edge and -1 mV at the second
vinp src_p 0 pwl(0 {vcmin+vhalf} 3.2u {vcmin+vhalf} 3.202u {vcmin-vhalf})
vinn src_n 0 pwl(0 {vcmin-vhalf} 3.2u {vcmin-vhalf} 3.202u {vcmin+vhalf})
rinp src_p inp 1k
rinn src_n inn 1k
cinp inp 0 0.8p
cinn inn 0 0.8p

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vdd} 2.5u 2n 2n 498n 1u)
ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
rclk clk_src clk 100
ren en_src en 100

* COMPARATOR AND REGISTER LOAD
* The register has its own supply to keep its leakage out of sleep_na
xdut inp inn clk en out vdd 0 comparator
xreg q q_bar 0 out vdd_reg vdd_reg 0 sg13g2_dfrbp_1
cwire out 0 5f

.tran 0.1n 4.45u

.control
save v(clk) v(out) i(vdd) v(xdut.latch_p) v(xdut.latch_n) v(xdut.out_bar) v(xdut.fn_p) v(xdut.fn_n) v(xdut.gp_p) v(xdut.gp_n)
let trip = supply/2
set trip = $&trip
set vdd_level = $&supply

* NOMINAL COMMON MODE
run
meas tran t_pos trig v(clk) val=$trip rise=1 targ v(out) val=$trip rise=1 > /dev/null
meas tran t_neg trig v(clk) val=$trip rise=2 targ v(out) val=$trip fall=1 > /dev/null
meas tran i_sleep avg i(vdd) from=1.5u to=1.9u > /dev/null
let decide_ns_pos = t_pos*1e9
let decide_ns_neg = t_neg*1e9
let decide_ns_cm05 = (decide_ns_pos gt decide_ns_neg) ? decide_ns_pos : decide_ns_neg
let sleep_na = abs(i_sleep)*1e9

* power at 100 kS/s, eight decisions in 10 us
meas tran q_two integ i(vdd) from=2.4u to=4.4u > /dev/null
let power_uw = abs(q_two)*$vdd_level/2*8/10u*1e6

* sleep state
let latch_mid = 0
foreach node latch_p latch_n out_bar fn_p fn_n gp_p gp_n
  meas tran v_$node find v(xdut.$node) at=1.9u > /dev/null
  let level = v_$node/$vdd_level
  if (level gt 0.2) & (level lt 0.8)
    let latch_mid = latch_mid + 1
  end
end
meas tran v_out find v(out) at=1.9u > /dev/null
let level = v_out/$vdd_level
if (level gt 0.2) & (level lt 0.8)
  let latch_mid = latch_mid + 1
end

* hold through reset
* out is checked just before each register edge, 450 ns after clk falls
meas tran v_high find v(out) at=3.45u > /dev/null
meas tran v_low find v(out) at=4.45u > /dev/null
let hold_errors = (v_high lt 0.8*$vdd_level) + (v_low gt 0.2*$vdd_level)
print decide_ns_pos decide_ns_neg decide_ns_cm05 sleep_na latch_mid hold_errors power_uw
set cm05 = $&decide_ns_cm05

* LOW COMMON MODE
alterparam vcmin=0.3
reset
run
meas tran t_pos trig v(clk) val=$trip rise=1 targ v(out) val=$trip rise=1 > /dev/null
meas tran t_neg trig v(clk) val=$trip rise=2 targ v(out) val=$trip fall=1 > /dev/null
let pos = t_pos*1e9
let neg = t_neg*1e9
let decide_ns_cm03 = (pos gt neg) ? pos : neg
print decide_ns_cm03
set cm03 = $&decide_ns_cm03

* HIGH COMMON MODE
alterparam vcmin=0.8
reset
run
meas tran t_pos trig v(clk) val=$trip rise=1 targ v(out) val=$trip rise=1 > /dev/null
meas tran t_neg trig v(clk) val=$trip rise=2 targ v(out) val=$trip fall=1 > /dev/null
let pos = t_pos*1e9
let neg = t_neg*1e9
let decide_ns_cm08 = (pos gt neg) ? pos : neg
print decide_ns_cm08
set cm08 = $&decide_ns_cm08

* WORST OF ALL
let worst = $cm05
let worst = ($cm03 gt worst) ? $cm03 : worst
let worst = ($cm08 gt worst) ? $cm08 : worst
let decide_ns = worst
print decide_ns
.endc
.end
