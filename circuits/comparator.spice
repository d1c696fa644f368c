.subckt comparator inp inn clk en out vdd vss

* DECISION DONE
* done_b falls once the SR latch agrees with the second stage and stays low until clk falls, so both
* stages return to reset while the SR latch holds the decision. The input PMOS pair leaks about 1 nA through its
* gates while it integrates with top near vss, and a first stage left on for the whole clk phase
* moved top by a quarter LSB at fast_hot.
xdec_p1 dec_mid1 set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdec_p2 decided out_bar dec_mid1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdec_p3 dec_mid2 clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdec_p4 decided out dec_mid2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdec_n1 decided set_b dec_low vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdec_n2 decided out_bar dec_low vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdec_n3 dec_low clear_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdec_n4 dec_low out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xund_p undecided decided vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xund_n undecided decided vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xheld_p1 held done_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xheld_p2 held undecided vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xheld_n1 held done_b held_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xheld_n2 held_mid undecided vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdone_p1 done_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdone_p2 done_b held vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdone_n1 done_b clk done_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdone_n2 done_mid held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* CLOCK AND ENABLE GATING
* clk_int is clk, en and done_b, clk_bar its complement. With en low both stages sit in reset
xgate_pa clk_bar clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgate_pb clk_bar en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgate_pc clk_bar done_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xgate_na clk_bar clk gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgate_nb gate_mid en gate_low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgate_nc gate_low done_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclk_p clk_int clk_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclk_n clk_int clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xen_p en_bar en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xen_n en_bar en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u

* FIRST STAGE, NMOS PAIR
* fn_p falls faster when inp is above inn
* The pair's threshold mismatch was most of the offset (7 of 8.6 mV sigma at typical), so it has
* four times the area of the first 2 um by 0.3 um pair at the same W/L, which keeps its current.
xtail_n tail_n clk_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xin_np fn_p inp tail_n vss sg13_lv_nmos w=4u l=0.6u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin_nn fn_n inn tail_n vss sg13_lv_nmos w=4u l=0.6u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xpre_p fn_p clk_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpre_n fn_n clk_int vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* FIRST STAGE, PMOS PAIR
* The NMOS pair alone is off near 0.3 V at slow_cold. The PMOS pair charges gp_n faster
* when inp is above inn, and gp_n then helps discharge fn_p, so both pairs push the same way.
* Its turn-on kick roughly offsets that of the NMOS pair, so its gate area follows that pair's
* (4 um by 0.4 um, the W/L of the first 3 um by 0.3 um pair). At 6 um by 0.3 um it lifted top and ref by
* 13 mV at each clk edge at fast_hot, and the unequal source impedances of top and ref turned that
* into a code-dependent differential of 1 to 3 mV while the first stage integrated.
xtail_p tail_p clk_bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin_pp gp_p inp tail_p vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xin_pn gp_n inn tail_p vdd sg13_lv_pmos w=4u l=0.4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xdis_p gp_p clk_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xdis_n gp_n clk_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* At fast_hot the PMOS path carries part of the decision, and fold devices of 0.3 um by 0.13 um
* then gave about 3 mV of offset sigma. They keep their W/L at nine times the area.
xfold_p fn_p gp_n vss vss sg13_lv_nmos w=0.9u l=0.39u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
xfold_n fn_n gp_p vss vss sg13_lv_nmos w=0.9u l=0.39u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u

* SECOND STAGE
* fn_p releases latch_p, so latch_p rises when inp is above inn
* The first stage's gain to the release point was only about four, so release devices and latch PMOS
* of 1 um by 0.13 um added 4.8 mV of offset sigma at the input. Both keep their W/L at a larger area.
xtail_l tail_l clk_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlat_pp latch_p latch_n tail_l vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlat_pn latch_n latch_p tail_l vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlat_np latch_p latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlat_nn latch_n latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_p latch_p fn_p vss vss sg13_lv_nmos w=2.8u l=0.36u ng=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u
xrel_n latch_n fn_n vss vss sg13_lv_nmos w=2.8u l=0.36u ng=1 as=0.812p ad=0.812p ps=6.18u pd=6.18u

* SR LATCH
* The latch outputs see two equal inverters whatever the held decision, so the state of the
* SR latch does not load one side of the second stage more than the other.
xset_p set_b latch_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xset_n set_b latch_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xclr_p clear_b latch_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xclr_n clear_b latch_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* out = NAND(set_b, out_bar) and out_bar = NAND(clear_b, out, en), so en low clears out in sleep
xq_p1 out set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_p2 out out_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_n1 out set_b q_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xq_n2 q_mid out_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xqb_p1 out_bar clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_p2 out_bar out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_p3 out_bar en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_n1 out_bar clear_b qb_mid1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_n2 qb_mid1 out qb_mid2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_n3 qb_mid2 en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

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
