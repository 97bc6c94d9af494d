petal pair: two channels on one VREF line calibrate from one reset release, then read dark, full scale in a, dark

.include blocks.inc
.include ../ip/petal_pair.spice

xpair pd_a pd_b col_a col_b row_rst_n row_sel vref out_a out_b
+ clamp_a sample_a swap_a cmpclk_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cmp_a
+ clamp_b sample_b swap_b cmpclk_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cmp_b
+ vdda vddl 0 petal_pair

* THE TWO HALVES' COLUMN WIRES, AS THE CHANNEL BENCH'S
xwirecola col_a 0 cparasitic c=2p
xwirecolb col_b 0 cparasitic c=2p

* NEXT STAGES, 5 PF EACH
xloada1 out_a 0 cap_cmim w=25.82u l=25.82u
xloada2 out_a 0 cap_cmim w=25.82u l=25.82u
xloada3 out_a 0 cap_cmim w=25.82u l=25.82u
xloada4 out_a 0 cap_cmim w=25.82u l=25.82u
xloada5 out_a 0 cap_cmim w=25.82u l=25.82u
xloadb1 out_b 0 cap_cmim w=25.82u l=25.82u
xloadb2 out_b 0 cap_cmim w=25.82u l=25.82u
xloadb3 out_b 0 cap_cmim w=25.82u l=25.82u
xloadb4 out_b 0 cap_cmim w=25.82u l=25.82u
xloadb5 out_b 0 cap_cmim w=25.82u l=25.82u

.include vref_source.inc

.param t_first=11.2u cpd=20f reads=4
.include power_up.inc

* READS AFTER CALIBRATION
* The channel bench's set-up read, dark read, full-scale read and dark read, on both halves' rows.
.include read_cycle.inc
.param wake_at={t_rstn-1u} selects={reads}

* PHOTODIODES
* light on a alone, between the dark read and the full-scale read; b stays dark
* The light stops 300 ns before a's clamp opens. A pd still falling then would pull the shared VREF
* down through its source just as b's clamp opens, which this bench does not show.
vlight light 0 pulse(0 1 {t_first+read_period+t_deselect} 1n 1n 399n 10u)
bphoto pd_a 0 i={cpd*0.95/0.4u}*v(light)
cpda pd_a 0 {cpd}
cpdb pd_b 0 {cpd}

* CALIBRATION LOGIC
* One input and one output vector, each code MSB first. The logic is petal_pair_cal inside the
* bench's harness, where late=1 releases b one clock after a.
.param late=0
vlate late 0 {late*vddl}
ain [clk rst_n late cmp_a cmp_b rd_clamp rd_sample]
+ [d_clk d_rst_n d_late d_cmp_a d_cmp_b d_rd_clamp d_rd_sample] to_logic
acal [d_clk d_rst_n d_late d_cmp_a d_cmp_b d_rd_clamp d_rd_sample]
+ [d_clamp_a d_sample_a d_swap_a d_cmpclk_a d_code_a5 d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0
+ d_cal_done_a d_cal_sat_a
+ d_clamp_b d_sample_b d_swap_b d_cmpclk_b d_code_b5 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0
+ d_cal_done_b d_cal_sat_b] pair_logic
aout [d_clamp_a d_sample_a d_swap_a d_cmpclk_a d_code_a5 d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0
+ d_cal_done_a d_cal_sat_a
+ d_clamp_b d_sample_b d_swap_b d_cmpclk_b d_code_b5 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0
+ d_cal_done_b d_cal_sat_b]
+ [clamp_al sample_al swap_al cmpclk_al code_a5l code_a4l code_a3l code_a2l code_a1l code_a0l cal_done_a cal_sat_a
+ clamp_bl sample_bl swap_bl cmpclk_bl code_b5l code_b4l code_b3l code_b2l code_b1l code_b0l cal_done_b cal_sat_b]
+ from_logic
.model pair_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petal_pair_bench.vvp"] delay=300p

