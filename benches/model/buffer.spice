petal model: buffer transfer at code 32, trim DAC shift at every code, and step responses into 5 pF

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k
xcref vref 0 cap_cmim w=58u l=58u

.include ../../ip/petal_buf.spice
.include ../../ip/petal_tdac.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc

* TRIM BITS
* The code is a voltage, so one DC sweep runs through all 64 codes. Code n holds from n to n + 0.5
* and the bits ramp to code n + 1 over the next half, so that each point of the sweep moves the
* circuit only a little. Bits reach the DAC at vdda levels through the up-shifter's output resistance.
vcode code 0 32.25
.func bit(n, k) {floor(n / 2 ** k) - 2 * floor(n / 2 ** (k + 1))}
.func ramp(c) {max(0, min(1, 2 * (c - floor(c)) - 1))}
.func level(c, k) {{vdd} * (bit(floor(c), k) + (bit(floor(c) + 1, k) - bit(floor(c), k)) * ramp(c))}
bb0 b0_drv 0 v=level(v(code), 0)
bb1 b1_drv 0 v=level(v(code), 1)
bb2 b2_drv 0 v=level(v(code), 2)
bb3 b3_drv 0 v=level(v(code), 3)
bb4 b4_drv 0 v=level(v(code), 4)
bb5 b5_drv 0 v=level(v(code), 5)
bb0b b0_b_drv 0 v={vdd} - v(b0_drv)
bb1b b1_b_drv 0 v={vdd} - v(b1_drv)
bb2b b2_b_drv 0 v={vdd} - v(b2_drv)
bb3b b3_b_drv 0 v={vdd} - v(b3_drv)
bb4b b4_b_drv 0 v={vdd} - v(b4_drv)
bb5b b5_b_drv 0 v={vdd} - v(b5_drv)
rb0 b0_drv b0 2k
rb1 b1_drv b1 2k
rb2 b2_drv b2 2k
rb3 b3_drv b3 2k
rb4 b4_drv b4 2k
rb5 b5_drv b5 2k
rb0b b0_b_drv b0_b 2k
rb1b b1_b_drv b1_b 2k
rb2b b2_b_drv b2_b 2k
rb3b b3_b_drv b3_b 2k
rb4b b4_b_drv b4_b 2k
rb5b b5_b_drv b5_b 2k
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac

* HOLD NODE
* The sample switch's on-resistance drives the 1 pF hold capacitor. DC level VREF; in the transient
* a 10 mV step at 100 ns, then 0.5 V up at 400 ns and down at 800 ns.
vstep step 0 dc 1.5 pwl(0 1.5 100n 1.5 101n 1.51 400n 1.51 401n 2.01 800n 2.01 801n 1.51 1200n 1.51)
rsample step hold 3k
xch hold 0 cap_cmim w=26u l=26u

* BUFFER AND LOAD
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(step) v(hold) v(code)
dc vstep 0.7 3.2 10m
wrdata buffer_dc.txt v(out)
dc vcode 0.25 63.25 0.125
wrdata dac_dc.txt v(out) v(hold)
tran 1n 1200n
wrdata buffer_step.txt v(step) v(out)
.endc
.end
