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

* ONE PHASE A RUN
* The two phases, each with its own buffer on one bias, found no operating point together at ss
* but each does alone, so phase selects one.
.param phase=1
.if (phase < 2)

* CLAMP AND SAMPLE CLOSED
* x is taken, not hold: the sample switch's noise only moves charge between x and hold, and the
* charge that the clamp leaves on both is what x shows. The input is driven straight from its source
* here, because through a resistor x would also show that resistor's share of the clamp's noise
* above 100 MHz, which leaves no charge on Cc.
xcds in_src probe hold vref swon 0 swon 0 vdda 0 petal_cds
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xload out 0 cap_cmim w=58u l=58u

.else

* CLAMP OPEN, SAMPLE CLOSED
* x gets its DC level through 1 Gohm that makes no noise.
rin in_src in 1k noisy=0
xcds in x probe vref 0 swon swon 0 vdda 0 petal_cds
rxdc x vref 1g noisy=0
xbuf probe out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xload out 0 cap_cmim w=58u l=58u

.endif

.control
set wr_singlescale
set wr_vecnames
noise v(probe) vin dec 20 1k 100g
setplot noise1
wrdata cds_noise.txt onoise_spectrum
.endc
.end
