.subckt petal_tdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b trim_a trim_b vbdac vbnc vdda vss

* BIT 0
* unit sink, 0.32 uA at tt, long L for matching
xs0 m0 vbdac vss vss sg13_hv_nmos w=1u l=4u ng=1
* cascode unit, keeps the sink's drain fixed while trim_a and trim_b move
xc0 c0 vbnc m0 vss sg13_hv_nmos w=1u l=1u ng=1
* steering pair, short L for little charge on the folding nodes
xa0 trim_a b0 c0 vss sg13_hv_nmos w=1u l=0.5u ng=1
xb0 trim_b b0_b c0 vss sg13_hv_nmos w=1u l=0.5u ng=1

* BIT 1
xs1 m1 vbdac vss vss sg13_hv_nmos w=2u l=4u ng=2
xc1 c1 vbnc m1 vss sg13_hv_nmos w=2u l=1u ng=2
xa1 trim_a b1 c1 vss sg13_hv_nmos w=1u l=0.5u ng=1
xb1 trim_b b1_b c1 vss sg13_hv_nmos w=1u l=0.5u ng=1

* BIT 2
xs2 m2 vbdac vss vss sg13_hv_nmos w=4u l=4u ng=4
xc2 c2 vbnc m2 vss sg13_hv_nmos w=4u l=1u ng=4
xa2 trim_a b2 c2 vss sg13_hv_nmos w=1u l=0.5u ng=1
xb2 trim_b b2_b c2 vss sg13_hv_nmos w=1u l=0.5u ng=1

* BIT 3
xs3 m3 vbdac vss vss sg13_hv_nmos w=8u l=4u ng=8
xc3 c3 vbnc m3 vss sg13_hv_nmos w=8u l=1u ng=8
* wider switches from here, so the higher bits keep their headroom
xa3 trim_a b3 c3 vss sg13_hv_nmos w=2u l=0.5u ng=1
xb3 trim_b b3_b c3 vss sg13_hv_nmos w=2u l=0.5u ng=1

* BIT 4
xs4 m4 vbdac vss vss sg13_hv_nmos w=16u l=4u ng=16
xc4 c4 vbnc m4 vss sg13_hv_nmos w=16u l=1u ng=16
xa4 trim_a b4 c4 vss sg13_hv_nmos w=2u l=0.5u ng=1
xb4 trim_b b4_b c4 vss sg13_hv_nmos w=2u l=0.5u ng=1

* BIT 5
xs5 m5 vbdac vss vss sg13_hv_nmos w=32u l=4u ng=32
xc5 c5 vbnc m5 vss sg13_hv_nmos w=32u l=1u ng=32
xa5 trim_a b5 c5 vss sg13_hv_nmos w=4u l=0.5u ng=1
xb5 trim_b b5_b c5 vss sg13_hv_nmos w=4u l=0.5u ng=1

.ends petal_tdac
