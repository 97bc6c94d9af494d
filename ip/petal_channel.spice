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
.ends petal_channel
