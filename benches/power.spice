petal power: both supplies over one read cycle at a fixed trim code

.include channel_parts.inc

.param t_first=0.6u cpd=20f

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

.include read_cycle.inc
.include fixed_code.inc

* PHOTODIODE, MID-SCALE LIGHT
vlight light 0 pulse(0 1 {t_first+t_deselect} 1n 1n 399n {read_period})
bphoto pd 0 i={cpd*0.4/0.4u}*v(light)
cpd pd 0 {cpd}
* pd floats until the first read resets it
.ic v(pd)=2.5

* comparator output into the logic's input
ccmp cmp 0 10f

.tran 0.5n 3.4u

.control
save vdda vddl i(vdda) i(vddl)
run
let pa = -v(vdda)*i(vdda)
let pl = -v(vddl)*i(vddl)
meas tran pa_avg avg pa from=2.0u to=3.4u
meas tran pl_avg avg pl from=2.0u to=3.4u
let p_mw = 1000*(pa_avg+pl_avg)
let p_vdda_mw = 1000*pa_avg
let p_vddl_mw = 1000*pl_avg
echo "p_mw = $&p_mw"
echo "p_vdda_mw = $&p_vdda_mw"
echo "p_vddl_mw = $&p_vddl_mw"
.endc
.end
