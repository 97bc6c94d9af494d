* petal_buf and DAC reference loop gains
.include ../ip/petal_bias.spice
.include ../ip/petal_buf.spice
.include ../ip/petal_tdac.spice

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vref_src vref_src 0 dc 1.5 ac 0
rref vref_src vref 1k
xcref vref 0 cap_cmim w=58u l=58u

* BIAS
vbias_sense vdda vdda_bias 0
xbias vref vbn vbnc vbp vbpc vbdac vrst vdda_bias 0 petal_bias
.include bias_nodeset.inc

.include trim_code.inc
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda 0 petal_tdac

* HOLD NODE
vhold_src hold_src 0 dc 1.5 ac 1
rsample hold_src hold 3k
xch hold 0 cap_cmim w=26u l=26u

* BUFFER AND LOAD
xbuf hold out trim_a trim_b vbn vbnc vbp vbpc vdda 0 petal_buf
xcl out 0 cap_cmim w=58u l=58u

* Both loops close inside their blocks at a single node (out, and the reference OTA's feedback
* node), so the loop gain comes from the closed-loop response: with unity feedback, T = H / (1 - H).
* The buffer's loop runs at codes 0, 32 and 63, where one folding branch carries the least.
.control
save hold out vref xbias.xref vbias_sense#branch
op
let bias_ua = 1e6 * i(vbias_sense)
echo "bias_ua = $&bias_ua"

alter vhold_src acmag=0
alter vref_src acmag=1
ac dec 40 10 10g
let ota_loop = (v(xbias.xref) / v(vref)) / (1 - v(xbias.xref) / v(vref))
let ota_mag = mag(ota_loop)
let ota_phase = cph(ota_loop) * 180 / pi
meas ac f_unity_ota when ota_mag=1 fall=1
meas ac phase_ota find ota_phase at=f_unity_ota
let pm_ota_deg = 180 + phase_ota
let dc_gain_ota = db(ota_mag[0])
let f_ota_mhz = f_unity_ota / 1e6
echo "pm_ota_deg = $&pm_ota_deg"
echo "f_unity_ota_mhz = $&f_ota_mhz"
echo "ota_gain_db = $&dc_gain_ota"

alter vref_src acmag=0
alter vhold_src acmag=1
set pm_worst = 180
foreach code 0 32 63
  alterparam code = $code
  reset
  ac dec 40 10 10g
  let buffer_loop = (v(out) / v(hold)) / (1 - v(out) / v(hold))
  let buffer_mag = mag(buffer_loop)
  let buffer_phase = cph(buffer_loop) * 180 / pi
  meas ac f_unity_buf when buffer_mag=1 fall=1
  meas ac phase_buf find buffer_phase at=f_unity_buf
  let pm_code = 180 + phase_buf
  let dc_gain_buf = db(buffer_mag[0])
  let f_buf_mhz = f_unity_buf / 1e6
  echo "pm_code{$code}_deg = $&pm_code"
  echo "f_unity_code{$code}_mhz = $&f_buf_mhz"
  echo "loop_gain_code{$code}_db = $&dc_gain_buf"
  if pm_code < $pm_worst
    set pm_worst = "$&pm_code"
  end
end
echo "pm_deg = $pm_worst"
.endc
.end