* OUTPUT BUFFERS ON VDDL
xbufclampa clamp_a clamp_al vddl 0 sg13g2_buf_1
xbufsamplea sample_a sample_al vddl 0 sg13g2_buf_1
xbufswapa swap_a swap_al vddl 0 sg13g2_buf_1
xbufcmpclka cmpclk_a cmpclk_al vddl 0 sg13g2_buf_1
xbufcodea0 code_a0 code_a0l vddl 0 sg13g2_buf_1
xbufcodea1 code_a1 code_a1l vddl 0 sg13g2_buf_1
xbufcodea2 code_a2 code_a2l vddl 0 sg13g2_buf_1
xbufcodea3 code_a3 code_a3l vddl 0 sg13g2_buf_1
xbufcodea4 code_a4 code_a4l vddl 0 sg13g2_buf_1
xbufcodea5 code_a5 code_a5l vddl 0 sg13g2_buf_1
xbufclampb clamp_b clamp_bl vddl 0 sg13g2_buf_1
xbufsampleb sample_b sample_bl vddl 0 sg13g2_buf_1
xbufswapb swap_b swap_bl vddl 0 sg13g2_buf_1
xbufcmpclkb cmpclk_b cmpclk_bl vddl 0 sg13g2_buf_1
xbufcodeb0 code_b0 code_b0l vddl 0 sg13g2_buf_1
xbufcodeb1 code_b1 code_b1l vddl 0 sg13g2_buf_1
xbufcodeb2 code_b2 code_b2l vddl 0 sg13g2_buf_1
xbufcodeb3 code_b3 code_b3l vddl 0 sg13g2_buf_1
xbufcodeb4 code_b4 code_b4l vddl 0 sg13g2_buf_1
xbufcodeb5 code_b5 code_b5l vddl 0 sg13g2_buf_1
xwirecmpa cmp_a 0 cparasitic c=20f
xwirecmpb cmp_b 0 cparasitic c=20f

* The channel bench's time step and integration method.
.options method=trap
.tran 10n {t_first+reads*read_period-10n}

.control
set wr_singlescale
set wr_vecnames
save v(out_a) v(out_b) v(vref_drv) v(clk) v(rst_n) v(vdda) v(vddl)
+ v(cal_done_a) v(cal_sat_a) v(sample_a) v(cal_done_b) v(cal_sat_b) v(sample_b)
+ v(xpair.xa.b0) v(xpair.xa.b1) v(xpair.xa.b2) v(xpair.xa.b3) v(xpair.xa.b4) v(xpair.xa.b5)
+ v(xpair.xb.b0) v(xpair.xb.b1) v(xpair.xb.b2) v(xpair.xb.b3) v(xpair.xb.b4) v(xpair.xb.b5)
run

* Both halves are read against the source's level, as in the channel bench.
let reference = v(vref_drv)
let a_b0 = v(xpair.xa.b0)
let a_b1 = v(xpair.xa.b1)
let a_b2 = v(xpair.xa.b2)
let a_b3 = v(xpair.xa.b3)
let a_b4 = v(xpair.xa.b4)
let a_b5 = v(xpair.xa.b5)
let b_b0 = v(xpair.xb.b0)
let b_b1 = v(xpair.xb.b1)
let b_b2 = v(xpair.xb.b2)
let b_b3 = v(xpair.xb.b3)
let b_b4 = v(xpair.xb.b4)
let b_b5 = v(xpair.xb.b5)
wrdata pair.txt v(out_a) v(out_b) reference v(clk) v(rst_n) v(vdda) v(vddl)
+ v(cal_done_a) v(cal_sat_a) v(sample_a) v(cal_done_b) v(cal_sat_b) v(sample_b)
+ a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 b_b0 b_b1 b_b2 b_b3 b_b4 b_b5
.endc
.end
