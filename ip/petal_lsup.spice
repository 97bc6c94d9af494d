.subckt petal_lsup in out out_b vdda vddl vss

* INPUT INVERTER ON VDDL
* wide PMOS because it has only 0.28 V of overdrive at ss, -40 C, 1.08 V
xmpi in_b in vddl vddl sg13_hv_pmos w=3u l=0.45u ng=2
xmni in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* CROSS-COUPLED UP-SHIFTER
* Pull-downs are wide and the loads long and narrow so that 0.37 V of NMOS overdrive
* still wins against a PMOS with 3.6 V across it.
xmnl hi_b in vss vss sg13_hv_nmos w=6u l=0.45u ng=4
xmnr hi in_b vss vss sg13_hv_nmos w=6u l=0.45u ng=4
xmpl hi_b hi vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1
xmpr hi hi_b vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1

* OUTPUT DRIVERS ON VDDA
* sized for about 50 fF of gate and wire in under 1 ns
xmpo out hi_b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmno out hi_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpb out_b hi vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xmnb out_b hi vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends petal_lsup
