.subckt petal_buf inp out trim_a trim_b vbn vbnc vbp vbpc vdda vss

* INPUT PAIR
* 0.57 mS at 60 uA sets the loop bandwidth and the trim step; short L keeps Cgs near 9 fF. Each
* device is two 3.75 um fingers for the common centroid, which raise gm by 6% against one finger, so
* L is 0.55 um to keep the trim step within 1.27 to 1.5 mV.
xm1 trim_a inp tail vss sg13_hv_nmos w=7.5u l=0.55u ng=2
xm2 trim_b out tail vss sg13_hv_nmos w=7.5u l=0.55u ng=2
* Twelve units with no cascode, because the low end of the input range leaves no room for one.
xm3 tail vbn vss vss sg13_hv_nmos w=96u l=2u ng=24

* FOLDING SOURCES
* ten PMOS units, 100 uA each, room for the pair and the whole DAC current
xm4 trim_a vbp vdda vdda sg13_hv_pmos w=240u l=2u ng=40
xm5 trim_b vbp vdda vdda sg13_hv_pmos w=240u l=2u ng=40
* five cascode units, 20 to 40 uA each with the code
xm6 fold_a vbpc trim_a vdda sg13_hv_pmos w=120u l=1u ng=20
xm7 out vbpc trim_b vdda sg13_hv_pmos w=120u l=1u ng=20

* WIDE-SWING MIRROR
* five NMOS units and their cascodes, the diode taken from the cascode drain
xm8 mir_a fold_a vss vss sg13_hv_nmos w=40u l=2u ng=10
xm9 fold_a vbnc mir_a vss sg13_hv_nmos w=20u l=1u ng=5
xm10 mir_b fold_a vss vss sg13_hv_nmos w=40u l=2u ng=10
xm11 out vbnc mir_b vss sg13_hv_nmos w=20u l=1u ng=5

.ends petal_buf
