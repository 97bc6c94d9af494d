petal_cal through d_cosim around a behavioural comparator

.param vddl=1.2
.param offset_buffer=12m
.param offset_comparator=6m
.param trim_step=1.4m

* STIMULUS
vclk clk 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.52u 0 0.521u {vddl})
vrd_clamp rd_clamp 0 0
vrd_sample rd_sample 0 0
vref vref 0 1.5

* CALIBRATION LOGIC
* The trim bits leave Icarus MSB first, so the output vector runs t5 to t0.
ain [clk rst_n cmp rd_clamp rd_sample] [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample] to_logic
acal [d_clk d_rst_n d_cmp d_rd_clamp d_rd_sample]
+ [d_clamp d_sample d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_cal_sat] petal_logic
aout [d_clamp d_sample d_swap d_cmpclk d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_cal_sat]
+ [clamp sample swap cmpclk t5 t4 t3 t2 t1 t0 cal_done cal_sat] from_logic

.model petal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petal_cal.vvp"] delay=300p
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=200p t_fall=200p

* FAKE OUT
bcode code 0 v=u(v(t0)-{vddl/2}) + 2*u(v(t1)-{vddl/2}) + 4*u(v(t2)-{vddl/2})
+ + 8*u(v(t3)-{vddl/2}) + 16*u(v(t4)-{vddl/2}) + 32*u(v(t5)-{vddl/2})
bout out_ideal 0 v=1.5 + {offset_buffer} + (v(code) - 32)*{trim_step}
rout out_ideal out 1k
cout out 0 5p

* COMPARATOR
* swap exchanges the inputs, so inp is OUT while swap is low.
bdiff diff 0 v=(1 - 2*u(v(swap)-{vddl/2}))*(v(out) - v(vref)) + {offset_comparator}
adecide [diff] [d_decision] decision_sense
abridge_strobe [cmpclk] [d_strobe] to_logic
alatch d_decision d_strobe null null d_latched null strongarm
abridge_cmp [d_latched] [cmp] from_logic

.model decision_sense adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model strongarm d_dff clk_delay=5n set_delay=5n reset_delay=5n rise_delay=100p fall_delay=100p ic=0

.control
tran 1n 4.5u
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran code_done find v(code) at=3.6u
meas tran code_end find v(code) at=4.5u
meas tran sat_end find v(cal_sat) at=4.5u
meas tran out_end find v(out) at=4.5u
let t_done_us = (t_done - t_release)*1e6
let residual_mv = (out_end - 1.5)*1e3
let sat_bit = sat_end gt 0.6
echo "final_code $&code_end"
echo "held_code $&code_done"
echo "cal_sat $&sat_bit"
echo "t_done_us $&t_done_us"
echo "residual_mv $&residual_mv"
.endc

.end
