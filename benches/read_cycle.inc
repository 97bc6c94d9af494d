* One read every read_period from t_first: signal first, then reset. The first read only sets pd
* up the way every later read leaves it. Row lines come from drivers on vdda and the column timing
* (rd_clamp, rd_sample) from logic on vddl, so each high level follows its own supply. Every edge
* sits on the 10 MHz grid.
*
* The row is selected 400 ns before its read, 50 ns after the previous row lets go, as in a rolling
* readout, so the column and Cc settle for 700 ns before the clamp opens. The column settles for
* 300 ns after the pixel reset is released before the sample opens.
.param read_period=1.4u
.param t_select=400n t_clamp=300n t_reset=350n t_release=550n t_sample=850n t_reclamp=900n t_deselect=950n

* ROW DRIVERS
vselgate selgate 0 pulse(0 1 {t_first-t_select} 1n 1n {t_select+t_deselect-1n} {read_period})
vrstgate rstgate 0 pulse(0 1 {t_first+t_reset} 1n 1n {t_release-t_reset-1n} {read_period})
browsel rowsel_drv 0 v=v(vdda)*v(selgate)
browrst rowrst_drv 0 v=v(vdda)*(1-v(rstgate))
rrowsel rowsel_drv row_sel 1k
rrowrst rowrst_drv row_rst_n 1k
xwirerowsel row_sel 0 cparasitic c=50f
xwirerowrst row_rst_n 0 cparasitic c=50f

* COLUMN TIMING ON VDDL
* The clamp closes again once the sample has opened, before the row is deselected. Left open, x
* would follow the column down below vss and the sample switch would leak the hold away.
vclampgate clampgate 0 pulse(1 0 {t_first+t_clamp} 1n 1n {t_reclamp-t_clamp-1n} {read_period})
vsamplegate samplegate 0 pulse(0 1 {t_first} 1n 1n {t_sample-1n} {read_period})
brdclamp rd_clamp 0 v=v(vddl)*v(clampgate)
brdsample rd_sample 0 v=v(vddl)*v(samplegate)
