.subckt petal_lsf in out vbp vbpc vdda vss
* 40 uA source, four bias units
xsource mid vbp vdda vdda sg13_hv_pmos w=96u l=2u ng=16

* cascode keeps the source's current flat over the output swing
xcascode out vbpc mid vdda sg13_hv_pmos w=96u l=1u ng=16

* follower in its own well, so no body effect bends its gain
xfollow vss in out out sg13_hv_pmos w=20u l=0.5u ng=4
.ends petal_lsf
