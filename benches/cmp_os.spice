petal_cmp offset from slow ramps, swap low and swap high

.include ../ip/petal_cmp.spice
.include ../ip/petal_lsup.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=1.5

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* CLOCK AND SWAP FROM THE LOGIC
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk_l 2k
xw_clk clk_l 0 cparasitic c=5f
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 dc 0
rswap swap_src swap_l 2k
xw_swap swap_l 0 cparasitic c=5f
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* REFERENCE SIDE
* VREF through 1 kohm onto 5 pF of cap_cmim at the pin
vref vref_src 0 {vcm}
rref vref_src inn 1k
xcref inn 0 cap_cmim w=57.7u l=57.7u

* BUFFER SIDE
* OUT through the buffer's output resistance onto its 5 pF load. The ramp source is the
* difference from VREF, and the control block rewrites it for each pass.
vramp ramp_src vref_src pwl(0 -30m 0.3u -30m 3.3u 30m 6.3u -30m)
rbuf ramp_src inp 2k
xcbuf inp 0 cap_cmim w=57.7u l=57.7u

xdut inp inn swap swap_b clk clk_b out vdda vddl 0 petal_cmp

* LOGIC INPUT AND WIRE
xw_out out 0 cparasitic c=10f
xload out_l out vddl 0 sg13g2_buf_1

.control
save out ramp_src vref_src vdda vddl vdda#branch

* Each swap state gets a coarse pass (+-30 mV, 2 mV a decision) that centres a fine pass
* (+-2.5 mV, 0.1 mV a decision). Every pass ramps up, then down, after 0.3 us at its start.
* The delay is taken at the fine trips, where the overdrive is under 0.1 mV, from the logic
* clock's 50% point to out at half vddl. Measures get new names in each pass because a failed
* measure keeps its old value.
set hold = 0.3u
set up_end = 5.3u
set down_end = 10.3u
set coarse_up_end = 3.3u
set coarse_down_end = 6.3u

* SWAP LOW
tran 5n $coarse_down_end
let vl = mean(v(vddl))
set vl = $&vl
let half = vl/2
set half = $&half
let dif = v(ramp_src) - v(vref_src)
meas tran c_up find dif when v(out)=$half rise=1 td=$hold
meas tran c_down find dif when v(out)=$half fall=1 td=$coarse_up_end
let lo = (c_up + c_down)/2 - 2.5m
let hi = (c_up + c_down)/2 + 2.5m
set lo = $&lo
set hi = $&hi
alter @vramp[pwl] = [ 0 $lo $hold $lo $up_end $hi $down_end $lo ]
tran 5n $down_end
let dif = v(ramp_src) - v(vref_src)
meas tran up_low find dif when v(out)=$half rise=1 td=$hold
meas tran down_low find dif when v(out)=$half fall=1 td=$up_end
meas tran t_up_low when v(out)=$half rise=1 td=$hold
meas tran t_down_low when v(out)=$half fall=1 td=$up_end
meas tran idda avg vdda#branch from=$hold to=$down_end
meas tran out_max max v(out) from=$hold to=$down_end
meas tran out_min min v(out) from=$hold to=$down_end
let vos = (up_low + down_low)/2
let hyst = up_low - down_low
let delay = max(t_up_low - 50.5n - 100n*floor((t_up_low - 50.5n)/100n), t_down_low - 50.5n - 100n*floor((t_down_low - 50.5n)/100n))
let swing = min(out_max - 0.9*$vl, 0.1*$vl - out_min)
set vos = $&vos
set hyst = $&hyst
set delay = $&delay
set swing = $&swing
let idda_ua = -1e6*idda
set idda_ua = $&idda_ua

* SWAP HIGH
alter @vswap[dc] = $vl
alter @vramp[pwl] = [ 0 -30m $hold -30m $coarse_up_end 30m $coarse_down_end -30m ]
tran 5n $coarse_down_end
let dif = v(ramp_src) - v(vref_src)
meas tran cs_up find dif when v(out)=$half fall=1 td=$hold
meas tran cs_down find dif when v(out)=$half rise=1 td=$coarse_up_end
let lo = (cs_up + cs_down)/2 - 2.5m
let hi = (cs_up + cs_down)/2 + 2.5m
set lo = $&lo
set hi = $&hi
alter @vramp[pwl] = [ 0 $lo $hold $lo $up_end $hi $down_end $lo ]
tran 5n $down_end
let dif = v(ramp_src) - v(vref_src)
meas tran up_high find dif when v(out)=$half fall=1 td=$hold
meas tran down_high find dif when v(out)=$half rise=1 td=$up_end
meas tran t_up_high when v(out)=$half fall=1 td=$hold
meas tran t_down_high when v(out)=$half rise=1 td=$up_end
meas tran outs_max max v(out) from=$hold to=$down_end
meas tran outs_min min v(out) from=$hold to=$down_end

* FIGURES
let vos_mv = 1000*$vos
let vos_swap_mv = 500*(up_high + down_high)
let residual_mv = (vos_mv + vos_swap_mv)/2
let hyst_mv = 1000*max($hyst, up_high - down_high)
let delay_high = max(t_up_high - 50.5n - 100n*floor((t_up_high - 50.5n)/100n), t_down_high - 50.5n - 100n*floor((t_down_high - 50.5n)/100n))
let t_decide_ns = 1e9*max($delay, delay_high)
let swing_mv = 1000*min($swing, min(outs_max - 0.9*$vl, 0.1*$vl - outs_min))
let idda_ua = $idda_ua
echo "vos_mv = $&vos_mv"
echo "vos_swap_mv = $&vos_swap_mv"
echo "residual_mv = $&residual_mv"
echo "hyst_mv = $&hyst_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "swing_mv = $&swing_mv"
echo "idda_ua = $&idda_ua"
.endc

.end
