* CALIBRATION LOGIC
* One input and one output vector. The trim bits leave Icarus MSB first, into the nodes
* clamp_l to t0_l, which the deck drives from the output vector.
ain [clk rst_n cmp rd_clamp rd_sample] [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample] to_logic
acal [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample]
+ [d_clamp d_sample d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_cal_sat] petal_logic
.model petal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petal_cal.vvp"] delay=300p

* OUTPUT BUFFERS ON VDDL
xbufclamp clamp clamp_l vddl 0 sg13g2_buf_1
xbufsample sample sample_l vddl 0 sg13g2_buf_1
xbufswap swap swap_l vddl 0 sg13g2_buf_1
xbufcmpclk cmpclk cmpclk_l vddl 0 sg13g2_buf_1
xbuft0 t0 t0_l vddl 0 sg13g2_buf_1
xbuft1 t1 t1_l vddl 0 sg13g2_buf_1
xbuft2 t2 t2_l vddl 0 sg13g2_buf_1
xbuft3 t3 t3_l vddl 0 sg13g2_buf_1
xbuft4 t4 t4_l vddl 0 sg13g2_buf_1
xbuft5 t5 t5_l vddl 0 sg13g2_buf_1
xwirecmp cmp 0 cparasitic c=20f
