petal model: kT/C noise on the hold node, clamp closed, then clamp open and sample closed (an estimate from .noise)

.options sparse

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k noisy=0
xcref vref 0 cap_cmim w=58u l=58u

.include ../../ip/petal_cds.spice
.include ../../ip/petal_buf.spice
.include ../../ip/petal_tdac.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc
.include code32.inc

* The follower's own noise is counted apart, so the input's source resistance makes none here.
vin in_src 0 2.3 ac 1
vswon swon 0 {vdd}

* CLAMP AND SAMPLE CLOSED
* x is taken, not hold: the sample switch's noise only moves charge between x and hold, and the
* charge that the clamp leaves on both is what x shows. The input is driven straight from its source
* here, because through a resistor x would also show that resistor's share of the clamp's noise
* above 100 MHz, which leaves no charge on Cc.
xcds1 in_src x1 hold1 vref swon 0 swon 0 vdda 0 petal_cds
xbuf1 hold1 out1 trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xload1 out1 0 cap_cmim w=58u l=58u

* CLAMP OPEN, SAMPLE CLOSED
* x gets its DC level through 1 Gohm that makes no noise.
rin2 in_src in2 1k noisy=0
xcds2 in2 x2 hold2 vref 0 swon swon 0 vdda 0 petal_cds
rxdc x2 vref 1g noisy=0
xdac2 b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a2 trim_b2 vbdac vbnc vdda 0 petal_tdac
xbuf2 hold2 out2 trim_a2 trim_b2 vbn vbnc vbp vbpc vdda 0 petal_buf
xload2 out2 0 cap_cmim w=58u l=58u

.control
set wr_singlescale
set wr_vecnames
noise v(x1) vin dec 20 1k 100g
setplot noise1
wrdata cds_noise_clamp.txt onoise_spectrum
noise v(hold2) vin dec 20 1k 100g
setplot noise3
wrdata cds_noise_hold.txt onoise_spectrum
.endc
.end
