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
vbias_sense vdda vdda_bias 0
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda_bias 0 petal_bias
.include bias_nodeset.inc

.include trim_code.inc
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac

* HOLD NODE
* The sample switch's on-resistance drives the 1 pF hold capacitor; steps 1.5 to 2.0 V and back.
vstep step 0 pwl(0 1.5 200n 1.5 201n 2.0 800n 2.0 801n 1.5 1400n 1.5)
rsample step hold 3k
xch hold 0 cap_cmim w=26u l=26u

* BUFFER AND LOAD
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

* The steps run at codes 0, 32 and 63, where one folding branch carries the least.
.control
save step out vbias_sense#branch
op
let bias_ua = 1e6 * i(vbias_sense)
echo "bias_ua = $&bias_ua"
set wr_singlescale
set wr_vecnames
foreach code 0 32 63
  alterparam code = $code
  reset
  tran 0.2n 1400n
  wrdata settle_{$code}.txt v(step) v(out)
end
.endc
.end
