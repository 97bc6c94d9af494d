petal noise: read noise estimate from .noise, sampled twice by the CDS, with the kT/C terms

.include ../ip/petal_pixel.spice
.include ../ip/petal_sink.spice
.include ../ip/petal_lsf.spice
.include ../ip/petal_cds.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice
.include ../ip/petal_bias.spice

.options sparse

* ngspice has no periodic noise analysis, so each phase of the read is a circuit of its own here.
* Noise sources marked noisy=0 only set a DC level and add nothing.

vdda vdda 0 {vdd}
vref vref 0 1.5

* CHAIN DURING THE SAMPLE PHASE
* pd sits at a mid-scale level; its reset noise is left out. Clamp open, sample closed. The hold
* node is taken, so the sample switch and Ch band-limit what the CDS stores.
vpd pd 0 2.3 ac 1
xpixel pd col vdda vdda vrst1 vdda 0 petal_pixel
xsink col vbn1 vbnc1 0 petal_sink
xwirecol col 0 cparasitic c=2p
xlsf col lsf vbp1 vbpc1 vdda 0 petal_lsf
xcds lsf x hold vref 0 vdda vdda 0 vdda 0 petal_cds
rxdc x vref 1g noisy=0
xbuf1 hold out1 trima1 trimb1 vbn1 vbnc1 vbp1 vbpc1 vdda 0 petal_buf
xdac1 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 trima1 trimb1 vbdac1 vbnc1 vdda 0 petal_tdac
vbias1_sense vdda vdda_bias1 0
xbias1 vref vbn1 vbnc1 vbp1 vbpc1 vbdac1 vrst1 vdda_bias1 0 petal_bias
xload1 out1 0 cap_cmim w=57.74u l=57.74u

* BUFFER AND TRIM DAC INTO 5 PF
vin in2 0 1.8 ac 1
xbuf2 in2 out2 trima2 trimb2 vbn2 vbnc2 vbp2 vbpc2 vdda 0 petal_buf
xdac2 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 trima2 trimb2 vbdac2 vbnc2 vdda 0 petal_tdac
vbias2_sense vdda vdda_bias2 0
xbias2 vref vbn2 vbnc2 vbp2 vbpc2 vbdac2 vrst2 vdda_bias2 0 petal_bias
xload2 out2 0 cap_cmim w=57.74u l=57.74u

* BIAS STARTING POINTS
* as in bias_nodeset.inc, for the two bias copies
.nodeset v(vbn1)=0.85 v(vbnc1)=1.17 v(vbdac1)=0.78 v(vbn2)=0.85 v(vbnc2)=1.17 v(vbdac2)=0.78
.nodeset v(vbp1)={vdd - 0.95} v(vbpc1)={vdd - 1.3} v(vrst1)={vdd - 0.375}
.nodeset v(vbp2)={vdd - 0.95} v(vbpc2)={vdd - 1.3} v(vrst2)={vdd - 0.375}

* CLAMP OPENING
* x sees Cc to the follower and Ch through the closed sample switch: four units and one, in parallel
vk1 k1 0 0 ac 1
rk1 k1 xk1 1k
xk1cc1 xk1 0 cap_cmim w=25.82u l=25.82u
xk1cc2 xk1 0 cap_cmim w=25.82u l=25.82u
xk1cc3 xk1 0 cap_cmim w=25.82u l=25.82u
xk1cc4 xk1 0 cap_cmim w=25.82u l=25.82u
xk1ch xk1 0 cap_cmim w=25.82u l=25.82u

.control
op
let bias_ua = 1e6 * min(i(vbias1_sense), i(vbias2_sense))
echo "bias_ua = $&bias_ua"
set wr_singlescale
set wr_vecnames
noise v(hold) vpd dec 40 1 10g
setplot noise1
wrdata noise_chain.txt onoise_spectrum
noise v(out2) vin dec 40 1 10g
setplot noise3
wrdata noise_buffer.txt onoise_spectrum
noise v(xk1) vk1 dec 40 1 100g
setplot noise5
wrdata noise_clamp.txt onoise_spectrum
.endc
.end
