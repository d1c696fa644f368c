.subckt sar_logic_load sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0 bus vdd vss

* SAMPLE
* sample_switch inverter and pass NMOS, then the sample inverter and hold gate input of nine dac_switch
xss sample sample_b vdd vss load_inverter
xss_pass bus sample bus vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xs7 sample vdd vss load_plate_select
xs6 sample vdd vss load_plate_select
xs5 sample vdd vss load_plate_select
xs4 sample vdd vss load_plate_select
xss0 sample vdd vss load_plate_select
xs3 sample vdd vss load_plate_select
xs2 sample vdd vss load_plate_select
xs1 sample vdd vss load_plate_select
xs0 sample vdd vss load_plate_select
xwire_sample sample vss cparasitic c=20f

* RST
* top_switch inverter and the three reset NMOS, the top and ref pair with their channels near vcm
xrst rst rst_b vdd vss load_inverter
xrst_top bus rst bus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrst_ref bus rst bus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrst_lsb vss rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xwire_rst rst vss cparasitic c=10f

* COMPARATOR CLOCK AND ENABLE
xclk_p clk_bar clk_cmp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclk_n clk_bar clk_cmp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwire_clk_cmp clk_cmp vss cparasitic c=10f
xen_p en_gate cmp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xen_n en_gate cmp_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xen_inp en_bar cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xen_inn en_bar cmp_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xwire_cmp_en cmp_en vss cparasitic c=10f

* VCM_GEN ENABLES
xvcm_en_p vcm_en_bar vcm_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xvcm_en_n vcm_en_bar vcm_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xwire_vcm_en vcm_en vss cparasitic c=10f
xfast_p fast_bar vcm_fast vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfast_n fast_bar vcm_fast vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xfast_sw vss vcm_fast vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xfast_link bus vcm_fast bus vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwire_vcm_fast vcm_fast vss cparasitic c=10f

* TRIAL BITS
xd7 d7 vdd vss load_plate_select
xd6 d6 vdd vss load_plate_select
xd5 d5 vdd vss load_plate_select
xd4 d4 vdd vss load_plate_select
xd3 d3 vdd vss load_plate_select
xd2 d2 vdd vss load_plate_select
xd1 d1 vdd vss load_plate_select
xd0 d0 vdd vss load_plate_select
xwire_d7 d7 vss cparasitic c=10f
xwire_d6 d6 vss cparasitic c=10f
xwire_d5 d5 vss cparasitic c=10f
xwire_d4 d4 vss cparasitic c=10f
xwire_d3 d3 vss cparasitic c=10f
xwire_d2 d2 vss cparasitic c=10f
xwire_d1 d1 vss cparasitic c=10f
xwire_d0 d0 vss cparasitic c=10f
.ends

* A dac_switch input drives two gate pairs of 0.6 um PMOS and 0.3 um NMOS, one of them in a stack.
* Both are copied as inverters, so the Miller charge of a switching output is included.
.subckt load_plate_select in vdd vss
xfirst in first vdd vss load_inverter
xsecond in second vdd vss load_inverter
.ends

.subckt load_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends
