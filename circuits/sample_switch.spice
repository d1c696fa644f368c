.subckt sample_switch vin vs sample vdd vss
* GATE DRIVE
xinvp sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinvn sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* PASS GATE
* Both halves use l=0.26u. In ss at -40 C this conducts at mid-rail several times
* better than minimum length for the same W/L, because of the reverse short-channel effect.
xpassn vin sample vs vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 6.5 kOhm worst, near 0.6 V in slow_cold
xpassp vin sample_b vs vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends
