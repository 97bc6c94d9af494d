.subckt petal_channel pd col row_rst_n row_sel vref clamp sample swap cmpclk t0 t1 t2 t3 t4 t5 cmp out
+ vdda vddl vss
* SIGNAL PATH
xpixel pd col row_rst_n row_sel vrst vdda vss petal_pixel
xsink col vbn vbnc vss petal_sink
xlsf col lsf vbp vbpc vdda vss petal_lsf
xcds lsf x hold vref clamp_h clamp_hb sample_h sample_hb vdda vss petal_cds
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda vss petal_buf

* TRIM AND COMPARATOR
xtdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda vss petal_tdac
xcmp out vref_cmp swap_h swap_hb clk_h clk_hb cmp vdda vddl vss petal_cmp

* BIAS
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda vss petal_bias

* LEVEL SHIFTERS
xupclamp clamp clamp_h clamp_hb vdda vddl vss petal_lsup
xupsample sample sample_h sample_hb vdda vddl vss petal_lsup
xupswap swap swap_h swap_hb vdda vddl vss petal_lsup
xupclk cmpclk clk_h clk_hb vdda vddl vss petal_lsup
xupt0 t0 b0 b0_b vdda vddl vss petal_lsup
xupt1 t1 b1 b1_b vdda vddl vss petal_lsup
xupt2 t2 b2 b2_b vdda vddl vss petal_lsup
xupt3 t3 b3 b3_b vdda vddl vss petal_lsup
xupt4 t4 b4 b4_b vdda vddl vss petal_lsup
xupt5 t5 b5 b5_b vdda vddl vss petal_lsup

* COMPARATOR REFERENCE FILTER
* The comparator's reference input kicks into its own 5 pF, the same load as out's, whatever
* drives the vref pin. The 1.4 kohm lets the kick leave over 7 ns, long after the decision and
* close to the buffer's own 10 ns on out. With 1 kohm, fast passives at ss left 0.34 mV after the
* swap.
xrcmp vref vref_cmp vss rsil w=1u l=200u
xccmp1 vref_cmp vss cap_cmim w=25.82u l=25.82u
xccmp2 vref_cmp vss cap_cmim w=25.82u l=25.82u
xccmp3 vref_cmp vss cap_cmim w=25.82u l=25.82u
xccmp4 vref_cmp vss cap_cmim w=25.82u l=25.82u
xccmp5 vref_cmp vss cap_cmim w=25.82u l=25.82u

* VREF PIN DECOUPLING
* for the clamp's charge and the DAC reference's OTA
xcref1 vref vss cap_cmim w=25.82u l=25.82u
xcref2 vref vss cap_cmim w=25.82u l=25.82u
xcref3 vref vss cap_cmim w=25.82u l=25.82u
xcref4 vref vss cap_cmim w=25.82u l=25.82u
xcref5 vref vss cap_cmim w=25.82u l=25.82u

