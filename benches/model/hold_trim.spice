petal model: hold's step as each trim bit switches, clamp and sample open, in the whole channel

* From code 32 the calibration's first trial turns t5 off, and later trials turn the others on. Here
* t5 falls at t_bits, then t4 to t0 rise one a bit_gap, while hold floats as it does through a
* calibration.
.param t_clamp=300n t_sample=400n t_bits=800n bit_gap=400n

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CHANNEL, ITS LOAD AND VREF THROUGH 1 KOHM
.include ../channel_parts.inc

* PIXEL HELD IN RESET, ROW SELECTED
vrowrst row_rst_n 0 0
vrowsel row_sel 0 {vdd}
cpd pd 0 20f

* LOGIC PINS
vclamp clamp 0 pwl(0 {vddl} {t_clamp} {vddl} {t_clamp+1n} 0)
vsample sample 0 pwl(0 {vddl} {t_sample} {vddl} {t_sample+1n} 0)
vswap swap 0 0
vcmpclk cmpclk 0 0
vt5 t5 0 pwl(0 {vddl} {t_bits} {vddl} {t_bits+1n} 0)
vt4 t4 0 pwl(0 0 {t_bits+1*bit_gap} 0 {t_bits+1*bit_gap+1n} {vddl})
vt3 t3 0 pwl(0 0 {t_bits+2*bit_gap} 0 {t_bits+2*bit_gap+1n} {vddl})
vt2 t2 0 pwl(0 0 {t_bits+3*bit_gap} 0 {t_bits+3*bit_gap+1n} {vddl})
vt1 t1 0 pwl(0 0 {t_bits+4*bit_gap} 0 {t_bits+4*bit_gap+1n} {vddl})
vt0 t0 0 pwl(0 0 {t_bits+5*bit_gap} 0 {t_bits+5*bit_gap+1n} {vddl})
xwirecmp cmp 0 cparasitic c=20f

* BIAS STARTING POINT
.nodeset v(xchannel.vbn)=0.85 v(xchannel.vbnc)=1.17 v(xchannel.vbdac)=0.78
.nodeset v(xchannel.vbp)={vdd - 0.95} v(xchannel.vbpc)={vdd - 1.3} v(xchannel.vrst)={vdd - 0.375}

.options method=trap
.tran 1n {t_bits+6*bit_gap}

.control
set wr_singlescale
set wr_vecnames
save v(xchannel.hold) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vddl)
run
let hold = v(xchannel.hold)
wrdata hold_trim.txt hold v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vddl)
.endc
.end
