.subckt petal_cmp inp inn swap swap_b clk clk_b out vdda vddl vss

* INPUT SWAP
* The pair's kick current flows through these gates at the strobe, and their mismatch does not
* swap with the inputs. Wide gates keep that drop and its mismatch well under 0.1 mV.
xsnp inp swap_b pos vss sg13_hv_nmos w=6u l=0.45u ng=2
xspp inp swap pos vdda sg13_hv_pmos w=12u l=0.45u ng=4
xsnn inn swap_b neg vss sg13_hv_nmos w=6u l=0.45u ng=2
xspn inn swap neg vdda sg13_hv_pmos w=12u l=0.45u ng=4
xsxp inp swap neg vss sg13_hv_nmos w=6u l=0.45u ng=2
xsxpp inp swap_b neg vdda sg13_hv_pmos w=12u l=0.45u ng=4
xsxn inn swap pos vss sg13_hv_nmos w=6u l=0.45u ng=2
xsxnp inn swap_b pos vdda sg13_hv_pmos w=12u l=0.45u ng=4

* STRONGARM
* Weak tail, about 50 uA at the strobe. It keeps the pair near 0.2 V of overdrive, so the
* integration gain hides the latch's mismatch, and the tail node and the kick move little.
xmt tail clk vss vss sg13_hv_nmos w=1u l=3u ng=1
* input pair, 20 um^2 each for 2.2 mV of pair sigma
xm1 dp pos tail vss sg13_hv_nmos w=20u l=1u ng=4
xm2 dn neg tail vss sg13_hv_nmos w=20u l=1u ng=4
* NMOS latch
xm3 latn latp dp vss sg13_hv_nmos w=4u l=1u ng=2
xm4 latp latn dn vss sg13_hv_nmos w=4u l=1u ng=2
* PMOS latch
xm5 latn latp vdda vdda sg13_hv_pmos w=4u l=1u ng=2
xm6 latp latn vdda vdda sg13_hv_pmos w=4u l=1u ng=2
* Reset of the latch outputs and of the pair's drains, so no decision is remembered. Small, they
* only need to precharge 20 fF within the 50 ns low phase.
xr1 latn clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr2 latp clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr3 dp clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xr4 dn clk vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

* LATCH OUTPUT BUFFERS
* Buffer both latch outputs with equal inverters. An SR latch on them directly loads them by its
* state, which gave tens of mV of offset and hysteresis. The low threshold keeps the losing side,
* which dips to about 1.5 V, from tripping its inverter.
xbn1 set latn vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xbn2 set latn vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xbp1 rst latp vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xbp2 rst latp vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* SR LATCH
* NOR pair, set when pos is above neg and held while the StrongARM resets; minimum devices, its
* load is isolated from the latch
xsa1 mid_q rst vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsa2 q q_b mid_q vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsa3 q rst vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsa4 q q_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsb1 mid_qb set vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsb2 q_b q mid_qb vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsb3 q_b set vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsb4 q_b q vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* SHIFT DOWN TO VDDL
* The first PMOS gate swings above vddl, which only turns it harder off. The second stage keeps
* the 3 V edge's coupling off the logic's input.
xdp1 out_n q vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1
xdn1 out_n q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xdp2 out out_n vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1
xdn2 out out_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends petal_cmp
