.subckt dac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd vss
xarray top top_lsb ref bm3 bm2 bm1 bm0 bs bl3 bl2 bl1 bl0 ref_plate vss cdac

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

* REFERENCE PLATE
* Cr's bottom plate is held at vss through copies of the plate drivers rather than tied to vss.
* ref then takes the comparator's kickback through the same kind of impedance as top, whose
* plates sit behind their drivers. Three drivers for 17 units match top's charge-weighted lag.
xref_plate1 ref_plate vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xref_plate2 ref_plate vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xref_plate3 ref_plate vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* VREF DECOUPLING
* The plates on vref take the comparator's kick through the vref pin's source impedance, so
* the threshold moved with the code. PMOS in inversion (gate on vss, well and diffusions on
* vref) rather than NMOS, because its gate leaks a sixth as much at fast_hot. Eight devices sit
* right of the middle switch row and two right of the bottom row, each a row of 4.2 um fingers.
* 9.71, 9.86 and 10.04 pF at vref = 1.0 V (slow_cold, typical, fast_hot), 0.11 uA of leakage at fast_hot
xdec1 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u ; 2 um fingers keep two thirds of it at 1 GHz in the kit's NQS model, 10 um ones under a third
xdec2 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec3 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec4 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec5 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec6 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec7 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec8 vref vss vref vref sg13_lv_pmos w=37.8u l=2u ng=9 as=7.812p ad=7.812p ps=45.72u pd=45.72u
xdec9 vref vss vref vref sg13_lv_pmos w=50.4u l=2u ng=12 as=10.836p ad=9.576p ps=63.96u pd=54.96u
xdec10 vref vss vref vref sg13_lv_pmos w=50.4u l=2u ng=12 as=10.836p ad=9.576p ps=63.96u pd=54.96u

* RESET
xreset top ref top_lsb vcm rst vdd vss top_switch

.ends
