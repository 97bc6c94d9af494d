petal model: comparator trip points by a tracking search, swap low then swap high, and its decisions

.include ../../ip/petal_cmp.spice
.include ../../ip/petal_lsup.spice

.param vcm=1.5 t_state=3.2u

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK AND SWAP FROM THE LOGIC
* strobed every other cycle of the 10 MHz clock, as petal_cal does
vclk clk_src 0 pulse(0 {vddl} 100n 1n 1n 99n 200n)
rclk clk_src clk_l 2k
xw_clk clk_l 0 cparasitic c=5f
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 pwl(0 0 {t_state} 0 {t_state+1n} {vddl})
rswap swap_src swap_l 2k
xw_swap swap_l 0 cparasitic c=5f
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* REFERENCE SIDE
* VREF through 1 kohm onto the pin's 5 pF, then through the channel's filter, 1.4 kohm of rsil into
* 5 pF at the comparator
vref vref_src 0 {vcm}
rref vref_src vref 1k
xcpin vref 0 cap_cmim w=57.7u l=57.7u
xrcmp vref inn 0 rsil w=1u l=200u
xccmp inn 0 cap_cmim w=57.7u l=57.7u

* SEARCH
* track is the comparator's own input difference, OUT - VREF with swap low and its negative with
* swap high. Each period it steps towards the trip point, the way the last decision points, by a
* step that starts at 8 mV (1.6 mV after the swap) and halves every 1.5 periods down to 0.1 mV.
* The first two decisions after the operating point are not followed. Both searches have settled
* 800 ns before they end, at 2.4 us and at 4.4 us.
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

* LOGIC INPUT AND WIRE
xw_out out 0 cparasitic c=10f
xload out_l out vddl 0 sg13g2_buf_1

.options method=trap
.tran 5n 5.2u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ramp_src) v(vref_src) v(clk_src) v(clk) v(swap_src) v(xdut.dp) v(xdut.dn) v(vddl) v(vdda)
run
let difference = v(ramp_src) - v(vref_src)
wrdata comparator.txt difference v(out) v(clk_src) v(clk) v(swap_src) v(xdut.dp) v(xdut.dn) v(vddl) v(vdda)
.endc
.end
