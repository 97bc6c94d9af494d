petal_cmp offset from slow ramps, swap low and swap high

.include ../ip/petal_cmp.spice
.include ../ip/petal_lsup.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=1.5
.param span=30m
.param ramp=60u
.param settle=2u
.param swap_at={2*settle+2*ramp}

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK AND SWAP FROM THE LOGIC
* The swap edge falls in a clock low phase, after the last decision of the first pair of ramps.
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk_l 2k
xw_clk clk_l 0 cparasitic c=5f
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 pwl(0 0 {swap_at-settle+20n} 0 {swap_at-settle+21n} {vddl})
rswap swap_src swap_l 2k
xw_swap swap_l 0 cparasitic c=5f
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* REFERENCE SIDE
* VREF through 1 kohm onto 5 pF of cap_cmim at the pin
vref vref_src 0 {vcm}
rref vref_src inn 1k
xcref inn 0 cap_cmim w=57.7u l=57.7u

* BUFFER SIDE
* OUT through the buffer's output resistance onto its 5 pF load; the ramp is the difference from VREF
vramp ramp_src vref_src pwl(0 {-span}
+ {settle} {-span} {settle+ramp} {span} {settle+2*ramp} {-span}
+ {swap_at+settle} {-span} {swap_at+settle+ramp} {span} {swap_at+settle+2*ramp} {-span})
rbuf ramp_src inp 2k
xcbuf inp 0 cap_cmim w=57.7u l=57.7u

xdut inp inn swap swap_b clk clk_b out vdda vddl 0 petal_cmp

* DECISION SAMPLED BY THE LOGIC
xw_out out 0 cparasitic c=10f
xflop q q_n clk_l out vddl vddl 0 sg13g2_dfrbp_1

.tran 0.1n {2*swap_at}

.control
save v(out) v(clk) v(ramp_src,vref_src) i(vdda) v(vdda) v(vddl)
run

* TRIP POINTS
let half = mean(v(vddl))/2
meas tran up_low find v(ramp_src,vref_src) when v(out)=half rise=1 td=2u
meas tran down_low find v(ramp_src,vref_src) when v(out)=half fall=1 td=62u
meas tran up_high find v(ramp_src,vref_src) when v(out)=half fall=1 td=126u
meas tran down_high find v(ramp_src,vref_src) when v(out)=half rise=1 td=186u
let vos_mv = 500*(up_low + down_low)
let vos_swap_mv = 500*(up_high + down_high)
let residual_mv = (vos_mv + vos_swap_mv)/2
let hyst_mv = 1000*max(up_low - down_low, up_high - down_high)
echo "vos_mv = $&vos_mv"
echo "vos_swap_mv = $&vos_swap_mv"
echo "residual_mv = $&residual_mv"
echo "hyst_mv = $&hyst_mv"

* SUPPLY CURRENT
meas tran idda avg i(vdda) from=2u to=122u
let idda_ua = -1e6*idda
echo "idda_ua = $&idda_ua"
.endc

.end
