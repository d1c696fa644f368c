.subckt top_switch top ref top_lsb vcm rst vdd vss
* GATE DRIVE
xinvp rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinvn rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* TOP AND REF RESET
* The two gates must stay identical so that their charge injection is common mode.
* Each NMOS is a stack of two minimum-length devices. A single one leaked about 1 nA from vcm
* into top at fast_hot while top sat near vss in the first trial of an input near vref, and
* longer ones leak several times more.
xtopn top rst top_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtopn2 top_stack rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtopp top rst_b vcm vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrefn ref rst ref_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrefn2 ref_stack rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrefp ref rst_b vcm vdd sg13_lv_pmos w=1u l=0.26u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LSB TOP RESET
xlsbn top_lsb rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; smallest, since its junction adds to Cp
.ends
