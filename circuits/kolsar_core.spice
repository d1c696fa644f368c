.subckt kolsar_core vin vref sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0 cmp vdd vss
xsample vin vs sample vdd vss sample_switch
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd vss dac
xvcm vref vcm vcm_en vcm_fast vdd vss vcm_gen
xcmp top ref clk_cmp cmp_en cmp vdd vss comparator
.ends
