.subckt petal_sink col vbn vbnc vss
* cascode, the bias unit's cascode size so vbnc fits
xcascode col vbnc mid vss sg13_hv_nmos w=2u l=1u ng=1

* 10 uA, one bias unit
xsource mid vbn vss vss sg13_hv_nmos w=2u l=2u ng=1
.ends petal_sink
