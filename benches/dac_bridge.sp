KOLSAR dac_bridge: weight of the LSB array against the MSB array
.include $ROOT/circuits/comparator.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vcm_source vcm_source 0 {vref/2}
rvcm vcm_source vcm 400k
cvcm vcm 0 10p
vs_source vs_source 0 {vref/2}
rvs vs_source vs 1k

* CODES
* The array is reset at code 16 with the LSB plates low, as in a conversion, so that top
* stays within 16 LSB of vcm. There the reset switch leaks least and the comparator's
* input capacitance is the same at every code. Codes 0, 15 and 16 are held for 1 us each.
vlow low 0 0
rsample low sample 100
vrst rst_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst rst_source rst 100
vd4 d4_source 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3.5u 0 3.502u {vdd})
vd3 d3_source 0 pwl(0 0 2.5u 0 2.502u {vdd} 3.5u {vdd} 3.502u 0)
rd7 low d7 100
rd6 low d6 100
rd5 low d5 100
rd4 d4_source d4 100
rd3 d3_source d3 100
rd2 d3_source d2 100
rd1 d3_source d1 100
rd0 d3_source d0 100

* DAC CORE AND COMPARATOR LOAD
xdac vs vref vcm sample rst d7 d6 d5 d4 d3 d2 d1 d0 top ref vdd 0 dac
xcmp top ref low vdd cmp vdd 0 comparator
ccmp cmp 0 5f

.tran 2n 4.5u
.control
save v(top) v(ref)
run
let residue = v(top) - v(ref)
meas tran v0 find residue at=2.45u
meas tran v15 find residue at=3.45u
meas tran v16 find residue at=4.45u
let lsb_mv = 1000*(v16 - v0)/16
let lsb_array_lsb = 16*(v15 - v0)/(v16 - v0)
let bridge_error_signed_lsb = lsb_array_lsb - 15
let bridge_error_lsb = abs(bridge_error_signed_lsb)
print lsb_mv lsb_array_lsb bridge_error_signed_lsb bridge_error_lsb
.endc
.end
