.param t_valid=1.1u t_rstn={t_valid+6u} t_ripple={t_rstn-1u}

* SUPPLIES FROM 0 V
* ripple is a square wave on vdda, peak to peak, on the clock's 100 ns grid from 1 us before the
* reset release, rising ripple_delay after a falling clock edge, and it goes on through the reads.
* At 0 it is one flat pulse, so that its edges cost no time steps.
.param ripple=0 ripple_delay=0
vddaramp vdda_ramp 0 pwl(0 0 0.1u 0 {t_valid} {vdd})
vripple vdda vdda_ramp pulse({-ripple/2} {ripple/2} {t_ripple+ripple_delay} 1n 1n 49n 100n {ripple > 0 ? 0 : 1})
vddl vddl 0 pwl(0 0 0.1u 0 {t_valid} {vddl})

* CLOCK AND RESET ON VDDL
* No analog node sees the clock, only petal_cal, and each of its edges costs the simulator a dozen
* time steps. So it gives two rising edges before the reset release, where the logic is held, and
* one a period after it up to t_cal_max, the cal_time limit: by then petal_cal holds its code, its
* step counter stands still and the read switches pass straight through it. A calibration that is
* slower than the limit is left without cal_done, and the bench fails.
.param t_cal_max=4u
vclkgate clkgate 0 pulse(0 1 {t_rstn-150n} 1n 1n 49n 100n {floor(t_cal_max/100n+2.5)})
bclk clk_drv 0 v=v(vddl)*v(clkgate)
rclk clk_drv clk 1k
xwireclk clk 0 cparasitic c=20f
vrstgate_n rstgate_n 0 pwl(0 0 {t_rstn} 0 {t_rstn+1n} 1)
brst rst_drv 0 v=v(vddl)*v(rstgate_n)
rrst rst_drv rst_n 1k
xwirerst rst_n 0 cparasitic c=20f

* BRIDGES TO AND FROM THE LOGIC
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=200p t_fall=200p
