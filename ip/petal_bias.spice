.subckt petal_bias vref vbn vbnc vbp vbpc vbdac vrst vdda vss

* BETA MULTIPLIER
* 10 uA unit at W/L 4, the diode that defines vbn
xm1 n1 vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
* cascode unit, diode taken from its drain (wide swing)
xm1c vbn vbnc n1 vss sg13_hv_nmos w=8u l=1u ng=2
* five units at the unit's current, so gm = 1.1 / R
xm2 n2 vbn src vss sg13_hv_nmos w=40u l=2u ng=10
xm2c vbp vbnc n2 vss sg13_hv_nmos w=40u l=1u ng=10
* PMOS units of the convention
xm3 p1 vbp vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xm3c vbn vbpc p1 vdda sg13_hv_pmos w=24u l=1u ng=4
* 10 uA PMOS unit at W/L 12, the diode that defines vbp
xm4 p2 vbp vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xm4c vbp vbpc p2 vdda sg13_hv_pmos w=24u l=1u ng=4
* 1.7 resistor units, same 100 um segment as the DAC reference so the trim step is a ratio
xrb src vss vss rsil w=1u l=100u b=16

* CASCODE GATES
* PMOS unit feeding the vbnc diode
xm5 p5 vbp vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xm5c vbnc vbpc p5 vdda sg13_hv_pmos w=24u l=1u ng=4
* W/L a sixth of the unit's, so the units' drains sit about 0.3 V up at ss and -40 C
xm6 vbnc vbnc vss vss sg13_hv_nmos w=1.3u l=2u ng=1
* NMOS unit feeding the vbpc diode
xm7 n7 vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
xm7c vbpc vbnc n7 vss sg13_hv_nmos w=8u l=1u ng=2
* W/L a sixth of the PMOS unit's
xm8 vbpc vbpc vdda vdda sg13_hv_pmos w=4u l=2u ng=1

* START-UP
* long L keeps the pull-up at about 2 uA
xms1 st vss vdda vdda sg13_hv_pmos w=1u l=40u ng=1
* Outruns the pull-up once vbn and vbnc are both up. vbn alone can float high with the cascodes off
* and no current anywhere, so the start-up must not let go on vbn alone.
xms2 st vbn sd vss sg13_hv_nmos w=4u l=1u ng=1
xms2c sd vbnc vss vss sg13_hv_nmos w=4u l=1u ng=1
* Pull vbpc down with vbp, because the PMOS cascodes otherwise keep the loop off.
xms3 vbp st vss vss sg13_hv_nmos w=2u l=1u ng=1
xms4 vbpc st vss vss sg13_hv_nmos w=2u l=1u ng=1

* DAC REFERENCE OTA
* 5 uA each, long L for a low offset against 1.5 V
xo1 ob xref ot vss sg13_hv_nmos w=4u l=2u ng=2
xo2 og vref ot vss sg13_hv_nmos w=4u l=2u ng=2
* PMOS mirror load
xo3 ob ob vdda vdda sg13_hv_pmos w=6u l=2u ng=1
xo4 og ob vdda vdda sg13_hv_pmos w=6u l=2u ng=1
* 10 uA unit tail
xo5 ot vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
* 2 pF Miller capacitor and 3 resistor units to move its zero into the left half plane
xcc og cz cap_cmim w=37u l=37u
xrz cz xref vss rsil w=1u l=100u b=29

* REFERENCE CURRENT
* VREF across 14 resistor units, 15 uA at tt; eight fingers of the mirror
xmx px og vdda vdda sg13_hv_pmos w=48u l=4u ng=8
xmxc xref vbpc px vdda sg13_hv_pmos w=48u l=1u ng=8
xrd xref vss vss rsil w=1u l=100u b=139
* one finger, an eighth of the reference current
xmy py og vdda vdda sg13_hv_pmos w=6u l=4u ng=1
xmyc vbdac vbpc py vdda sg13_hv_pmos w=6u l=1u ng=1
* six DAC units in the diode, so a unit carries 1/48 of the reference current
xmd nd vbdac vss vss sg13_hv_nmos w=6u l=4u ng=6
xmdc vbdac vbnc nd vss sg13_hv_nmos w=6u l=1u ng=6

* PIXEL RESET LEVEL
* A full-scale reset draws about 25 fC from vrst. The divider's 10 kohm with 2 pF settles that in
* about 20 ns, so vrst is back well before the reset releases.
* 120 DAC units, 2.5 times the reference current
xmr nr vbdac vss vss sg13_hv_nmos w=120u l=4u ng=120
xmrc vrst vbnc nr vss sg13_hv_nmos w=120u l=1u ng=120
* 1.4 resistor units against the reference's 14, so vrst sits VREF / 4 under vdda
xrv vdda vrst vss rsil w=1u l=100u b=13
* 2 pF to vdda, so vrst follows the supply and a reset dips it by about 12 mV
xcr1 vrst vdda cap_cmim w=25.82u l=25.82u
xcr2 vrst vdda cap_cmim w=25.82u l=25.82u

.ends petal_bias
