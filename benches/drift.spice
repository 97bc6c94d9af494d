petal channel drift: a calibration, or a dark read with a code held

.include channel_parts.inc

.param t_first=11.2u cpd=20f

.include power_up.inc

* A SET-UP READ AND A DARK READ
.include read_cycle.inc
.param wake_at={t_rstn-1u} selects=2
cpd pd 0 {cpd}

* CALIBRATION LOGIC
.include cal_logic.inc
aout [d_clamp d_sample d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_cal_sat]
+ [clamp_l sample_l swap_l cmpclk_l t5_c t4_c t3_c t2_c t1_c t0_c cal_done cal_sat] from_logic

* HELD CODE
* With hold at 0 the logic drives the trim bits. At 1 the code drives them at the bridge's own levels,
* and the logic goes through its sequence as before, so the switches, the swap and the comparator's
* clock move on the same edges as in a calibration.
.param hold=0 code=32
bt0 t0_l 0 v={hold} > 0.5 ? {vddl*(floor(code/1)-2*floor(code/2))} : v(t0_c)
bt1 t1_l 0 v={hold} > 0.5 ? {vddl*(floor(code/2)-2*floor(code/4))} : v(t1_c)
bt2 t2_l 0 v={hold} > 0.5 ? {vddl*(floor(code/4)-2*floor(code/8))} : v(t2_c)
bt3 t3_l 0 v={hold} > 0.5 ? {vddl*(floor(code/8)-2*floor(code/16))} : v(t3_c)
bt4 t4_l 0 v={hold} > 0.5 ? {vddl*(floor(code/16)-2*floor(code/32))} : v(t4_c)
bt5 t5_l 0 v={hold} > 0.5 ? {vddl*(floor(code/32)-2*floor(code/64))} : v(t5_c)

.options method=trap
.tran 10n {t_first+2*read_period-10n}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref_drv) v(clk) v(rst_n) v(cal_done) v(cal_sat) v(sample) v(vdda) v(vddl)
+ v(xchannel.b0) v(xchannel.b1) v(xchannel.b2) v(xchannel.b3) v(xchannel.b4) v(xchannel.b5)
run
let reference = v(vref_drv)
let b0 = v(xchannel.b0)
let b1 = v(xchannel.b1)
let b2 = v(xchannel.b2)
let b3 = v(xchannel.b3)
let b4 = v(xchannel.b4)
let b5 = v(xchannel.b5)
wrdata drift.txt v(out) reference v(clk) v(rst_n) v(cal_done) v(cal_sat) v(sample) v(vdda) v(vddl)
+ b0 b1 b2 b3 b4 b5
.endc
.end
