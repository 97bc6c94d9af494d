* The channel, its blocks, the array's column wire and the next stage's 5 pF on out.
.include ../ip/petal_channel.spice
.include ../ip/petal_wire.spice
.include ../ip/petal_pixel.spice
.include ../ip/petal_sink.spice
.include ../ip/petal_lsf.spice
.include ../ip/petal_cds.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice
.include ../ip/petal_cmp.spice
.include ../ip/petal_lsup.spice
.include ../ip/petal_bias.spice

xchannel pd col row_rst_n row_sel vref clamp sample swap cmpclk t0 t1 t2 t3 t4 t5 cmp out vdda vddl 0 petal_channel

* the array's column wire, estimated for a full-height column (the macro's own part is a wire load)
xwirecol col 0 cparasitic c=2p

xload1 out 0 cap_cmim w=25.82u l=25.82u
xload2 out 0 cap_cmim w=25.82u l=25.82u
xload3 out 0 cap_cmim w=25.82u l=25.82u
xload4 out 0 cap_cmim w=25.82u l=25.82u
xload5 out 0 cap_cmim w=25.82u l=25.82u

* VREF, SHARED
* Its source may be anything from 0 to 1 kohm. The default is the end at which the channel read
* the most over the eight seeds (make reference-range).
.param r_vref=1000
vrefsrc vref_drv 0 1.5
rref vref_drv vref {r_vref}
