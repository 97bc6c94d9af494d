.subckt petal_cds in x hold vref clamp clamp_b sample sample_b vdda vss
* CC, FOUR 1 PF UNITS
xcc1 x in cap_cmim w=25.82u l=25.82u
xcc2 x in cap_cmim w=25.82u l=25.82u
xcc3 x in cap_cmim w=25.82u l=25.82u
xcc4 x in cap_cmim w=25.82u l=25.82u

* CH, ONE 1 PF UNIT
xch hold vss cap_cmim w=25.82u l=25.82u

* CLAMP, X TO VREF
* small switches, since their injected charge lands on x
xclampn x clamp vref vss sg13_hv_nmos w=1u l=0.45u ng=1
xclampp x clamp_b vref vdda sg13_hv_pmos w=2u l=0.45u ng=1

* SAMPLE, X TO HOLD
xsamplen x sample hold vss sg13_hv_nmos w=1u l=0.45u ng=1
xsamplep x sample_b hold vdda sg13_hv_pmos w=2u l=0.45u ng=1

.ends petal_cds
