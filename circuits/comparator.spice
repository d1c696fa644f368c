.subckt comparator inp inn clk en out vdd vss

* CLOCK AND ENABLE GATING
* clk_int is clk and en, clk_bar its complement. With en low both stages sit in reset
xgate_pa clk_bar clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgate_pb clk_bar en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgate_na clk_bar clk gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgate_nb gate_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclk_p clk_int clk_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclk_n clk_int clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xen_p en_bar en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xen_n en_bar en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u

* FIRST STAGE, NMOS PAIR
* fn_p falls faster when inp is above inn
xtail_n tail_n clk_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xin_np fn_p inp tail_n vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xin_nn fn_n inn tail_n vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpre_p fn_p clk_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpre_n fn_n clk_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* FIRST STAGE, PMOS PAIR
* The NMOS pair alone is off near 0.3 V at slow_cold. The PMOS pair charges gp_n faster
* when inp is above inn, and gp_n then helps discharge fn_p, so both pairs push the same way
xtail_p tail_p clk_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin_pp gp_p inp tail_p vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xin_pn gp_n inn tail_p vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xdis_p gp_p clk_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdis_n gp_n clk_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfold_p fn_p gp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfold_n fn_n gp_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* SECOND STAGE
* fn_p releases latch_p, so latch_p rises when inp is above inn
xtail_l tail_l clk_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlat_pp latch_p latch_n tail_l vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlat_pn latch_n latch_p tail_l vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlat_np latch_p latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlat_nn latch_n latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_p latch_p fn_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrel_n latch_n fn_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* SR LATCH
* out = NOR(latch_n, out_bar, en_bar). The en_bar leg clears out in sleep, where both
* latch outputs are low and a plain NOR pair would have no defined state
xq_p1 q_mid1 latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_p2 q_mid2 out_bar q_mid1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_p3 out en_bar q_mid2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_n1 out latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xq_n2 out out_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xq_n3 out en_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xqb_p1 qb_mid latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_p2 out_bar out qb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_n1 out_bar latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xqb_n2 out_bar out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* INTEGRATION CAPACITORS
* Added to slow both integrators and narrow their noise bandwidth. The device
* capacitance alone gave noise near the budget, and the price is power
xcint_fp fn_p vss cap_cmim w=3u l=3u
xcint_fn fn_n vss cap_cmim w=3u l=3u
xcint_gp gp_p vss cap_cmim w=4u l=4u
xcint_gn gp_n vss cap_cmim w=4u l=4u

* WIRE LOADS
xw_fp fn_p vss cparasitic c=2f
xw_fn fn_n vss cparasitic c=2f
xw_gp gp_p vss cparasitic c=2f
xw_gn gp_n vss cparasitic c=2f
xw_lp latch_p vss cparasitic c=2f
xw_ln latch_n vss cparasitic c=2f
xw_ck clk_int vss cparasitic c=3f
xw_cb clk_bar vss cparasitic c=3f
.ends
