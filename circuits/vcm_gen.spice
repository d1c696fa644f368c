.subckt vcm_gen vref vcm en fast vdd vss

* ENABLE INVERTERS
xen_p en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xen_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xfast_p fast_b fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfast_n fast_b fast vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u

* SLOW DIVIDER, ABOUT 0.6 UA FROM VREF
* The upper leg is cut in sleep and vcm is pulled to vss, so every wake starts from the level of a long sleep.
xsw_main vref en_b main_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; gate at vdd is off with vref below vdd
xru1 main_top ru1 vss rhigh w=0.5u l=70u b=0
xru2 ru1 ru2 vss rhigh w=0.5u l=70u b=0
xru3 ru2 ru3 vss rhigh w=0.5u l=70u b=0
xru4 ru3 vcm vss rhigh w=0.5u l=70u b=0
xrl1 vcm rl1 vss rhigh w=0.5u l=70u b=0
xrl2 rl1 rl2 vss rhigh w=0.5u l=70u b=0
xrl3 rl2 rl3 vss rhigh w=0.5u l=70u b=0
xrl4 rl3 vss vss rhigh w=0.5u l=70u b=0
xsleep vcm en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; empties the decoupling in about 1 us

* FAST-START LEG, TEN TIMES LOWER
xsw_fast_p vref fast_b fast_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrfu fast_top fast_mid vss rhigh w=0.5u l=28u b=0
xrfl fast_mid fast_bot vss rhigh w=0.5u l=28u b=0
xsw_fast_n fast_bot fast vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xfast_link fast_mid fast vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; keeps the fast leg off vcm in sleep

* DECOUPLING
* NMOS gates over vss, inverted from 0.3 V up at every corner, and unbiased in sleep so the gate oxide leaks nothing.
xdec1 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u ; 1.1 pF each, 10 pF over the corners
xdec2 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec3 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec4 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec5 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec6 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec7 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec8 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec9 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xdec10 vss vcm vss vss sg13_lv_nmos w=10u l=10u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
.ends
