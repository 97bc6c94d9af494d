petal model: buffer noise at its output into 5 pF, code 32, unity gain (an estimate from .noise)

.options sparse

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vrefsrc vref_drv 0 1.5
rref vref_drv vref 1k noisy=0
xcref vref 0 cap_cmim w=58u l=58u

.include ../../ip/petal_buf.spice
.include ../../ip/petal_tdac.spice
.include ../../ip/petal_bias.spice
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda 0 petal_bias
.include ../bias_nodeset.inc
.include code32.inc

* HOLD NODE AT VREF
* The hold capacitor's own kT/C is counted in the CDS, so the source makes no noise here.
vhold hold_src 0 1.5 ac 1
rhold hold_src hold 3k noisy=0
xch hold 0 cap_cmim w=26u l=26u

xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

.control
set wr_singlescale
set wr_vecnames
noise v(out) vhold dec 20 1k 10g
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
.endc
.end
