* petal_tdac reach at the buffer output, codes 0, 31, 32 and 63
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

* TRIM BITS
* Codes 0, 31, 32, 63 for 1.5 us each: b0 to b4 share one pattern and b5 has its own.
vlow low 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0 4.5u 0 4.501u {vdd})
vlow_b low_b 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 4.5u {vdd} 4.501u 0)
vtop top 0 pwl(0 0 3u 0 3.001u {vdd})
vtop_b top_b 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
rb0 low b0 2k
rb0b low_b b0_b 2k
rb1 low b1 2k
rb1b low_b b1_b 2k
rb2 low b2 2k
rb2b low_b b2_b 2k
rb3 low b3 2k
rb3b low_b b3_b 2k
rb4 low b4 2k
rb4b low_b b4_b 2k
rb5 top b5 2k
rb5b top_b b5_b 2k

* DAC
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac

* HOLD NODE AT VREF
rhold vref hold 10k
xch hold 0 cap_cmim w=26u l=26u

* BUFFER AND LOAD
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

.control
save out hold vbias_sense#branch
op
let bias_ua = 1e6 * i(vbias_sense)
echo "bias_ua = $&bias_ua"
tran 1n 6u
meas tran out_0 avg v(out) from=1.2u to=1.5u
meas tran out_31 avg v(out) from=2.7u to=3.0u
meas tran out_32 avg v(out) from=4.2u to=4.5u
meas tran out_63 avg v(out) from=5.7u to=6.0u
meas tran hold_level avg v(hold) from=5.7u to=6.0u
let out_mid = (out_31 + out_32) / 2
let reach_up = out_63 - out_mid
let reach_down = out_mid - out_0
let range_mv = 1000 * reach_down
if reach_up < reach_down
  let range_mv = 1000 * reach_up
end
let step_mv = 1000 * (out_63 - out_0) / 63
let mid_step_mv = 1000 * (out_32 - out_31)
let offset_mid_mv = 1000 * (out_mid - hold_level)
echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
echo "mid_step_mv = $&mid_step_mv"
echo "offset_mid_mv = $&offset_mid_mv"
.endc
.end
