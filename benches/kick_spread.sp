KOLSAR kick_spread: in-core comparator threshold at four code states after a walk, DAC core and comparator


* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100

* CONTROL
* Typed out by scripts/thresholds.py. Each conversion tracks for 1 us, samples when rst falls and walks
* its trial codes at 1 us cycles, every earlier decision set towards the state that it decides.
vsample sample_source 0 pwl(0 0 0.5000u 0 0.5020u {vdd} 2.0000u {vdd} 2.0020u 0 6.5000u 0
+ 6.5020u {vdd} 8.0000u {vdd} 8.0020u 0 12.5000u 0 12.5020u {vdd} 14.0000u {vdd}
+ 14.0020u 0 18.5000u 0 18.5020u {vdd} 20.0000u {vdd} 20.0020u 0 24.5000u 0
+ 24.5020u {vdd} 26.0000u {vdd} 26.0020u 0 30.5000u 0 30.5020u {vdd} 32.0000u {vdd}
+ 32.0020u 0 33.5000u 0 33.5020u {vdd} 35.0000u {vdd} 35.0020u 0 36.5000u 0
+ 36.5020u {vdd} 38.0000u {vdd} 38.0020u 0 39.5000u 0 39.5020u {vdd} 41.0000u {vdd}
+ 41.0020u 0 42.5000u 0 42.5020u {vdd} 44.0000u {vdd} 44.0020u 0 48.5000u 0
+ 48.5020u {vdd} 50.0000u {vdd} 50.0020u 0 54.5000u 0 54.5020u {vdd} 56.0000u {vdd}
+ 56.0020u 0 60.5000u 0 60.5020u {vdd} 62.0000u {vdd} 62.0020u 0 66.5000u 0
+ 66.5020u {vdd} 68.0000u {vdd} 68.0020u 0 75.5000u 0 75.5020u {vdd} 77.0000u {vdd}
+ 77.0020u 0 84.5000u 0 84.5020u {vdd} 86.0000u {vdd} 86.0020u 0 93.5000u 0
+ 93.5020u {vdd} 95.0000u {vdd} 95.0020u 0)
vrst rst_source 0 pwl(0 0 0.5000u 0 0.5020u {vdd} 1.5000u {vdd} 1.5020u 0 6.5000u 0
+ 6.5020u {vdd} 7.5000u {vdd} 7.5020u 0 12.5000u 0 12.5020u {vdd} 13.5000u {vdd}
+ 13.5020u 0 18.5000u 0 18.5020u {vdd} 19.5000u {vdd} 19.5020u 0 24.5000u 0
+ 24.5020u {vdd} 25.5000u {vdd} 25.5020u 0 30.5000u 0 30.5020u {vdd} 31.5000u {vdd}
+ 31.5020u 0 33.5000u 0 33.5020u {vdd} 34.5000u {vdd} 34.5020u 0 36.5000u 0
+ 36.5020u {vdd} 37.5000u {vdd} 37.5020u 0 39.5000u 0 39.5020u {vdd} 40.5000u {vdd}
+ 40.5020u 0 42.5000u 0 42.5020u {vdd} 43.5000u {vdd} 43.5020u 0 48.5000u 0
+ 48.5020u {vdd} 49.5000u {vdd} 49.5020u 0 54.5000u 0 54.5020u {vdd} 55.5000u {vdd}
+ 55.5020u 0 60.5000u 0 60.5020u {vdd} 61.5000u {vdd} 61.5020u 0 66.5000u 0
+ 66.5020u {vdd} 67.5000u {vdd} 67.5020u 0 75.5000u 0 75.5020u {vdd} 76.5000u {vdd}
+ 76.5020u 0 84.5000u 0 84.5020u {vdd} 85.5000u {vdd} 85.5020u 0 93.5000u 0
+ 93.5020u {vdd} 94.5000u {vdd} 94.5020u 0)
vclk clk_source 0 pwl(0 0 2.5000u 0 2.5020u {vdd} 3.0000u {vdd} 3.0020u 0 3.5000u 0
+ 3.5020u {vdd} 4.0000u {vdd} 4.0020u 0 4.5000u 0 4.5020u {vdd} 5.0000u {vdd}
+ 5.0020u 0 5.5000u 0 5.5020u {vdd} 6.0000u {vdd} 6.0020u 0 8.5000u 0
+ 8.5020u {vdd} 9.0000u {vdd} 9.0020u 0 9.5000u 0 9.5020u {vdd} 10.0000u {vdd}
+ 10.0020u 0 10.5000u 0 10.5020u {vdd} 11.0000u {vdd} 11.0020u 0 11.5000u 0
+ 11.5020u {vdd} 12.0000u {vdd} 12.0020u 0 14.5000u 0 14.5020u {vdd} 15.0000u {vdd}
+ 15.0020u 0 15.5000u 0 15.5020u {vdd} 16.0000u {vdd} 16.0020u 0 16.5000u 0
+ 16.5020u {vdd} 17.0000u {vdd} 17.0020u 0 17.5000u 0 17.5020u {vdd} 18.0000u {vdd}
+ 18.0020u 0 20.5000u 0 20.5020u {vdd} 21.0000u {vdd} 21.0020u 0 21.5000u 0
+ 21.5020u {vdd} 22.0000u {vdd} 22.0020u 0 22.5000u 0 22.5020u {vdd} 23.0000u {vdd}
+ 23.0020u 0 23.5000u 0 23.5020u {vdd} 24.0000u {vdd} 24.0020u 0 26.5000u 0
+ 26.5020u {vdd} 27.0000u {vdd} 27.0020u 0 27.5000u 0 27.5020u {vdd} 28.0000u {vdd}
+ 28.0020u 0 28.5000u 0 28.5020u {vdd} 29.0000u {vdd} 29.0020u 0 29.5000u 0
+ 29.5020u {vdd} 30.0000u {vdd} 30.0020u 0 32.5000u 0 32.5020u {vdd} 33.0000u {vdd}
+ 33.0020u 0 35.5000u 0 35.5020u {vdd} 36.0000u {vdd} 36.0020u 0 38.5000u 0
+ 38.5020u {vdd} 39.0000u {vdd} 39.0020u 0 41.5000u 0 41.5020u {vdd} 42.0000u {vdd}
+ 42.0020u 0 44.5000u 0 44.5020u {vdd} 45.0000u {vdd} 45.0020u 0 45.5000u 0
+ 45.5020u {vdd} 46.0000u {vdd} 46.0020u 0 46.5000u 0 46.5020u {vdd} 47.0000u {vdd}
+ 47.0020u 0 47.5000u 0 47.5020u {vdd} 48.0000u {vdd} 48.0020u 0 50.5000u 0
+ 50.5020u {vdd} 51.0000u {vdd} 51.0020u 0 51.5000u 0 51.5020u {vdd} 52.0000u {vdd}
+ 52.0020u 0 52.5000u 0 52.5020u {vdd} 53.0000u {vdd} 53.0020u 0 53.5000u 0
+ 53.5020u {vdd} 54.0000u {vdd} 54.0020u 0 56.5000u 0 56.5020u {vdd} 57.0000u {vdd}
+ 57.0020u 0 57.5000u 0 57.5020u {vdd} 58.0000u {vdd} 58.0020u 0 58.5000u 0
+ 58.5020u {vdd} 59.0000u {vdd} 59.0020u 0 59.5000u 0 59.5020u {vdd} 60.0000u {vdd}
+ 60.0020u 0 62.5000u 0 62.5020u {vdd} 63.0000u {vdd} 63.0020u 0 63.5000u 0
+ 63.5020u {vdd} 64.0000u {vdd} 64.0020u 0 64.5000u 0 64.5020u {vdd} 65.0000u {vdd}
+ 65.0020u 0 65.5000u 0 65.5020u {vdd} 66.0000u {vdd} 66.0020u 0 68.5000u 0
+ 68.5020u {vdd} 69.0000u {vdd} 69.0020u 0 69.5000u 0 69.5020u {vdd} 70.0000u {vdd}
+ 70.0020u 0 70.5000u 0 70.5020u {vdd} 71.0000u {vdd} 71.0020u 0 71.5000u 0
+ 71.5020u {vdd} 72.0000u {vdd} 72.0020u 0 72.5000u 0 72.5020u {vdd} 73.0000u {vdd}
+ 73.0020u 0 73.5000u 0 73.5020u {vdd} 74.0000u {vdd} 74.0020u 0 74.5000u 0
+ 74.5020u {vdd} 75.0000u {vdd} 75.0020u 0 77.5000u 0 77.5020u {vdd} 78.0000u {vdd}
+ 78.0020u 0 78.5000u 0 78.5020u {vdd} 79.0000u {vdd} 79.0020u 0 79.5000u 0
+ 79.5020u {vdd} 80.0000u {vdd} 80.0020u 0 80.5000u 0 80.5020u {vdd} 81.0000u {vdd}
+ 81.0020u 0 81.5000u 0 81.5020u {vdd} 82.0000u {vdd} 82.0020u 0 82.5000u 0
+ 82.5020u {vdd} 83.0000u {vdd} 83.0020u 0 83.5000u 0 83.5020u {vdd} 84.0000u {vdd}
+ 84.0020u 0 86.5000u 0 86.5020u {vdd} 87.0000u {vdd} 87.0020u 0 87.5000u 0
+ 87.5020u {vdd} 88.0000u {vdd} 88.0020u 0 88.5000u 0 88.5020u {vdd} 89.0000u {vdd}
+ 89.0020u 0 89.5000u 0 89.5020u {vdd} 90.0000u {vdd} 90.0020u 0 90.5000u 0
+ 90.5020u {vdd} 91.0000u {vdd} 91.0020u 0 91.5000u 0 91.5020u {vdd} 92.0000u {vdd}
+ 92.0020u 0 92.5000u 0 92.5020u {vdd} 93.0000u {vdd} 93.0020u 0 95.5000u 0
+ 95.5020u {vdd} 96.0000u {vdd} 96.0020u 0 96.5000u 0 96.5020u {vdd} 97.0000u {vdd}
+ 97.0020u 0 97.5000u 0 97.5020u {vdd} 98.0000u {vdd} 98.0020u 0 98.5000u 0
+ 98.5020u {vdd} 99.0000u {vdd} 99.0020u 0 99.5000u 0 99.5020u {vdd} 100.0000u {vdd}
+ 100.0020u 0 100.5000u 0 100.5020u {vdd} 101.0000u {vdd} 101.0020u 0 101.5000u 0
+ 101.5020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd7 d7_source 0 pwl(0 0 2.0000u 0 2.0020u {vdd} 3.0000u {vdd} 3.0020u 0 8.0000u 0
+ 8.0020u {vdd} 9.0000u {vdd} 9.0020u 0 14.0000u 0 14.0020u {vdd} 15.0000u {vdd}
+ 15.0020u 0 20.0000u 0 20.0020u {vdd} 21.0000u {vdd} 21.0020u 0 26.0000u 0
+ 26.0020u {vdd} 27.0000u {vdd} 27.0020u 0 32.0000u 0 32.0020u {vdd} 33.0000u {vdd}
+ 33.0020u 0 35.0000u 0 35.0020u {vdd} 36.0000u {vdd} 36.0020u 0 38.0000u 0
+ 38.0020u {vdd} 39.0000u {vdd} 39.0020u 0 41.0000u 0 41.0020u {vdd} 42.0000u {vdd}
+ 42.0020u 0 44.0000u 0 44.0020u {vdd} 48.0000u {vdd} 48.0020u 0 50.0000u 0
+ 50.0020u {vdd} 54.0000u {vdd} 54.0020u 0 56.0000u 0 56.0020u {vdd} 60.0000u {vdd}
+ 60.0020u 0 62.0000u 0 62.0020u {vdd} 66.0000u {vdd} 66.0020u 0 68.0000u 0
+ 68.0020u {vdd} 75.0000u {vdd} 75.0020u 0 77.0000u 0 77.0020u {vdd} 84.0000u {vdd}
+ 84.0020u 0 86.0000u 0 86.0020u {vdd} 93.0000u {vdd} 93.0020u 0 95.0000u 0
+ 95.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd6 d6_source 0 pwl(0 0 3.0000u 0 3.0020u {vdd} 4.0000u {vdd} 4.0020u 0 9.0000u 0
+ 9.0020u {vdd} 10.0000u {vdd} 10.0020u 0 15.0000u 0 15.0020u {vdd} 16.0000u {vdd}
+ 16.0020u 0 21.0000u 0 21.0020u {vdd} 22.0000u {vdd} 22.0020u 0 27.0000u 0
+ 27.0020u {vdd} 28.0000u {vdd} 28.0020u 0 45.0000u 0 45.0020u {vdd} 48.0000u {vdd}
+ 48.0020u 0 51.0000u 0 51.0020u {vdd} 54.0000u {vdd} 54.0020u 0 57.0000u 0
+ 57.0020u {vdd} 60.0000u {vdd} 60.0020u 0 63.0000u 0 63.0020u {vdd} 66.0000u {vdd}
+ 66.0020u 0 69.0000u 0 69.0020u {vdd} 75.0000u {vdd} 75.0020u 0 78.0000u 0
+ 78.0020u {vdd} 84.0000u {vdd} 84.0020u 0 87.0000u 0 87.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 96.0000u 0 96.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd5 d5_source 0 pwl(0 0 4.0000u 0 4.0020u {vdd} 5.0000u {vdd} 5.0020u 0 10.0000u 0
+ 10.0020u {vdd} 11.0000u {vdd} 11.0020u 0 16.0000u 0 16.0020u {vdd} 17.0000u {vdd}
+ 17.0020u 0 22.0000u 0 22.0020u {vdd} 23.0000u {vdd} 23.0020u 0 28.0000u 0
+ 28.0020u {vdd} 29.0000u {vdd} 29.0020u 0 46.0000u 0 46.0020u {vdd} 48.0000u {vdd}
+ 48.0020u 0 52.0000u 0 52.0020u {vdd} 54.0000u {vdd} 54.0020u 0 58.0000u 0
+ 58.0020u {vdd} 60.0000u {vdd} 60.0020u 0 64.0000u 0 64.0020u {vdd} 66.0000u {vdd}
+ 66.0020u 0 70.0000u 0 70.0020u {vdd} 75.0000u {vdd} 75.0020u 0 79.0000u 0
+ 79.0020u {vdd} 84.0000u {vdd} 84.0020u 0 88.0000u 0 88.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 97.0000u 0 97.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd4 d4_source 0 pwl(0 0 5.0000u 0 5.0020u {vdd} 6.0000u {vdd} 6.0020u 0 11.0000u 0
+ 11.0020u {vdd} 12.0000u {vdd} 12.0020u 0 17.0000u 0 17.0020u {vdd} 18.0000u {vdd}
+ 18.0020u 0 23.0000u 0 23.0020u {vdd} 24.0000u {vdd} 24.0020u 0 29.0000u 0
+ 29.0020u {vdd} 30.0000u {vdd} 30.0020u 0 47.0000u 0 47.0020u {vdd} 48.0000u {vdd}
+ 48.0020u 0 53.0000u 0 53.0020u {vdd} 54.0000u {vdd} 54.0020u 0 59.0000u 0
+ 59.0020u {vdd} 60.0000u {vdd} 60.0020u 0 65.0000u 0 65.0020u {vdd} 66.0000u {vdd}
+ 66.0020u 0 71.0000u 0 71.0020u {vdd} 75.0000u {vdd} 75.0020u 0 80.0000u 0
+ 80.0020u {vdd} 84.0000u {vdd} 84.0020u 0 89.0000u 0 89.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 98.0000u 0 98.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd3 d3_source 0 pwl(0 0 72.0000u 0 72.0020u {vdd} 75.0000u {vdd} 75.0020u 0 81.0000u 0
+ 81.0020u {vdd} 84.0000u {vdd} 84.0020u 0 90.0000u 0 90.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 99.0000u 0 99.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd2 d2_source 0 pwl(0 0 73.0000u 0 73.0020u {vdd} 75.0000u {vdd} 75.0020u 0 82.0000u 0
+ 82.0020u {vdd} 84.0000u {vdd} 84.0020u 0 91.0000u 0 91.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 100.0000u 0 100.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd1 d1_source 0 pwl(0 0 74.0000u 0 74.0020u {vdd} 75.0000u {vdd} 75.0020u 0 83.0000u 0
+ 83.0020u {vdd} 84.0000u {vdd} 84.0020u 0 92.0000u 0 92.0020u {vdd} 93.0000u {vdd}
+ 93.0020u 0 101.0000u 0 101.0020u {vdd} 102.0000u {vdd} 102.0020u 0)
vd0 d0_source 0 pwl(0 0 1u 0)
ven en_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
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
rd0 d0_source d0 100
vlow low_source 0 0
rfast low_source vcm_fast 100
vhigh high_source 0 {vdd}
rvcm_en high_source vcm_en 100

* INPUT
* A staircase of levels around each state's trial level, one a conversion, changed as tracking starts.
vin vin_source 0 pwl(0 {15.75*vref/256} 6.5000u {15.75*vref/256} 6.5020u {15.75*vref/256} 12.5000u {15.75*vref/256}
+ 12.5020u {16.0*vref/256} 18.5000u {16.0*vref/256} 18.5020u {16.25*vref/256} 24.5000u {16.25*vref/256}
+ 24.5020u {16.5*vref/256} 30.5000u {16.5*vref/256} 30.5020u {127.75*vref/256} 33.5000u {127.75*vref/256}
+ 33.5020u {128.0*vref/256} 36.5000u {128.0*vref/256} 36.5020u {128.25*vref/256} 39.5000u {128.25*vref/256}
+ 39.5020u {128.5*vref/256} 42.5000u {128.5*vref/256} 42.5020u {239.75*vref/256} 48.5000u {239.75*vref/256}
+ 48.5020u {240.0*vref/256} 54.5000u {240.0*vref/256} 54.5020u {240.25*vref/256} 60.5000u {240.25*vref/256}
+ 60.5020u {240.5*vref/256} 66.5000u {240.5*vref/256} 66.5020u {253.75*vref/256} 75.5000u {253.75*vref/256}
+ 75.5020u {254.0*vref/256} 84.5000u {254.0*vref/256} 84.5020u {254.25*vref/256} 93.5000u {254.25*vref/256}
+ 93.5020u {254.5*vref/256})
rin vin_source vin 1k

* CORE WITHOUT THE LOGIC
xsample vin vs sample vdd 0 sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xvcm vref vcm vcm_en vcm_fast vdd 0 vcm_gen
xcmp top ref clk_cmp cmp_en cmp vdd 0 comparator
ccmp cmp 0 5f

* STEP CONTROL
* The comparator's inner nodes hold less charge than the default chgtol, so truncation control
* hardly sees them. Each source puts a breakpoint every break_step through the window around one
* deciding clk_cmp edge, which holds the step there to break_step while it stays long elsewhere.
.param break_step=20p
.param window=5n
vbreak000 break000 0 pulse(0 1 11499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak001 break001 0 pulse(0 1 17499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak002 break002 0 pulse(0 1 23499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak003 break003 0 pulse(0 1 29499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak004 break004 0 pulse(0 1 32499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak005 break005 0 pulse(0 1 35499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak006 break006 0 pulse(0 1 38499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak007 break007 0 pulse(0 1 41499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak008 break008 0 pulse(0 1 47499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak009 break009 0 pulse(0 1 53499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak010 break010 0 pulse(0 1 59499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak011 break011 0 pulse(0 1 65499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak012 break012 0 pulse(0 1 74499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak013 break013 0 pulse(0 1 83499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak014 break014 0 pulse(0 1 92499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})
vbreak015 break015 0 pulse(0 1 101499.500n {break_step} {break_step} {break_step} {4*break_step} {window/(4*break_step)})

.tran 1n 102.5000u 0 20n
.control
save v(clk_cmp) v(cmp) v(top) v(ref) v(vdd) v(vin_source) v(xcmp.fn_p) v(xcmp.fn_n)
run
meas tran supply find v(vdd) at=0.1u
let trip = supply/2
set trip = $&trip
let level = 0.5*supply
set level = $&level
let common = (v(xcmp.fn_p) + v(xcmp.fn_n))/2

* DECISIONS
* For the last trial of each conversion: top minus ref 1 ns before clk_cmp starts to rise, the
* decision 0.4 us after it (1 when top is above the threshold), and fn_n minus fn_p when the first
* stage's common mode has fallen to the read level, which is linear in the residue near the threshold.
compose states values 16 16 16 16 128 128 128 128 240 240 240 240 254 254 254 254
compose inputs values 15.75 16 16.25 16.5 127.75 128 128.25 128.5 239.75 240 240.25 240.5 253.75 254 254.25 254.5
compose edges values 11.5000u 17.5000u 23.5000u 29.5000u 32.5000u 35.5000u 38.5000u 41.5000u 47.5000u 53.5000u 59.5000u 65.5000u 74.5000u 83.5000u 92.5000u 101.5000u
let index = 0
while index < 16
  let before = edges[index] - 1n
  let read_at = edges[index] + 0.4u
  let from = edges[index] - 1n
  meas tran top_before find v(top) at=$&before > /dev/null
  meas tran ref_before find v(ref) at=$&before > /dev/null
  meas tran vin_before find v(vin_source) at=$&before > /dev/null
  meas tran out find v(cmp) at=$&read_at > /dev/null
  meas tran released when common=$level fall=1 from=$&from > /dev/null
  meas tran fn_p find v(xcmp.fn_p) at=released > /dev/null
  meas tran fn_n find v(xcmp.fn_n) at=released > /dev/null
  let residue = top_before - ref_before
  let decided = out gt trip
  let differential = fn_n - fn_p
  let state = states[index]
  echo decision $&state $&vin_before $&residue $&decided $&differential
  let index = index + 1
end
echo decisions done
.endc
.end
