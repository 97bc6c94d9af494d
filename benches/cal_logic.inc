* CLOCK AND RESET ON VDDL
* No analog node sees the clock, only petal_cal, and each of its edges costs the simulator a dozen
* time steps. So it gives two rising edges before the reset release, where the logic is held, and
* one a period after it up to t_cal_max, the cal_time limit: by then petal_cal holds its code, its
* step counter stands still and the read switches pass straight through it. A calibration that is
* slower than the limit is left without cal_done, and the bench fails.
.param t_cal_max=4u
vclkgate clkgate 0 pulse(0 1 {t_rstn-150n} 1n 1n 49n 100n {floor(t_cal_max/100n+2.5)})
bclk clk_drv 0 v=v(vddl)*v(clkgate)
rclk clk_drv clk 1k
xwireclk clk 0 cparasitic c=20f
vrstgate_n rstgate_n 0 pwl(0 0 {t_rstn} 0 {t_rstn+1n} 1)
brst rst_drv 0 v=v(vddl)*v(rstgate_n)
rrst rst_drv rst_n 1k
xwirerst rst_n 0 cparasitic c=20f

* CALIBRATION LOGIC
* One input and one output vector. The trim bits leave Icarus MSB first, into the nodes
* clamp_l to t0_l, which the deck drives from the output vector.
ain [clk rst_n cmp rd_clamp rd_sample] [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample] to_logic
acal [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample]
+ [d_clamp d_sample d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_cal_sat] petal_logic
.model petal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petal_cal.vvp"] delay=300p
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=200p t_fall=200p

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
