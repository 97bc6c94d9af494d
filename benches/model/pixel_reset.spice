petal model: pd level after one pixel reset, row selected, with the column timing of a read

.param t_first=0.5u cpd=20f

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k
xcref vref 0 cap_cmim w=58u l=58u

.include ../read_cycle.inc

* PIXEL, SINK, FOLLOWER AND CDS
.include ../../ip/petal_pixel.spice
.include ../../ip/petal_sink.spice
.include ../../ip/petal_lsf.spice
.include ../../ip/petal_cds.spice
.include ../../ip/petal_lsup.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc
xpixel pd col row_rst_n row_sel vrst vdda 0 petal_pixel
xsink col vbn vbnc 0 petal_sink
xwirecol col 0 cparasitic c=2p
xlsf col lsf vbp vbpc vdda 0 petal_lsf
xcds lsf x hold vref clamp_h clamp_hb sample_h sample_hb vdda 0 petal_cds
xupclamp rd_clamp clamp_h clamp_hb vdda vddl 0 petal_lsup
xupsample rd_sample sample_h sample_hb vdda vddl 0 petal_lsup

* buffer input and wire on the hold node
xwirehold hold 0 cparasitic c=15f

* PHOTODIODE, DARK
cpd pd 0 {cpd}
* pd floats until the reset
.ic v(pd)=2.5

.options method=trap
.tran 2n {t_first+read_period}

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(rd_sample) v(vddl)
run
wrdata pixel_reset.txt v(pd) v(rd_sample) v(vddl)
.endc
.end
