* One read every read_period from t_first: signal first, then reset. The first read only sets pd
* up the way every later read leaves it. Every edge sits on the 10 MHz grid.
*
* The row is selected 400 ns before its read, 50 ns after the previous row lets go, as in a rolling
* readout. The clamp opens exactly six clock periods before the sample, so a ripple synchronous with
* the clock is at the same phase in both samples and cancels. The column settles for 300 ns after
* the pixel reset is released before the sample opens.
.param read_period=1.4u
.param t_select=400n t_clamp=250n t_reset=350n t_release=550n t_sample=850n t_reclamp=900n t_deselect=950n


* ROW DRIVERS ON VDDA
* Two hv inverters, as in the sensor's row drivers, so their charge comes from vdda.
.subckt row_driver in out vdd vss
xp1 mid in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xp2 out mid vdd vdd sg13_hv_pmos w=8u l=0.45u ng=2
xn2 out mid vss vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends row_driver

* A deck that sets selects after including this file selects the row only that many times, so no
* row edge falls at the very end of its run, where one once stopped the simulator.
.param selects=1000
vselgate selgate 0 pulse(0 {vdd} {t_first-t_select} 1n 1n {t_select+t_deselect-1n} {read_period} {selects})
vrstgate rstgate rstgate_wake pulse({vdd} 0 {t_first+t_reset} 1n 1n {t_release-t_reset-1n} {read_period})

* POWER-UP RESET
* A deck that sets wake_at above 0 after including this file resets the row once from wake_at, with
* the row deselected, for as long as a read's reset: the power-up reset of the sensor's rows.
.param wake_at=0
vrstwake rstgate_wake 0 pwl(0 0 {wake_at+1n} 0 {wake_at+2n} {-vdd*(wake_at > 0)}
+ {wake_at+t_release-t_reset} {-vdd*(wake_at > 0)} {wake_at+t_release-t_reset+1n} 0)
xrowsel selgate rowsel_drv vdda 0 row_driver
xrowrst rstgate rowrst_drv vdda 0 row_driver
rrowsel rowsel_drv row_sel 1k
rrowrst rowrst_drv row_rst_n 1k
xwirerowsel row_sel 0 cparasitic c=50f
xwirerowrst row_rst_n 0 cparasitic c=50f

* COLUMN TIMING ON VDDL
* Kit buffers on vddl, as the sensor's column logic. The clamp closes again once the sample has
* opened, before the row is deselected. Left open, x would follow the column down below vss and the
* sample switch would leak the hold away.
vclampgate clampgate 0 pulse({vddl} 0 {t_first+t_clamp} 1n 1n {t_reclamp-t_clamp-1n} {read_period})
vsamplegate samplegate 0 pulse(0 {vddl} {t_first} 1n 1n {t_sample-1n} {read_period})
xrdclamp rd_clamp clampgate vddl 0 sg13g2_buf_1
xrdsample rd_sample samplegate vddl 0 sg13g2_buf_1
