petal model: follower transfer from pd to the CDS input, row selected, and its noise as the CDS samples it (an estimate from .noise)

.options sparse

* pd at its dark level for the noise, from the reset run
.param pd_dark=2.9

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k
xcref vref 0 cap_cmim w=58u l=58u

.include ../../ip/petal_pixel.spice
.include ../../ip/petal_sink.spice
.include ../../ip/petal_lsf.spice
.include ../../ip/petal_cds.spice
.include ../../ip/petal_buf.spice
.include ../../ip/petal_tdac.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc

* ROW LINES
* select high and reset off, both at vdda through the row drivers' output resistance
vrowsel rowsel_drv 0 {vdd}
vrowrst rowrst_drv 0 {vdd}
rrowsel rowsel_drv row_sel 1k
rrowrst rowrst_drv row_rst_n 1k

* PIXEL, SINK AND FOLLOWER
* pd is the photodiode's node; its reset noise is left out.
vpd pd 0 {pd_dark} ac 1
xpixel pd col row_rst_n row_sel vrst vdda 0 petal_pixel
xsink col vbn vbnc 0 petal_sink
xwirecol col 0 cparasitic c=2p
xlsf col lsf vbp vbpc vdda 0 petal_lsf

* CDS IN ITS SAMPLE PHASE
* Clamp open and sample closed, the phase in which the follower's noise reaches the hold node. x
* gets its DC level through 1 Gohm that makes no noise.
vswon swon 0 {vdd}
xcds lsf x hold vref 0 swon swon 0 vdda 0 petal_cds
rxdc x vref 1g noisy=0
.include code32.inc
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xload out 0 cap_cmim w=58u l=58u

.dc vpd 1.0 {vdd-0.15} 10m

.control
set wr_singlescale
set wr_vecnames
run
wrdata follower_dc.txt v(lsf)
noise v(lsf) vpd dec 20 10 10g
setplot noise1
wrdata follower_noise.txt onoise_spectrum
* the CDS's own transfer from its input to the hold node, which band-limits what it samples
ac dec 20 10 10g
let transfer = mag(v(hold) / v(lsf))
wrdata follower_cds.txt transfer
.endc
.end
