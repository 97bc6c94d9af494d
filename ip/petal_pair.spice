.subckt petal_pair pd_a pd_b col_a col_b row_rst_n row_sel vref out_a out_b
+ clamp_a sample_a swap_a cmpclk_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cmp_a
+ clamp_b sample_b swap_b cmpclk_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cmp_b
+ vdda vddl vss
* HALVES OF THE ARRAY
xa pd_a col_a row_rst_n row_sel vref clamp_a sample_a swap_a cmpclk_a code_a0 code_a1 code_a2 code_a3 code_a4
+ code_a5 cmp_a out_a vdda vddl vss petal_channel
xb pd_b col_b row_rst_n row_sel vref clamp_b sample_b swap_b cmpclk_b code_b0 code_b1 code_b2 code_b3 code_b4
+ code_b5 cmp_b out_b vdda vddl vss petal_channel

* VREF line between the two macros, estimated for 1 mm on Metal3
xwirevref vref vss cparasitic c=0.2p
.ends petal_pair
