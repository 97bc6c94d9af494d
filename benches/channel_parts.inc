* The channel, its blocks, the array's column wire and the next stage's 5 pF on out.
.include blocks.inc

xchannel pd col row_rst_n row_sel vref clamp sample swap cmpclk t0 t1 t2 t3 t4 t5 cmp out vdda vddl 0 petal_channel

* the array's column wire, estimated for a full-height column (the macro's own part is a wire load)
xwirecol col 0 cparasitic c=2p

xload1 out 0 cap_cmim w=25.82u l=25.82u
xload2 out 0 cap_cmim w=25.82u l=25.82u
xload3 out 0 cap_cmim w=25.82u l=25.82u
xload4 out 0 cap_cmim w=25.82u l=25.82u
xload5 out 0 cap_cmim w=25.82u l=25.82u

.include vref_source.inc
