petal cds_gain: CDS gain for a 0.5 V input step, and the pedestal with no step

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vref_src vref_src 0 1.5
rref vref_src vref 1k
xcref vref 0 cap_cmim w=58u l=58u

* TWO READS, 1 US EACH
* Each read closes clamp and sample, opens the clamp at 300 ns, opens the sample at 800 ns and
* closes the clamp again at 850 ns. The input is flat in the first read and steps up by 0.5 V
* at 500 ns in the second, between the clamp and the sample opening, as a reset level follows
* a signal level.
.param read=1u t_clamp=300n t_step=500n t_sample=800n t_reclamp=850n
.param in_low=1.8 in_step=0.5

* INPUT THROUGH THE FOLLOWER'S OUTPUT RESISTANCE
vin in_src 0 pwl(0 {in_low} {read+t_step} {in_low} {read+t_step+1n} {in_low+in_step})
rin in_src in 1k

* SWITCH DRIVES
* Both phases swing between the rails of vdda through the up-shifter's output resistance.
vclampgate clampgate 0 pulse(1 0 {t_clamp} 1n 1n {t_reclamp-t_clamp-1n} {read})
vsamplegate samplegate 0 pulse(1 0 {t_sample} 1n 1n {read-t_sample-1n} {read})
bclamp clamp_drv 0 v=v(vdda)*v(clampgate)
bclampb clamp_b_drv 0 v=v(vdda)*(1-v(clampgate))
bsample sample_drv 0 v=v(vdda)*v(samplegate)
bsampleb sample_b_drv 0 v=v(vdda)*(1-v(samplegate))
rclamp clamp_drv clamp 1k
rclampb clamp_b_drv clamp_b 1k
rsample sample_drv sample 1k
rsampleb sample_b_drv sample_b 1k

xdut in x hold vref clamp clamp_b sample sample_b vdda 0 petal_cds

* BUFFER INPUT ON HOLD
chold hold 0 10f

.tran 0.5n {2*read}

.control
save in hold vref
run

* HELD LEVELS
* Each is the mean over the last 100 ns of its read, after the clamp has closed again.
meas tran hold_flat avg v(hold) from=900n to=1000n
meas tran vref_flat avg v(vref) from=900n to=1000n
meas tran hold_step avg v(hold) from=1900n to=2000n
meas tran in_before avg v(in) from=1400n to=1500n
meas tran in_after avg v(in) from=1700n to=1800n

* FIGURES
let gain = (hold_step - hold_flat) / (in_after - in_before)
let pedestal_mv = 1000 * (hold_flat - vref_flat)
echo "gain = $&gain"
echo "pedestal_mv = $&pedestal_mv"
.endc

.end
