.subckt petal_pixel pd col row_rst_n row_sel vrst vdda vss
* reset to vrst, small so its injected charge on pd stays small
xreset pd row_rst_n vrst vdda sg13_hv_pmos w=0.5u l=0.45u ng=1

* follower, L above minimum for 1/f noise
xfollow vdda pd source vss sg13_hv_nmos w=1u l=0.5u ng=1

* select at 8x the follower's W/L, kept in deep triode
xselect source row_sel col vss sg13_hv_nmos w=8u l=0.5u ng=2
.ends petal_pixel
