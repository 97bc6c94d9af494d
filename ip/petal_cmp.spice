.subckt petal_cmp inp inn swap swap_b clk clk_b out vdda vddl vss

* INPUT SWAP
* Inputs near 1.5 V: both halves of each gate conduct from 3.0 V up.
xsnp inp swap_b pos vss sg13_hv_nmos w=2u l=0.45u ng=1
xspp inp swap pos vdda sg13_hv_pmos w=4u l=0.45u ng=2
xsnn inn swap_b neg vss sg13_hv_nmos w=2u l=0.45u ng=1
xspn inn swap neg vdda sg13_hv_pmos w=4u l=0.45u ng=2
xsxp inp swap neg vss sg13_hv_nmos w=2u l=0.45u ng=1
xsxpp inp swap_b neg vdda sg13_hv_pmos w=4u l=0.45u ng=2
xsxn inn swap pos vss sg13_hv_nmos w=2u l=0.45u ng=1
xsxnp inn swap_b pos vdda sg13_hv_pmos w=4u l=0.45u ng=2

* STRONGARM
* tail, triode at clk high
xmt tail clk vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* input pair, 12 um^2 each for about 3 mV of pair sigma
xm1 dp pos tail vss sg13_hv_nmos w=8u l=1.5u ng=4
xm2 dn neg tail vss sg13_hv_nmos w=8u l=1.5u ng=4
* NMOS latch
xm3 latn latp dp vss sg13_hv_nmos w=2u l=1u ng=1
xm4 latp latn dn vss sg13_hv_nmos w=2u l=1u ng=1
* PMOS latch
xm5 latn latp vdda vdda sg13_hv_pmos w=2u l=1u ng=1
xm6 latp latn vdda vdda sg13_hv_pmos w=2u l=1u ng=1
* reset of the latch outputs and of the pair's drains, so no decision is remembered
xr1 latn clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr2 latp clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr3 dp clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr4 dn clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

* SR LATCH
* NAND pair set by latn falling (pos above neg) and reset by latp falling
xsa1 q latn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xsa2 q q_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xsa3 q latn mid_q vss sg13_hv_nmos w=1u l=0.45u ng=1
xsa4 mid_q q_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsb1 q_b latp vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xsb2 q_b q vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xsb3 q_b latp mid_qb vss sg13_hv_nmos w=1u l=0.45u ng=1
xsb4 mid_qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* SHIFT DOWN TO VDDL
* The PMOS gate swings above vddl, which only turns it harder off.
xdp out q_b vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1
xdn out q_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends petal_cmp