* WIRE LOADS
* Estimated from the drawn macro's extraction (make layout at 84f236e) by layout/wire_loads.py: the
* macro's capacitance less what each block's own extraction holds. Couplings to a switching
* line stay couplings, the rest goes to vss. For LVS petal_wire is empty, since the drawn
* macro holds the wires themselves.
xw_b0 b0 vss petal_wire c=4.03f
xw_b0_b b0_b vss petal_wire c=2.65f
xw_b1 b1 vss petal_wire c=2.33f
xw_b1_b b1_b vss petal_wire c=2.64f
xw_b2 b2 vss petal_wire c=2.23f
xw_b2_b b2_b vss petal_wire c=2.67f
xw_b3 b3 vss petal_wire c=2.36f
xw_b3_b b3_b vss petal_wire c=2.16f
xw_b4 b4 vss petal_wire c=2.20f
xw_b4_b b4_b vss petal_wire c=2.04f
xw_b5 b5 vss petal_wire c=2.66f
xw_b5_b b5_b vss petal_wire c=2.52f
xw_clamp clamp vss petal_wire c=1.39f
xw_clamp_h clamp_h vss petal_wire c=10.86f
xw_clamp_hb clamp_hb vss petal_wire c=9.90f
xw_clk_h clk_h vss petal_wire c=3.88f
xw_clk_hb clk_hb vss petal_wire c=6.49f
xw_cmp cmp vss petal_wire c=11.46f
xw_cmpclk cmpclk vss petal_wire c=1.39f
xw_col col vss petal_wire c=13.41f
xw_hold hold vss petal_wire c=10.00f
xw_lsf lsf vss petal_wire c=16.62f
xw_out out vss petal_wire c=25.55f
xw_pd pd vss petal_wire c=0.92f
xw_row_rst_n row_rst_n vss petal_wire c=1.17f
xw_row_sel row_sel vss petal_wire c=1.40f
xw_sample sample vss petal_wire c=1.39f
xw_sample_h sample_h vss petal_wire c=9.93f
xw_sample_hb sample_hb vss petal_wire c=11.00f
xw_swap swap vss petal_wire c=1.39f
xw_swap_h swap_h vss petal_wire c=5.64f
xw_swap_hb swap_hb vss petal_wire c=5.46f
xw_t0 t0 vss petal_wire c=1.39f
xw_t1 t1 vss petal_wire c=1.39f
xw_t2 t2 vss petal_wire c=1.41f
xw_t3 t3 vss petal_wire c=1.39f
xw_t4 t4 vss petal_wire c=1.39f
xw_t5 t5 vss petal_wire c=1.39f
xw_trim_a trim_a vss petal_wire c=3.43f
xw_trim_b trim_b vss petal_wire c=3.42f
xw_vbdac vbdac vss petal_wire c=18.46f
xw_vbn vbn vss petal_wire c=25.96f
xw_vbnc vbnc vss petal_wire c=20.62f
xw_vbp vbp vss petal_wire c=13.80f
xw_vbpc vbpc vss petal_wire c=11.91f
xw_vref vref vss petal_wire c=87.27f
xw_vref_cmp vref_cmp vss petal_wire c=38.36f
xw_vrst vrst vss petal_wire c=19.49f
xw_b0_b0_b b0 b0_b petal_wire c=5.654f
xw_b0_trim_a b0 trim_a petal_wire c=0.046f
xw_b0_trim_b b0 trim_b petal_wire c=0.066f
xw_b0_vbnc b0 vbnc petal_wire c=0.038f
xw_b0_b_b1 b0_b b1 petal_wire c=2.353f
xw_b0_b_trim_a b0_b trim_a petal_wire c=0.039f
xw_b0_b_trim_b b0_b trim_b petal_wire c=0.051f
xw_b0_b_vbnc b0_b vbnc petal_wire c=0.061f
xw_b1_b1_b b1 b1_b petal_wire c=4.374f
xw_b1_trim_a b1 trim_a petal_wire c=0.047f
xw_b1_trim_b b1 trim_b petal_wire c=0.042f
xw_b1_vbnc b1 vbnc petal_wire c=0.038f
xw_b1_b_b2 b1_b b2 petal_wire c=1.137f
xw_b1_b_trim_a b1_b trim_a petal_wire c=0.039f
xw_b1_b_trim_b b1_b trim_b petal_wire c=0.052f
xw_b1_b_vbnc b1_b vbnc petal_wire c=0.065f
xw_b2_b2_b b2 b2_b petal_wire c=3.240f
xw_b2_trim_a b2 trim_a petal_wire c=0.047f
xw_b2_trim_b b2 trim_b petal_wire c=0.042f
xw_b2_vbnc b2 vbnc petal_wire c=0.038f
xw_b2_b_trim_a b2_b trim_a petal_wire c=0.039f
xw_b2_b_trim_b b2_b trim_b petal_wire c=0.052f
xw_b2_b_vbnc b2_b vbnc petal_wire c=0.068f
xw_b3_b3_b b3 b3_b petal_wire c=2.405f
xw_b3_trim_a b3 trim_a petal_wire c=0.050f
xw_b3_trim_b b3 trim_b petal_wire c=0.041f
xw_b3_vbnc b3 vbnc petal_wire c=0.037f
xw_b3_b_trim_a b3_b trim_a petal_wire c=0.039f
xw_b3_b_trim_b b3_b trim_b petal_wire c=0.054f
xw_b3_b_vbnc b3_b vbnc petal_wire c=0.064f
xw_b4_b4_b b4 b4_b petal_wire c=2.043f
xw_b4_trim_a b4 trim_a petal_wire c=0.050f
xw_b4_trim_b b4 trim_b petal_wire c=0.041f
xw_b4_vbnc b4 vbnc petal_wire c=0.050f
xw_b4_b_trim_a b4_b trim_a petal_wire c=0.039f
xw_b4_b_trim_b b4_b trim_b petal_wire c=0.054f
xw_b4_b_vbnc b4_b vbnc petal_wire c=0.051f
xw_b5_b5_b b5 b5_b petal_wire c=2.783f
xw_b5_trim_a b5 trim_a petal_wire c=0.055f
xw_b5_trim_b b5 trim_b petal_wire c=0.040f
xw_b5_vbnc b5 vbnc petal_wire c=0.052f
xw_b5_b_trim_a b5_b trim_a petal_wire c=0.029f
xw_b5_b_trim_b b5_b trim_b petal_wire c=0.050f
xw_b5_b_vbnc b5_b vbnc petal_wire c=0.041f
xw_clamp_h_clamp_hb clamp_h clamp_hb petal_wire c=3.449f
xw_clamp_hb_sample_h clamp_hb sample_h petal_wire c=1.419f
xw_clk_h_clk_hb clk_h clk_hb petal_wire c=5.732f
xw_clk_h_swap_h clk_h swap_h petal_wire c=4.099f
xw_clk_h_swap_hb clk_h swap_hb petal_wire c=1.488f
xw_cmp_swap_hb cmp swap_hb petal_wire c=2.315f
xw_col_lsf col lsf petal_wire c=0.094f
xw_col_pd col pd petal_wire c=0.011f
xw_col_row_rst_n col row_rst_n petal_wire c=0.107f
xw_col_row_sel col row_sel petal_wire c=0.011f
xw_col_vbnc col vbnc petal_wire c=0.194f
xw_col_vbpc col vbpc petal_wire c=0.122f
xw_col_vrst col vrst petal_wire c=0.185f
xw_hold_vbdac hold vbdac petal_wire c=0.026f
xw_hold_vbnc hold vbnc petal_wire c=0.026f
xw_hold_vbp hold vbp petal_wire c=0.021f
xw_hold_vbpc hold vbpc petal_wire c=0.021f
xw_lsf_vbn lsf vbn petal_wire c=0.068f
xw_lsf_vbnc lsf vbnc petal_wire c=0.063f
xw_lsf_vbp lsf vbp petal_wire c=0.058f
xw_lsf_vbpc lsf vbpc petal_wire c=0.163f
xw_lsf_vref lsf vref petal_wire c=0.078f
xw_lsf_vrst lsf vrst petal_wire c=0.068f
xw_out_vref out vref petal_wire c=0.073f
xw_out_vref_cmp out vref_cmp petal_wire c=0.734f
xw_pd_row_rst_n pd row_rst_n petal_wire c=0.072f
xw_pd_row_sel pd row_sel petal_wire c=0.056f
xw_pd_vrst pd vrst petal_wire c=0.044f
xw_row_rst_n_vrst row_rst_n vrst petal_wire c=0.042f
xw_row_sel_vrst row_sel vrst petal_wire c=0.013f
xw_sample_h_sample_hb sample_h sample_hb petal_wire c=3.776f
xw_swap_h_swap_hb swap_h swap_hb petal_wire c=9.633f
xw_trim_a_trim_b trim_a trim_b petal_wire c=4.667f
xw_trim_a_vbdac trim_a vbdac petal_wire c=0.409f
xw_trim_a_vbnc trim_a vbnc petal_wire c=0.085f
xw_trim_a_vbp trim_a vbp petal_wire c=0.054f
xw_trim_b_vbdac trim_b vbdac petal_wire c=0.214f
xw_trim_b_vbnc trim_b vbnc petal_wire c=0.045f
xw_trim_b_vbp trim_b vbp petal_wire c=0.165f
xw_vbdac_vbn vbdac vbn petal_wire c=0.096f
xw_vbdac_vbnc vbdac vbnc petal_wire c=0.108f
xw_vbdac_vbp vbdac vbp petal_wire c=0.224f
xw_vbdac_vbpc vbdac vbpc petal_wire c=4.943f
xw_vbdac_vref vbdac vref petal_wire c=1.004f
xw_vbdac_vrst vbdac vrst petal_wire c=0.288f
xw_vbn_vbnc vbn vbnc petal_wire c=31.341f
xw_vbn_vbp vbn vbp petal_wire c=0.556f
xw_vbn_vbpc vbn vbpc petal_wire c=0.049f
xw_vbn_vref vbn vref petal_wire c=0.277f
xw_vbn_vrst vbn vrst petal_wire c=0.064f
xw_vbnc_vbp vbnc vbp petal_wire c=32.945f
xw_vbnc_vbpc vbnc vbpc petal_wire c=0.345f
xw_vbnc_vref vbnc vref petal_wire c=0.177f
xw_vbnc_vrst vbnc vrst petal_wire c=0.063f
xw_vbp_vbpc vbp vbpc petal_wire c=31.171f
xw_vbp_vref vbp vref petal_wire c=0.179f
xw_vbp_vrst vbp vrst petal_wire c=1.188f
xw_vbpc_vref vbpc vref petal_wire c=0.183f
xw_vbpc_vrst vbpc vrst petal_wire c=26.213f
xw_vref_vrst vref vrst petal_wire c=15.285f
.ends petal_channel
