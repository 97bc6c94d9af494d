* petal_bias start-up after a vdda ramp of ramp_us from 0 V
.include ../ip/petal_bias.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice
.include ../ip/petal_sink.spice

.param ramp_us=1

* SUPPLY AND REFERENCE
vdda vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
vref_src vref_src 0 1.5
rref vref_src vref 1k
xcref vref 0 cap_cmim w=58u l=58u

* BIAS
vbias_supply vdda vdda_bias 0
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda_bias 0 petal_bias
xwn vbn 0 cparasitic c=20f
xwp vbp 0 cparasitic c=20f

* COLUMN SINK
rcol vdda col_feed 100k
vcol_sense col_feed col 0
xccol col 0 cap_cmim w=36u l=36u
xsink col vbn vbnc 0 petal_sink

* FOLLOWER SOURCE
xlsf lsf_mid vbp vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xlsfc lsf_out vbpc lsf_mid vdda sg13_hv_pmos w=24u l=1u ng=4
vlsf_sense lsf_out lsf_load 0
rlsf lsf_load 0 20k

* DAC AT CODE 0 AND BUFFER
rb0 b0 0 2k
rb0b b0_b vdda 2k
rb1 b1 0 2k
rb1b b1_b vdda 2k
rb2 b2 0 2k
rb2b b2_b vdda 2k
rb3 b3 0 2k
rb3b b3_b vdda 2k
rb4 b4 0 2k
rb4b b4_b vdda 2k
rb5 b5 0 2k
rb5b b5_b vdda 2k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac
rhold vref hold 10k
xch hold 0 cap_cmim w=26u l=26u
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

.tran 10n {ramp_us*1u+20u} uic

.control
save vdda vbias_supply#branch vcol_sense#branch vlsf_sense#branch
run
let i_bias = i(vbias_supply)
let i_sink = i(vcol_sense)
let i_follower = i(vlsf_sense)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdda) i_bias i_sink i_follower
.endc
.end
