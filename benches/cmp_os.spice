petal_cmp offset by a tracking search, swap low then swap high

.include ../ip/petal_cmp.spice
.include ../ip/petal_lsup.spice

.param vcm=1.5 t_state=4u

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK AND SWAP FROM THE LOGIC
* petal_cal strobes every other cycle of its 10 MHz clock, so the comparator's clock is high for
* 100 ns and low for 100 ns, and the reference line has 100 ns to recover from each reset.
vclk clk_src 0 pulse(0 {vddl} 100n 1n 1n 99n 200n)
rclk clk_src clk_l 2k
xw_clk clk_l 0 cparasitic c=5f
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 pwl(0 0 {t_state} 0 {t_state+1n} {vddl})
rswap swap_src swap_l 2k
xw_swap swap_l 0 cparasitic c=5f
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* REFERENCE SIDE
* VREF through r_vref onto the pin's 5 pF, then through the channel's filter, 1.4 kohm of rsil
* into 5 pF at the comparator. The default source is the channel bench's.
.param r_vref=1000
vref vref_src 0 {vcm}
rref vref_src vref {r_vref}
xcpin vref 0 cap_cmim w=57.7u l=57.7u
xrcmp vref inn 0 rsil w=1u l=200u
xccmp inn 0 cap_cmim w=57.7u l=57.7u

* SEARCH
* track is the comparator's own input difference: the sources' difference with swap low, its
* negative with swap high, so both trip points of an input offset sit at the same track. Each clock
* period track moves by a step towards the trip point, the way the last decision points, and
* dithers round it once the step is small. The search waits out the first two decisions after the
* operating point, which can be wrong. With swap low the step then starts at 8 mV and halves every
* 1.5 periods down to 0.1 mV, so the search reaches 15 mV, over five times the offset's sigma, and has
* settled after 2.3 us. Halving every period leaves too little reach to undo the overshoot of a
* decision taken half a period late. With swap high the step starts again at 1.6 mV from where the
* first search ended, which covers what the swap leaves. A smaller last step would not dither
* faster, because the latch's own hysteresis is about 0.1 mV.
.param step_last=0.1m halving=300n t_wait=400n
brate rate 0 v=-{1/200n} * (time > {t_wait}) * max({step_last}, time < {t_state}
+ ? 8m * exp(-0.6931 * (time - {t_wait}) / {halving}) : 1.6m * exp(-0.6931 * (time - {t_state}) / {halving}))
+ * tanh((v(out) - {vddl} / 2) / 0.05)
atrack rate track tracker
.model tracker int(gain=1 out_lower_limit=-0.06 out_upper_limit=0.06 limit_range=1m out_ic=0)

* BUFFER SIDE
* OUT through the buffer's output resistance onto its 5 pF load
bdifference ramp_src vref_src v=v(track) * (1 - 2 * v(swap_src) / {vddl})
rbuf ramp_src inp 2k
xcbuf inp 0 cap_cmim w=57.7u l=57.7u

xdut inp inn swap swap_b clk clk_b out vdda vddl 0 petal_cmp

* SECOND COMPARATOR
* With second=1 another channel's comparator strobes on the same vref pin, through its own filter,
* on the same clock edges through its own clock line and up-shifter. Its out side follows this one's, so it kicks the
* same way at the same strobes, as the two halves of a split array do while both search near their
* nulls.
.param second=0
.if (second > 0)
rbuf2 ramp_src inp2 2k
xcbuf2 inp2 0 cap_cmim w=57.7u l=57.7u
xrcmp2 vref inn2 0 rsil w=1u l=200u
xccmp2 inn2 0 cap_cmim w=57.7u l=57.7u
vclk2 clk2_src 0 pulse(0 {vddl * (second > 0)} 100n 1n 1n 99n 200n)
rclk2 clk2_src clk2_l 2k
xw_clk2 clk2_l 0 cparasitic c=5f
xlclk2 clk2_l clk2 clk2_b vdda vddl 0 petal_lsup
xdut2 inp2 inn2 swap swap_b clk2 clk2_b out2 vdda vddl 0 petal_cmp
xw_out2 out2 0 cparasitic c=10f
xload2 out2_l out2 vddl 0 sg13g2_buf_1
.endif

* LOGIC INPUT AND WIRE
xw_out out 0 cparasitic c=10f
xload out_l out vddl 0 sg13g2_buf_1

* Trapezoidal steps take about a third less time than gear here, for offsets within 0.01 mV.
.options method=trap

.control
save out ramp_src vref_src vddl vdda#branch
tran 5n 7u

* Each trip point is the sources' difference at the last rising and the last falling decision of the
* settled part of a swap state, within one step of 0.1 mV, so the offset is their mean and kickback
* through unequal source impedances is in it. The delay is taken at the same decisions, from the
* logic clock's 50% point to out at half vddl. Control blocks see no .param: the settled parts run
* from 2.4 to 4 us and from 5.4 to 7 us.
let vl = mean(v(vddl))
let half = vl / 2
let difference = v(ramp_src) - v(vref_src)
meas tran up_low find difference when v(out)=$&half rise=last from=2.4u to=4u
meas tran down_low find difference when v(out)=$&half fall=last from=2.4u to=4u
meas tran up_high find difference when v(out)=$&half fall=last from=5.4u to=7u
meas tran down_high find difference when v(out)=$&half rise=last from=5.4u to=7u
meas tran t_rise_low when v(out)=$&half rise=last from=2.4u to=4u
meas tran t_fall_low when v(out)=$&half fall=last from=2.4u to=4u
meas tran t_rise_high when v(out)=$&half rise=last from=5.4u to=7u
meas tran t_fall_high when v(out)=$&half fall=last from=5.4u to=7u
meas tran out_max max v(out) from=2.4u to=7u
meas tran out_min min v(out) from=2.4u to=7u
meas tran idda avg vdda#branch from=2.4u to=7u

* FIGURES
let vos_mv = 500 * (up_low + down_low)
let vos_swap_mv = 500 * (up_high + down_high)
let residual_mv = (vos_mv + vos_swap_mv) / 2
let hyst_mv = 1000 * max(up_low - down_low, up_high - down_high)
let edges = vector(4)
let edges[0] = t_rise_low
let edges[1] = t_fall_low
let edges[2] = t_rise_high
let edges[3] = t_fall_high
let since_clock = edges - 100.5n - 200n * floor((edges - 100.5n) / 200n)
let t_decide_ns = 1e9 * vecmax(since_clock)
let swing_mv = 1000 * min(out_max - 0.9 * vl, 0.1 * vl - out_min)
let idda_ua = -1e6 * idda
echo "vos_mv = $&vos_mv"
echo "vos_swap_mv = $&vos_swap_mv"
echo "residual_mv = $&residual_mv"
echo "hyst_mv = $&hyst_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "swing_mv = $&swing_mv"
echo "idda_ua = $&idda_ua"
.endc

.end
