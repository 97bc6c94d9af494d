petal column: selected pixel, sink and level-shift follower into the CDS input, pd stepped down from vrst

.include ../ip/petal_bias.spice
.include ../ip/petal_pixel.spice
.include ../ip/petal_sink.spice
.include ../ip/petal_lsf.spice
.include ../ip/petal_cds.spice

* SUPPLY AND REFERENCE
vdda vdda 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 1.5
rref vref_src vref 1k
xcref vref 0 cap_cmim w=58u l=58u

* BIAS
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
xwn vbn 0 cparasitic c=20f
xwp vbp 0 cparasitic c=20f

* ROW LINES
* select high and reset off, at vdda through the row drivers' output resistance
rrowsel vdda row_sel 1k
rrowrst vdda row_rst_n 1k

* PHOTODIODE
* pd sits drop volts under vrst: at vrst, 50 mV under it, then 0.85 V and 0.95 V (full scale) under
* it, for 1 us each. The bias has started within 5 us of the ramp, so the first level starts at 6 us.
vdrop drop 0 pwl(0 0 7u 0 7.001u 0.05 8u 0.05 8.001u 0.85 9u 0.85 9.001u 0.95)
bpd pd 0 v=v(vrst)-v(drop)

* PIXEL, SINK AND FOLLOWER
xpixel pd col row_rst_n row_sel vrst vdda 0 petal_pixel
xwirecol col 0 cparasitic c=2p
vsink_sense sink_vss 0 0
xsink col vbn vbnc sink_vss petal_sink
xlsf col lsf vbp vbpc vdda 0 petal_lsf

* CDS INPUT
* clamp closed and sample open, so the follower drives Cc against vref
xcds lsf x hold vref vdda 0 0 vdda vdda 0 petal_cds

.tran 10n 10u uic

.control
save vdda pd col lsf vsink_sense#branch
run

* LEVELS
* each the mean over the last 200 ns of its step
meas tran pd_dark avg v(pd) from=6.8u to=7u
meas tran lsf_dark avg v(lsf) from=6.8u to=7u
meas tran col_dark avg v(col) from=6.8u to=7u
meas tran vdda_dark avg v(vdda) from=6.8u to=7u
meas tran pd_near avg v(pd) from=7.8u to=8u
meas tran lsf_near avg v(lsf) from=7.8u to=8u
meas tran pd_above avg v(pd) from=8.8u to=9u
meas tran lsf_above avg v(lsf) from=8.8u to=9u
meas tran pd_full avg v(pd) from=9.8u to=10u
meas tran lsf_full avg v(lsf) from=9.8u to=10u
meas tran col_full avg v(col) from=9.8u to=10u
meas tran sink_full avg vsink_sense#branch from=9.8u to=10u

* FIGURES
* Gains from pd to the follower's output: at dark, and over the last 100 mV to full scale.
let gain = (lsf_dark - lsf_near) / (pd_dark - pd_near)
let gain_bright = (lsf_above - lsf_full) / (pd_above - pd_full)
let bend_pct = 100 * (gain_bright / gain - 1)
let i_sink_ua = 1e6 * sink_full
let headroom_v = vdda_dark - lsf_dark
echo "gain = $&gain"
echo "gain_bright = $&gain_bright"
echo "bend_pct = $&bend_pct"
echo "i_sink_ua = $&i_sink_ua"
echo "headroom_v = $&headroom_v"
.endc

.end
