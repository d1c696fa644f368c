.subckt dac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd vss
xarray top top_lsb ref bm3 bm2 bm1 bm0 bs bl3 bl2 bl1 bl0 vss cdac

* MSB SWITCHES
xsw7 bm3 vs vref sample d7 vdd vss dac_switch
xsw6 bm2 vs vref sample d6 vdd vss dac_switch
xsw5 bm1 vs vref sample d5 vdd vss dac_switch
xsw4 bm0 vs vref sample d4 vdd vss dac_switch
xsws bs vs vref sample vss vdd vss dac_switch

* LSB SWITCHES
* The LSB plates never see the input, so they are held at vss while sampling.
xsw3 bl3 vss vref sample d3 vdd vss dac_switch
xsw2 bl2 vss vref sample d2 vdd vss dac_switch
xsw1 bl1 vss vref sample d1 vdd vss dac_switch
xsw0 bl0 vss vref sample d0 vdd vss dac_switch

* RESET
xreset top ref top_lsb vcm rst vdd vss top_switch

xwire_vs vs vss cparasitic c=30f
.ends
