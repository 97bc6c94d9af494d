* The channel, its wire loads and its blocks.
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
