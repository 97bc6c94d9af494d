petal model: CDS gain and switch steps, hold loaded by the buffer at code 32

* The clamp and the sample close at 0, the clamp opens at 300 ns, the input rises by in_step at
* 500 ns as a reset level follows a signal level, the sample opens at 800 ns and the clamp closes
* again at 850 ns.
.param t_clamp=300n t_step=500n t_sample=800n t_reclamp=850n t_stop=1u
.param in_low=1.7 in_step=0.7

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k
xcref vref 0 cap_cmim w=58u l=58u

.include ../../ip/petal_cds.spice
.include ../../ip/petal_buf.spice
.include ../../ip/petal_tdac.spice
.include ../../ip/petal_lsup.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc

* INPUT THROUGH THE FOLLOWER'S OUTPUT RESISTANCE
vin in_src 0 pwl(0 {in_low} {t_step} {in_low} {t_step+1n} {in_low+in_step})
rin in_src in 1k

* SWITCH PHASES ON VDDL THROUGH THE UP-SHIFTERS
vclampgate clamp_src 0 pulse({vddl} 0 {t_clamp} 1n 1n {t_reclamp-t_clamp-1n} {2*t_stop})
vsamplegate sample_src 0 pulse({vddl} 0 {t_sample} 1n 1n {t_stop} {2*t_stop})
rclamp clamp_src clamp 2k
rsample sample_src sample 2k
xwireclamp clamp 0 cparasitic c=5f
xwiresample sample 0 cparasitic c=5f
xupclamp clamp clamp_h clamp_hb vdda vddl 0 petal_lsup
xupsample sample sample_h sample_hb vdda vddl 0 petal_lsup

xdut in x hold vref clamp_h clamp_hb sample_h sample_hb vdda 0 petal_cds

* BUFFER AT CODE 32 AND ITS LOAD
.include code32.inc
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xload out 0 cap_cmim w=58u l=58u

.options method=trap
.tran 1n {t_stop}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(hold) v(clamp) v(sample) v(vddl)
run
wrdata cds.txt v(in) v(hold) v(clamp) v(sample) v(vddl)
.endc
.end
