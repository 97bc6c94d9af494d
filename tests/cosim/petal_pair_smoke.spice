petal_pair_cal through d_cosim, in the pair bench's harness, around two behavioural channels

.param vddl=1.2
.param offset_a=12m offset_b=-21m
.param late=0

* STIMULUS
vclk clk 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.52u 0 0.521u {vddl})
vrd_clamp rd_clamp 0 0
vrd_sample rd_sample 0 0
vlate late 0 {late*vddl}

* CALIBRATION LOGIC
ain [clk rst_n late cmp_a cmp_b rd_clamp rd_sample]
+ [d_clk d_rst_n d_late d_cmp_a d_cmp_b d_rd_clamp d_rd_sample] to_logic
acal [d_clk d_rst_n d_late d_cmp_a d_cmp_b d_rd_clamp d_rd_sample]
+ [d_clamp_a d_sample_a d_swap_a d_cmpclk_a d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_cal_done_a d_cal_sat_a
+ d_clamp_b d_sample_b d_swap_b d_cmpclk_b d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal_done_b d_cal_sat_b] pair_logic
aout [d_swap_a d_cmpclk_a d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_cal_done_a
+ d_swap_b d_cmpclk_b d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal_done_b]
+ [swap_a cmpclk_a a5 a4 a3 a2 a1 a0 cal_done_a swap_b cmpclk_b b5 b4 b3 b2 b1 b0 cal_done_b] from_logic

.model pair_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petal_pair_bench.vvp"] delay=300p
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=200p t_fall=200p

* BEHAVIOURAL CHANNELS
* A code step of 1.4 mV from an offset at code 32, and a comparator that latches on cmpclk.
.subckt fake_channel t0 t1 t2 t3 t4 t5 swap cmpclk cmp code offset=0
bcode code 0 v=u(v(t0)-{vddl/2}) + 2*u(v(t1)-{vddl/2}) + 4*u(v(t2)-{vddl/2})
+ + 8*u(v(t3)-{vddl/2}) + 16*u(v(t4)-{vddl/2}) + 32*u(v(t5)-{vddl/2})
bout out 0 v=1.5 + {offset} + (v(code) - 32)*1.4m
bdiff diff 0 v=(1 - 2*u(v(swap)-{vddl/2}))*(v(out) - 1.5)
adecide [diff] [d_decision] decision_sense
astrobe [cmpclk] [d_strobe] to_logic
alatch d_decision d_strobe null null d_latched null strongarm
acmp [d_latched] [cmp] from_logic
.ends fake_channel

xa a0 a1 a2 a3 a4 a5 swap_a cmpclk_a cmp_a code_a fake_channel offset={offset_a}
xb b0 b1 b2 b3 b4 b5 swap_b cmpclk_b cmp_b code_b fake_channel offset={offset_b}

.model decision_sense adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model strongarm d_dff clk_delay=5n set_delay=5n reset_delay=5n rise_delay=100p fall_delay=100p ic=0

.control
tran 1n 4.5u
meas tran t_done_a when v(cal_done_a)=0.6 rise=1
meas tran t_done_b when v(cal_done_b)=0.6 rise=1
meas tran code_end_a find v(code_a) at=4.5u
meas tran code_end_b find v(code_b) at=4.5u
let t_lag_ns = (t_done_b - t_done_a)*1e9
echo "code_a $&code_end_a"
echo "code_b $&code_end_b"
echo "t_lag_ns $&t_lag_ns"
.endc

.end
