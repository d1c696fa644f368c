KOLSAR lsb_dip: excursions of top_lsb and the charge its reset NMOS passes

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vvcm vcm_source 0 {vref/2}
rvcm vcm_source vcm 400k
cvcm vcm 0 10p

* CONTROL, FIVE CONVERSIONS OF 3 US
* As the logic drives them: rst falls half a cycle before sample, d7 rises as sample falls,
* and the bits fall 0.1 ns before sample and rst rise for the next tracking phase. sample rises
* in 0.5 ns, as the logic's output buffer drives it in adc_dc, and rst in 0.1 ns. The trial
* bits are set at once to the code of the input 0.5 us after sample falls. Codes 19, 4, 253,
* 255 and 136 leave 3, 4, 13, 15 and 8 LSB units at vref when tracking starts.
vsample sample_source 0 pulse({vdd} 0 2u 0.1n 0.5n 1.5u 3u)
vrst rst_source 0 pulse({vdd} 0 1.5u 0.1n 0.1n 2u 3u)
vd7 d7_source 0 pwl(0u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0 5u 0 5.0001u {vdd} 5.5u {vdd} 5.5001u 0 8u 0
+ 8.0001u {vdd} 9.5u {vdd} 9.5001u 0 11u 0 11.0001u {vdd} 12.5u {vdd} 12.5001u 0 14u 0 14.0001u {vdd} 15.5u {vdd}
+ 15.5001u 0)
vd6 d6_source 0 pwl(0u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
vd5 d5_source 0 pwl(0u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
vd4 d4_source 0 pwl(0u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0
+ 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
vd3 d3_source 0 pwl(0u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0
+ 14.5u 0 14.5001u {vdd} 15.5u {vdd} 15.5001u 0)
vd2 d2_source 0 pwl(0u 0 5.5u 0 5.5001u {vdd} 6.5u {vdd} 6.5001u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0
+ 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
vd1 d1_source 0 pwl(0u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
vd0 d0_source 0 pwl(0u 0 2.5u 0 2.5001u {vdd} 3.5u {vdd} 3.5001u 0 8.5u 0 8.5001u {vdd} 9.5u {vdd} 9.5001u 0
+ 11.5u 0 11.5001u {vdd} 12.5u {vdd} 12.5001u 0)
rsample sample_source sample 100
rrst rst_source rst 100
rd7 d7_source d7 100
rd6 d6_source d6 100
rd5 d5_source d5 100
rd4 d4_source d4 100
rd3 d3_source d3 100
rd2 d2_source d2 100
rd1 d1_source d1 100
rd0 d0_source d0 100
vlow low_source 0 0
rclk low_source clk_cmp 100
vhigh high_source 0 {vdd}
ren high_source cmp_en 100

* INPUT
* Each code centre is set during tracking.
vin vin_source 0 pwl(0 {19.5*vref/256} 3.6u {19.5*vref/256} 3.602u {4.5*vref/256}
+ 6.6u {4.5*vref/256} 6.602u {253.5*vref/256} 9.6u {253.5*vref/256} 9.602u {255.5*vref/256}
+ 12.6u {255.5*vref/256} 12.602u {136.5*vref/256})
rin vin_source vin 1k

* CORE WITHOUT THE LOGIC
xsample vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator
ccmp cmp 0 5f

* RESET NMOS COPIES
* Copies of xlsbn in top_switch whose drains follow top_lsb through an ideal buffer, so that
* their drain currents (channel and junction) are measured without loading top_lsb. The first
* has its gate on rst as xlsbn does. The second is held off, and gives what xlsbn would pass
* in each dip if rst were low. Bench parts.
ecopy copy_source 0 xdac.top_lsb 0 1
vcopy copy_source copy_drain 0
xcopy copy_drain rst 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
voff copy_source off_drain 0
xoff off_drain 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* LEAKAGE AGAINST DEPTH
* A third copy with its drain on a swept source and its gate at vss. Bench part.
vprobe probe_drain 0 0
xprobe probe_drain 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

.csparam reference={vref}
.tran 1n 16u

.control
save v(xdac.top_lsb) v(rst) i(vcopy) i(voff) i(vprobe)
run

* ONE LSB OF CHARGE
* One unit capacitor (5.5 um square at 1.5 fF/um2 and 40 aF/um) switched across vref
let unit_f = 5.5*5.5*1.5e-15 + 4*5.5*0.04e-15
let lsb_c = unit_f*reference

* EXCURSIONS AND CHARGE BY PHASE
* tracking: rst high; open: rst low, sample high; first: first trial; code: the code held.
* The charge through xlsbn counts while top_lsb floats, from 2 ns after rst falls (past the
* gate's own feedthrough) until rst rises, and includes the junction's displacement charge.
let lsb = v(xdac.top_lsb)
let below = lsb lt 0
let copy_q = integ(i(vcopy))
let off_q = integ(abs(i(voff))*below)
let below_ns = integ(below)
let tracking_min = 1
let open_min = 1
let first_min = 1
let code_min = 1
let code_max = -1
let leak_c = 0
let start = 2u
repeat 5
  let sample_fall = start
  let rst_fall = start - 0.5u
  let track_start = start + 1.5u
  let track_end = start - 1.5u
  if track_end lt 0
    let track_end = 0.01u
  end
  let trial_end = start + 0.5u
  meas tran phase_min min v(xdac.top_lsb) from=$&track_end to=$&rst_fall > /dev/null
  let tracking_min = tracking_min + (phase_min - tracking_min)*(phase_min lt tracking_min)
  meas tran phase_min min v(xdac.top_lsb) from=$&rst_fall to=$&sample_fall > /dev/null
  let open_min = open_min + (phase_min - open_min)*(phase_min lt open_min)
  meas tran phase_min min v(xdac.top_lsb) from=$&sample_fall to=$&trial_end > /dev/null
  let first_min = first_min + (phase_min - first_min)*(phase_min lt first_min)
  meas tran phase_min min v(xdac.top_lsb) from=$&trial_end to=$&track_start > /dev/null
  let code_min = code_min + (phase_min - code_min)*(phase_min lt code_min)
  meas tran phase_max max v(xdac.top_lsb) from=$&trial_end to=$&track_start > /dev/null
  let code_max = code_max + (phase_max - code_max)*(phase_max gt code_max)
  let window_start = rst_fall + 2n
  meas tran q_start find copy_q at=$&window_start > /dev/null
  meas tran q_end find copy_q at=$&track_start > /dev/null
  let q = abs(q_end - q_start)
  let leak_c = leak_c + (q - leak_c)*(q gt leak_c)
  let start = start + 3u
end

let top_lsb_min_v = vecmin(lsb)
let top_lsb_max_v = vecmax(lsb)
let at_minimum = lsb le top_lsb_min_v
let deep = lsb lt top_lsb_min_v/2
let deep_ns = integ(deep)
let top_lsb_min_us = vecmax(at_minimum*time)*1e6
let floating_min_v = open_min
let floating_min_v = floating_min_v + (first_min - floating_min_v)*(first_min lt floating_min_v)
let floating_min_v = floating_min_v + (code_min - floating_min_v)*(code_min lt floating_min_v)
let leak_lsb = leak_c/lsb_c
let off_dip_lsb = off_q[length(off_q) - 1]/lsb_c
let below_vss_ns = below_ns[length(below_ns) - 1]*1e9
let deepest_ns = deep_ns[length(deep_ns) - 1]*1e9
print tracking_min open_min first_min code_min code_max
print top_lsb_min_v top_lsb_min_us top_lsb_max_v floating_min_v
print leak_lsb off_dip_lsb below_vss_ns deepest_ns

* Current of xlsbn with rst low, against the depth of top_lsb below vss
dc vprobe -0.6 0 0.01
let leak = abs(i(vprobe))
meas dc leak_200mv find leak at=-0.2 > /dev/null
meas dc leak_300mv find leak at=-0.3 > /dev/null
meas dc leak_400mv find leak at=-0.4 > /dev/null
meas dc leak_500mv find leak at=-0.5 > /dev/null
let leak_200mv_na = leak_200mv*1e9
let leak_300mv_na = leak_300mv*1e9
let leak_400mv_na = leak_400mv*1e9
let leak_500mv_na = leak_500mv*1e9
print leak_200mv_na leak_300mv_na leak_400mv_na leak_500mv_na
.endc
.end
