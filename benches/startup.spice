* petal_bias start-up after a vdda ramp of ramp_us from 0 V
.include ../ip/petal_bias.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice
.include ../ip/petal_sink.spice
.include ../ip/petal_pixel.spice
.include ../ip/petal_lsf.spice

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
* A selected pixel held in reset drives the column, as it does at its dark level, and the sink's
* current is the follower's.
vpix_sense vdda vdda_pix 0
xpixel pd col 0 vdda_pix vrst vdda_pix 0 petal_pixel
cpd pd 0 20f
xwirecol col 0 cparasitic c=2p
xsink col vbn vbnc 0 petal_sink

* DAC REFERENCE
* 48 DAC units carry the reference current by design, VREF over the reference resistor. A replica
* of that resistor across VREF gives the design value at the corner.
xdacref dacref_c vbnc dacref_s 0 sg13_hv_nmos w=48u l=1u ng=48
xdacrefs dacref_s vbdac 0 0 sg13_hv_nmos w=48u l=4u ng=48
vdacref_sense vdda dacref_c 0
vreplica_sense vref_src replica 0
xreplica replica 0 0 rsil w=1u l=100u b=139

* LEVEL-SHIFT FOLLOWER ON THE COLUMN
vlsf_sense vdda vdda_lsf 0
xlsf col lsf vbp vbpc vdda_lsf 0 petal_lsf
xwirelsf lsf 0 cparasitic c=50f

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
save vdda vrst vbias_supply#branch vpix_sense#branch vlsf_sense#branch vdacref_sense#branch vreplica_sense#branch
run
let i_bias = i(vbias_supply)
let i_sink = i(vpix_sense)
let i_follower = i(vlsf_sense)
let i_dac = i(vdacref_sense)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdda) i_bias i_sink i_follower i_dac

* FINAL VALUES AGAINST THEIR DESIGN VALUES
* vrst is designed to sit VREF / 4 under vdda.
let t_end = time[length(time) - 1]
let t_final = t_end - 2u
meas tran dac_final avg vdacref_sense#branch from=$&t_final to=$&t_end
meas tran replica_final avg vreplica_sense#branch from=$&t_final to=$&t_end
meas tran vrst_final avg v(vrst) from=$&t_final to=$&t_end
meas tran vdda_final avg v(vdda) from=$&t_final to=$&t_end
let dac_ref_err_pct = 100 * (dac_final / replica_final - 1)
let vrst_err_mv = 1000 * (vrst_final - (vdda_final - 1.5 / 4))
echo "dac_ref_err_pct = $&dac_ref_err_pct"
echo "vrst_err_mv = $&vrst_err_mv"
.endc
.end
