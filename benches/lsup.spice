petal_lsup delay into a transmission-gate load

.include ../ip/petal_lsup.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* VDDL-LEVEL CLOCK
vsrc drive 0 pulse(0 {vddl} 20n 1n 1n 49n 100n)
rsrc drive in 2k
xw_in in 0 cparasitic c=5f

xdut in out out_b vdda vddl 0 petal_lsup

* TRANSMISSION-GATE LOAD AND WIRE
xgn load_a out load_b 0 sg13_hv_nmos w=4u l=0.45u ng=2
xgp load_a out_b load_b vdda sg13_hv_pmos w=8u l=0.45u ng=4
rla load_a 0 1meg
rlb load_b 0 1meg
xw_out out 0 cparasitic c=20f
xw_outb out_b 0 cparasitic c=20f

.tran 0.02n 300n

.control
save in out out_b vdda vddl
run
let half_in = mean(v(vddl))/2
let top = mean(v(vdda))
let half_out = top/2

* DELAYS
meas tran t_in_rise when v(in)=half_in rise=2
meas tran t_out_rise when v(out)=half_out rise=2
meas tran t_outb_fall when v(out_b)=half_out fall=2
meas tran t_in_fall when v(in)=half_in fall=2
meas tran t_out_fall when v(out)=half_out fall=2
meas tran t_outb_rise when v(out_b)=half_out rise=2
let rise_ns = 1e9*(max(t_out_rise, t_outb_fall) - t_in_rise)
let fall_ns = 1e9*(max(t_out_fall, t_outb_rise) - t_in_fall)
let delay_ns = max(rise_ns, fall_ns)

* LEVELS
* Both outputs must sit within 10% of a rail at the end of each half period.
meas tran out_high find v(out) at=169n
meas tran outb_low find v(out_b) at=169n
meas tran out_low find v(out) at=219n
meas tran outb_high find v(out_b) at=219n
let high = min(out_high, outb_high)
let low = max(out_low, outb_low)
let swing_mv = 1000*min(high - 0.9*top, 0.1*top - low)
let flips = (swing_mv gt 0) * (delay_ns lt 10)

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "swing_mv = $&swing_mv"
echo "flips = $&flips"
.endc

.end
