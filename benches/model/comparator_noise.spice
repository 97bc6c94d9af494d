petal model: comparator input-referred noise density, strobe high, inputs balanced (an estimate from .noise)

.options sparse

.include ../../ip/petal_cmp.spice
.include ../../ip/petal_lsup.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* STROBE HIGH, SWAP LOW
* The logic levels reach the comparator through its own up-shifters.
vclk clk_src 0 {vddl}
rclk clk_src clk_l 2k noisy=0
xlclk clk_l clk clk_b vdda vddl 0 petal_lsup
vswap swap_src 0 0
rswap swap_src swap_l 2k noisy=0
xlswap swap_l swap swap_b vdda vddl 0 petal_lsup

* INPUTS
* Both sides at VREF through their source resistances and 5 pF, which make no noise here: the
* buffer's and the reference's own noise are counted apart.
vref vref_src 0 1.5
rref vref_src inn 1k noisy=0
xcref inn 0 cap_cmim w=57.7u l=57.7u
vin in_src vref_src 0 ac 1
rbuf in_src inp 2k noisy=0
xcbuf inp 0 cap_cmim w=57.7u l=57.7u

xdut inp inn swap swap_b clk clk_b out vdda vddl 0 petal_cmp
xw_out out 0 cparasitic c=10f

* The balanced point is one of three DC solutions with the strobe high, and the operating point
* at ff once landed in a latched one, with 54 mV of noise at the input. Both sides start balanced.
.nodeset v(xdut.latp)={0.6 * vdd} v(xdut.latn)={0.6 * vdd} v(xdut.dp)={0.25 * vdd} v(xdut.dn)={0.25 * vdd}

.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.dp) v(xdut.dn) v(xdut.latp) v(xdut.latn)
noise v(xdut.dp, xdut.dn) vin dec 20 1k 100g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
.end
