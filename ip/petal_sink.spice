.subckt petal_sink col vbn vbnc vss
* cascode at twice the bias unit's cascode, for headroom at full scale
xcascode col vbnc mid vss sg13_hv_nmos w=16u l=1u ng=4

* 10 uA, one bias unit
xsource mid vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
.ends petal_sink
