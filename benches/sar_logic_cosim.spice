.subckt sar_logic_cosim clk en cmp sample rst clk_cmp cmp_en vcm_en vcm_fast d7 d6 d5 d4 d3 d2 d1 d0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss supply={vdd}

* INPUT BRIDGES
abridge_in [clk en cmp] [clk_dig en_dig cmp_dig] bridge_in
.model bridge_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p

* LOGIC
alogic [clk_dig en_dig cmp_dig]
+ [sample_dig rst_b_dig clk_cmp_dig cmp_en_dig vcm_en_dig vcm_fast_dig
+  d7_dig d6_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig
+  dout7_dig dout6_dig dout5_dig dout4_dig dout3_dig dout2_dig dout1_dig dout0_dig done_dig] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=100p

* OUTPUT BRIDGES
* An unknown output is driven to mid-supply, so it cannot pass for a valid level.
abridge_out
+ [sample_dig rst_b_dig clk_cmp_dig cmp_en_dig vcm_en_dig vcm_fast_dig
+  d7_dig d6_dig d5_dig d4_dig d3_dig d2_dig d1_dig d0_dig
+  dout7_dig dout6_dig dout5_dig dout4_dig dout3_dig dout2_dig dout1_dig dout0_dig done_dig]
+ [sample_int rst_b_int clk_cmp_int cmp_en_int vcm_en_int vcm_fast_int
+  d7_int d6_int d5_int d4_int d3_int d2_int d1_int d0_int
+  dout7_int dout6_int dout5_int dout4_int dout3_int dout2_int dout1_int dout0_int done_int] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
xbuf_sample sample sample_int vdd vss sg13g2_buf_2
xinv_rst rst rst_b_int vdd vss sg13g2_inv_2
xbuf_clk_cmp clk_cmp clk_cmp_int vdd vss sg13g2_buf_2
xbuf_cmp_en cmp_en cmp_en_int vdd vss sg13g2_buf_2
xbuf_vcm_en vcm_en vcm_en_int vdd vss sg13g2_buf_2
xbuf_vcm_fast vcm_fast vcm_fast_int vdd vss sg13g2_buf_2
xbuf_d7 d7 d7_int vdd vss sg13g2_buf_2
xbuf_d6 d6 d6_int vdd vss sg13g2_buf_2
xbuf_d5 d5 d5_int vdd vss sg13g2_buf_2
xbuf_d4 d4 d4_int vdd vss sg13g2_buf_2
xbuf_d3 d3 d3_int vdd vss sg13g2_buf_2
xbuf_d2 d2 d2_int vdd vss sg13g2_buf_2
xbuf_d1 d1 d1_int vdd vss sg13g2_buf_2
xbuf_d0 d0 d0_int vdd vss sg13g2_buf_2
xbuf_dout7 dout7 dout7_int vdd vss sg13g2_buf_2
xbuf_dout6 dout6 dout6_int vdd vss sg13g2_buf_2
xbuf_dout5 dout5 dout5_int vdd vss sg13g2_buf_2
xbuf_dout4 dout4 dout4_int vdd vss sg13g2_buf_2
xbuf_dout3 dout3 dout3_int vdd vss sg13g2_buf_2
xbuf_dout2 dout2 dout2_int vdd vss sg13g2_buf_2
xbuf_dout1 dout1 dout1_int vdd vss sg13g2_buf_2
xbuf_dout0 dout0 dout0_int vdd vss sg13g2_buf_2
xbuf_done done done_int vdd vss sg13g2_buf_2
.ends
