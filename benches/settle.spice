* petal_buf settling, 0.5 V steps on the hold node into 5 pF
.include ../ip/petal_bias.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vref_src vref_src 0 1.5
rref vref_src vref 1k
xcref vref 0 cap_cmim w=58u l=58u

* BIAS
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias

* TRIM CODE 32
vhigh code_high 0 {vdd}
rb0 b0 0 2k
rb0b b0_b code_high 2k
rb1 b1 0 2k
rb1b b1_b code_high 2k
rb2 b2 0 2k
rb2b b2_b code_high 2k
rb3 b3 0 2k
rb3b b3_b code_high 2k
rb4 b4 0 2k
rb4b b4_b code_high 2k
rb5 b5 code_high 2k
rb5b b5_b 0 2k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac
xwa trim_a 0 cparasitic c=10f
xwb trim_b 0 cparasitic c=10f

* HOLD NODE
* The sample switch's on-resistance drives the 1 pF hold capacitor; steps 1.5 to 2.0 V and back.
vstep step 0 pwl(0 1.5 200n 1.5 201n 2.0 800n 2.0 801n 1.5 1400n 1.5)
rsample step hold 3k
xch hold 0 cap_cmim w=26u l=26u
xwh hold 0 cparasitic c=5f

* BUFFER AND LOAD
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u
xwo out 0 cparasitic c=20f

.control
save step out
tran 0.2n 1400n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(step) v(out)
.endc
.end
