* The channel, its blocks and the next stage's 5 pF on out.
.include blocks.inc

xchannel pd row_rst_n row_sel vref clamp sample swap cmpclk t0 t1 t2 t3 t4 t5 cmp out vdda vddl 0 petal_channel
xload1 out 0 cap_cmim w=25.82u l=25.82u
xload2 out 0 cap_cmim w=25.82u l=25.82u
xload3 out 0 cap_cmim w=25.82u l=25.82u
xload4 out 0 cap_cmim w=25.82u l=25.82u
xload5 out 0 cap_cmim w=25.82u l=25.82u

.include vref_source.inc
