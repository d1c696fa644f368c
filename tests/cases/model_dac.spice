.subckt dac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd vss
X0 top bm3 cap_cmim l=5.5u w=5.5u
X1 top bm3 cap_cmim l=5.5u w=5.5u
X2 top bs cap_cmim l=5.5u w=5.5u
X3 top_lsb bl0 cap_cmim l=5.5u w=5.5u
X4 top_lsb vss cap_cmim l=5.5u w=5.5u
X5 top_lsb top cap_cmim l=5.69u
+ w=5.71u
X6 ref ref_plate cap_cmim l=5.5u w=5.5u
X7 vss vss cap_cmim l=5.5u w=5.5u
X9 top bm2 cap_cmim l=5.5u w=5.5u
X10 top bm1 cap_cmim l=5.5u w=5.5u
X11 top bm0 cap_cmim l=5.5u w=5.5u
X12 top_lsb bl3 cap_cmim l=5.5u w=5.5u
X13 top_lsb bl2 cap_cmim l=5.5u w=5.5u
X14 bl1 top_lsb cap_cmim l=5.5u w=5.5u
X8 top rst top_stack vss sg13_lv_nmos ad=0.29p pd=2.58u as=0.29p ps=2.58u w=1u l=0.13u
Cw0 top bm3 1.5e-15
Cw1 top_lsb top 2e-15
Cw2 top ref 20f
Cw3 bm2 ref 0.2e-15
Cw4 top vss 30e-15
Cw5 top_lsb d3 0.01e-15
Cw6 bl0 bl1 4e-15
Cw7 bl2 top 0.1e-15
Cw8 ref_plate ref 7e-15
.ends dac
.subckt comparator inp inn clk en out vdd vss
X0 out inp vss vss sg13_lv_nmos w=1u l=0.13u
.ends comparator
