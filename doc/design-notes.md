# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from runs
of `signoff sim`, on the schematic until a block was drawn and on its extracted layout after, unless
an entry says otherwise.

## Signal chain

- **Pixel gain bent near the reset level at ss.** With the select at four times the follower's W/L,
  the pixel's incremental gain fell 1.5% between pd = 2.25 V and 2.7 V at ss, 3.0 V, -40 C, because
  the select left deep triode as the column rose. The select is now eight times the follower's
  W/L, and the gain stays within 1% from 1.7 V to 2.7 V.
- **Operating point of the whole channel failed.** The CDS nodes x and hold float while both switches
  are open, so ngspice's gmin and source stepping found no point and every node went to NaN. The
  configuration gives every node 1 Tohm to ground (`rshunt=1e12`). That is 1 pA at 1 V and a droop
  of about 1 ppm over a read.
- **The dark read carried 28 mV of pd swing.** The first bench reset pd with the row deselected,
  and every later reset happened with it selected, so the follower's gate coupling left a different
  reset level. Every bench now starts with a set-up read that resets pd the way every later read
  does, and its hold is not measured.
- **The secant gain of the smallest light level read 2.4% low.** pd droops a few mV between reset
  and read even in the dark (the reset switch leaks once its own injection has lifted pd above
  vrst), and the dark OUT carries that droop. The secant now runs through the dark read in both
  axes, (OUT - OUT_dark) / (swing - swing_dark).
- **Dark read 8.2 mV off after power-up.** pd starts at 0 V, and the first reset dumps its charge
  into vrst, so vrst was still 12 mV low when that reset released. The channel bench then ran two
  set-up reads, because the first one started from a pd far below any light level.
- **A dark read after a full-scale read sat 2.5 mV high.** vrst came from about 98 kohm with
  0.94 pF (a 92 ns time constant against a 200 ns reset), so a full-scale reset had not recovered
  at release. The channel bench now reads dark, full scale (0.95 V on pd) and dark again, and with
  the first cut's bias the lag was +2.48 mV at tt. vrst now comes from ten times the current
  (2.5 times the DAC reference) through a tenth of the resistance, with 2 pF to vdda, which settles
  in about 20 ns for 38 uA more. The lag is now -0.21 mV at tt (schematic, before the core was
  drawn), and the row dark_after_bright holds the dark read after a full-scale one to 3 mV.
- **Synchronous supply ripple sampled at opposite phases.** The clamp opened 5.5 clock periods
  before the sample, so a 10 MHz ripple on vdda was taken at opposite phases in the two samples
  and added instead of cancelling. The clamp now opens at 250 ns, six periods before the sample.
  The row calibration_under_ripple calibrates and reads with 100 mV p-p on vdda at the worst of
  eight phases, found by `make ripple-phases` (see below).
- **The hold drooped by 280 mV at ff.** After the sample opened, deselecting the row dropped the
  column to 0 V, and x followed it through Cc to about -0.3 V. The sample switch then leaked the
  hold away at 105 C. The clamp now closes again 50 ns after the sample opens, before the row is
  deselected, so x stays at vref for the whole hold.
- **The residual read 9.5 mV at tt with the clamp reclosed.** The column falls at 5 V/us once the row
  is deselected, and its current through Cc lifts the vref pin by up to 20 mV through the 1 kohm
  source for about 350 ns. The held output does not move. The residual is now taken against the
  reference source's level, not the disturbed pin.

## Bias, buffer and trim DAC

- **Current sources at the edge of triode at ss, -40 C, 3.0 V.** Every mirror copied a 10 uA unit
  of W/L = 1 (NMOS) or 3 (PMOS), which runs at about 0.44 V of overdrive there. The sink kept
  14 mV over its saturation voltage at dark and none at full scale, the follower's source 22 mV
  and the buffer's folding sources 80 mV. The units are now four times wider (W/L 4 and 12, every
  mirror scaled alike), the beta multiplier's resistor went from 3 to 1.7 units so the unit stays
  at 10 uA, and the two cascode diodes were resized to split the headroom between each source and
  its cascode. The buffer's mirror and the sink's cascode are wider too. The pair keeps its size
  and current, so its gm and the trim step are unchanged. Vds - Vdsat at ss, -40 C, 3.0 V from an
  operating point (schematic, PSP's vdss):

  | device | first cut, dark | first cut, full scale | now, dark | now, full scale |
  |---|---|---|---|---|
  | sink source | 14 mV | 0 mV | 125 mV | 117 mV |
  | sink cascode | 866 mV | 30 mV | 976 mV | 180 mV |
  | follower source | 22 mV | 24 mV | 113 mV | 114 mV |
  | follower cascode | 84 mV | 922 mV | 196 mV | 993 mV |
  | buffer folding sources | 80 mV | 80 mV | 147 mV | 147 mV |
  | buffer tail | 141 mV | 141 mV | 265 mV | 265 mV |
  | buffer mirror | 132 mV | 132 mV | 109 mV | 109 mV |
  | DAC MSB sink | 371 mV | 371 mV | 213 mV | 213 mV |

  Full scale here is pd 0.95 V under its reset level (the first cut's column was taken at 1.0 V).
  The same check at ss and 105 C and at ff left 70 mV or more on every device, the sink's cascode
  being the least at full scale. Power rose from 1.07 to 1.19 mW at tt, most of it the vrst divider.
- **Bias start-up let go with no current flowing.** With 63 separate cascode fingers in the drawn
  DAC, the trim bench's operating point failed, ngspice's transient fallback settled the bias with
  its cascodes off, and the trim bench read -0.55 mV of reach at tt. vbn floats high when the
  cascodes are off, and the start-up released on vbn alone. The start-up's pull-down now has vbn
  and vbnc in series, so it holds until both are up. A transient from a state with vbn at 1 V and
  every cascode gate dead recovers in under 1 us.

- **Bias start-up deadlock at ss.** An operating point settled with vbp at 0 V, vbpc near vdda and
  no current, because the start-up pulled only vbp low and the vbpc diode takes its current from
  the bias itself, so the PMOS cascodes stayed off. The start-up now pulls vbpc low as well.
- **DAC reference OTA at 53 deg of phase margin at ff.** The nulling resistor (7 kohm) was about
  1/gm of the driven PMOS, so the zero sat near the crossover. Three rsil units (21 kohm) and a
  2 pF Miller capacitor give 76 to 91 deg.
- **Singular matrix on the resistor strings at ss.** Fourteen separate rsil instances in series
  left tiny nodes that ngspice's gmin stepping could not settle. Each resistor is now one rsil
  instance with bends and the same 100 um segments, so the ratios hold.
- **Buffer time constant 27 ns at ss and 105 C.** The pair's gm follows 1/R of rsil, which is 1.41
  times nominal at wcs and 105 C, so the loop slowed past the 20 ns that the SAR trials need. The
  tail went from 80 to 120 uA and the pair from 5 to 7.5 um, and the DAC unit is 1.5 times larger
  to keep the step at 1.38 to 1.40 mV. The time constant is now 18.3 ns there and 11.5 ns at the
  CI corners. The cost is a DAC of 20 uA against its 15 uA budget, and a 200 uA buffer.
- **No injection point for the loop gain.** The buffer closes its loop inside petal_buf (out is
  xm2's gate) and the OTA inside petal_bias, so the fixed ports leave nowhere to break the loop.
  The loop bench takes the loop gain from the closed-loop response, T = H / (1 - H), which is
  exact for unity feedback.

## Comparator and level shifters

- **Comparator output stuck, with tens of mV of offset and hysteresis.** A NAND SR latch sat on the
  StrongARM's outputs, and its gate load on each side depended on its held state, so it repeated
  its last decision against 30 mV of input. Equal low-threshold inverters now buffer both outputs
  into a NOR SR latch; offset is near 0.1 mV and hysteresis 0.1 to 0.2 mV without mismatch.
- **The swap left 1.03 mV sigma.** The strobe kicked the pair's gates by about 80 mV through narrow
  swap gates, and the mismatch of those gates' resistance does not swap with the inputs. A weak
  tail and swap gates three times wider bring the swap's residual to -0.13 to +0.20 mV.
- **Offset sigma 4.8 mV with a 12 um^2 pair.** A strong tail drove the pair into triode before the
  latch fired, so the latch's own mismatch was barely attenuated. With the weak tail the pair runs
  near 0.2 V of overdrive, and with a 20u/1u pair the sigma is 2.7 mV. Decisions take 7 to 11 ns.
- **cmp_os ran over 30 minutes.** A 0.1 ns time step over a 244 us ramp was too slow for CI. A coarse
  pass then centred a fine one (0.1 mV a decision), at about 85 s a run, which still took 124
  CPU-minutes over the 64 runs of a CI run. The bench now tracks the trip point: the input moves
  each period towards it by a step that halves every 1.5 periods from 8 mV to 0.1 mV, and the offset
  is the mean of the last rising and falling decisions of each swap state. A run takes about 25 s,
  and its offsets agree with the ramps' within 0.05 mV at tt.
- **The tracking search lost 8 of 60 seeds.** With the step halving every period, the first two
  decisions after the operating point (which can be wrong) and the half period between a strobe
  and the step it steers threw the search 5 mV past a trip point of 2.7 mV, with too little reach
  left to come back before the settled window, which then held no decision. The search now waits
  out two decisions and halves every 1.5 periods, which leaves 15 mV of reach, and every one of
  40 seeds at tt and ff was measured.
- **The DAC's planted fault stopped failing its row.** Once the DAC was simulated from its drawing,
  the patch to its schematic no longer reached the trim bench. That fault now lives in the DAC's
  own configuration, where LVS catches it, and the circuit fault of petal.toml is a slip in the
  bias (the vbdac diode with twelve units for six), which halves the trim reach to 21 mV.

## Comparator reference filter

The swap cancels the comparator's kick only while both inputs see the same impedance at the strobe.
With 5 pF on the vref pin alone, that held with 1 kohm of source but not with a stiff one: the
channel read 3.17 mV at ff over the eight seeds with 10 ohm. The reference input now comes through
rsil into 5 pF of its own, and the pin keeps its 5 pF for the clamp and the DAC reference.

- **cmp_os overstated the reference line's memory.** The bench strobed every 100 ns, 50 ns high,
  while petal_cal strobes on every other cycle, 100 ns high and 100 ns low. With VREF through
  1 kohm and a second comparator on the pin, the swap then left 0.76 mV at tt, and a larger pin
  capacitor or a longer filter made it worse, since the line had only 50 ns to settle after each
  reset. The bench now strobes as petal_cal does (200 ns period), and the same case leaves 0.13 to
  0.16 mV. The search takes as many decisions as before and costs about the same time.
- **1 kohm in the filter left 0.34 mV at ss with fast passives.** The filter then settles in 4 ns
  against about 10 ns for the buffer on out, so the two inputs recover from the kick at different
  rates. With 2 kohm, 10 ohm of source left under 0.08 mV everywhere, but a second comparator behind
  1 kohm then left 0.38 mV at ff with slow passives. 1.4 kohm (`rsil w=1u l=200u`, 7 ns with 5 pF)
  keeps every case of the three corners and the four crossings within 0.27 mV (cmp_os, nominal,
  drawn comparator, `signoff sim` runs of the filter length).
- **Both ends of VREF's source.** With the filter, the channel (every block extracted) read, without
  mismatch, 0.11, 0.87 and 0.37 mV at tt, ss and ff with 10 ohm and 0.00, 0.93 and 0.51 mV with
  1 kohm; over the eight seeds the worst were 0.89, 0.84 and 0.71 mV with 10 ohm and 0.82, 0.92 and
  0.91 mV with 1 kohm (`make reference-range`, `doc/reference_range.md`). The ends differ by less than
  0.2 mV, and 1 kohm gave the largest figure at ss and ff, so the channel and comparator benches now
  default to 1 kohm and rows of our own hold 10 ohm. Before the filter the stiff end was the worse
  one by far (3.17 mV at ff). The ripple phase of the calibration_under_ripple row (62.5 ns) was found
  by `make ripple-phases` before the filter, with the rest of the channel schematic, and has not
  been searched again on the drawn channel.
- **The timestep stop at 16.4 us.** The channel bench's run with the full-scale read stopped with
  'timestep too small' on the kit buffers' extracted netlist, at the select edge of a row after the
  last read, 0.4 us before the run ends; the ripple-phases run of the same kind stopped there too.
  A 1 ohm source resistance on vddl only moved the trouble to another source. The deck now selects
  the row only as many times as it reads (`selects`), so no row edge falls in the run's last
  moments. That combination at ss, rerun alone, now reads 0.17 mV after the full-scale read.

## Drawn core

The core (petal_cds, petal_tdac, petal_cmp) was drawn first, one Magic script a block
(`layout/petal_cds.tcl`, `petal_tdac.tcl`, `petal_cmp.tcl`, with the procedures they share in
`layout/procs.tcl`), from the kit's Magic device generators. Figures below are from `signoff run` on each block's own configuration
(extracted, capacitance only).

- **Magic placed the first device in the wrong cell.** In `-dnull` mode there is no box until one
  is set, and `gencell` then fails with "Box tool must be present". The script sets a box first.
- **Devices placed by the outline of their wells.** `select cell` with `move to` places a device by
  its bounding box. Each device is placed with `getcell` at its origin instead.
- **Magic exits 0 after a Tcl error in batch mode, and once after placing a cell on a copy of
  itself.** A half-run script left an old GDS behind that passed. The Makefile deletes every GDS
  before Magic runs and fails when one is missing.
- **Generated cells of two blocks clashed.** The generators name a cell after a hash of its
  parameters. Every generated cell is renamed with its block's name in front as soon as it is made.
- **pSD.i and pSD.j at the upper end of every CDS switch gate.** Dropping the upper gate contact
  (`topc 0`) drew the guard ring's implant too close to the thick-oxide gate. Both gate contacts stay,
  and the unused one gets a larger Metal1 pad for M1.d.
- **x carries 55 fF to vss, against the 15 fF estimate.** x's TopMetal1 wiring runs 2 um from the
  dummies' top plates. The wires are at the 1.64 um minimum width. The extracted CDS gain is 0.786
  to 0.788 against 0.799 on the schematic without wire loads, above the 0.76 that the range needs.
- **x to hold was 1.3 fF.** The sample switch's stubs and the two tracks ran side by side. They are
  stepped apart, and x to hold is now 0.85 fF.
- **The drawn comparator decided wrongly at 1 mV.** dp's bar sat beside the tail bar (1.34 fF against
  0.86 fF for dn), and the top clock line covered only one output buffer. Two tail bars now enclose
  dp and dn, and the clock line covers both buffers. The extracted comparator resolves 0.5 mV with
  either swap state, and its wiring leaves 0.25 to 0.5 mV of systematic offset that the swap
  cancels (pos carries 15.9 fF and neg 14.2 fF).
- **The drawn comparator left 0.31 to 0.32 mV through the swap at ff.** The bottom clock line ran
  beside inn for 19 um (0.29 fF against 0.04 fF to inp), and the inputs' routes differed, so the
  clock's kick landed on one input ahead of the swap. inp and inn now run side by side between two
  vss lines, with 0.03 fF each to clk, and the swap's residual is 0.08, -0.02 and 0.13 mV at tt, ss
  and ff (cmp_os, nominal, extracted) against 0.04, -0.04 and 0.13 mV on the schematic.
- **DRC M1.b, M2.b and NW.e1 in the comparator.** Gate stubs stuck 0.13 um past their contacts, a
  via2 pad beside a via1 pad left a notch, and a well tap sat 0.6 um from the well edge. Each was
  redrawn.
- **The DAC's vdda pin has no net inside.** signoff needs a labelled shape for every port, so vdda is
  a lone Metal2 pad. netgen reports it disconnected in both netlists and matches.
- **One cascode a bit in the DAC.** With 63 unit cascode fingers the extracted DAC has 147 devices,
  and the trim bench hit the bias's dead state above. The cascodes only hold the sinks' drains and
  need no matching, so each bit has one cascode of its full width (1 to 32 um, L 1 um) in the row
  under the array with its steering pair. The extracted DAC has 90 devices, and its trim step is
  1.363 to 1.400 mV.
- **clk_b is unused inside petal_cmp.** The StrongARM needs only clk. The port stays, as the top
  wires it, and netgen accepts it as an unconnected pin.

## Operating points at DC

In settle, noise, trim and loop, ngspice's gmin and source stepping used to fail, and its transient
fallback found the operating point. The bias cell has a zero-current state, and the fallback
leaves slow nodes wherever its 10 us run ended, so a figure could rest on the wrong state.

- **Nodesets at the bias's design values.** `benches/bias_nodeset.inc` starts vbn, vbnc, vbdac,
  vbp, vbpc and vrst near their values, and every deck with the bias includes it. Each of the four
  decks prints the bias's supply current at its operating point (109 to 116 uA running, about 2 uA
  in the zero-current state), and a row holds it at 50 uA or more.
- **The model's kT/C deck still fell back at ss.** Its two phases, each with its own buffer and
  DAC on one bias, found no operating point together with any nodeset, option or iteration limit
  tried, and the fallback left the open-clamp phase's x at 1.73 V where 1.5 V is meant. Each phase
  alone converges, so the deck now runs one phase a run. The model bench fails any .dc, .ac, .noise
  or .op deck whose log shows the transient fallback; the pixel reset deck, a transient from a
  floating pd, still starts that way at ff.
- **The comparator's noise deck latched at ff.** With the strobe high the comparator has a balanced
  DC solution and two latched ones. In the first clean CI run with every block drawn, the operating
  point at ff was latched, and the model's comparator noise read 54 mV for 0.3 mV. The deck now
  starts the latch and the pair's drains balanced with nodesets, and reads 306 uV at ff.

## Drawn channel

Every block is now drawn, one Magic script a block, and each has its own configuration with DRC,
LVS and one row on the block alone. Figures below are from `signoff run` on those configurations
unless a line names another run.

- **Magic's netlists doubled the channel bench.** Magic extracts every finger and every rsil
  segment as a device of its own: 438 in the bias, 142 in the buffer, 90 in the DAC. With the bias's
  netlist alone the channel bench at tt took 149 s against 72 s on the schematic. The benches now
  simulate a netlist of our own, made at build time by `layout/merge_extracted.py` from Magic's:
  parallel fingers of one width and length become one device with `ng` and summed junctions, rsil
  segments in series become `b` resistors of at most 20 segments, and every capacitor is kept (the
  bias keeps 5095 of 5106 fF, the other blocks all of theirs). The bias has 46 devices, the buffer 12,
  the DAC 25, the comparator 36. signoff's LVS checks both the drawing and this netlist against
  the schematic. The clean CI run of f63151d, with every block extracted in every
  bench, took 111.0 CPU-minutes, against 114.9 for the run of 92c02ce with only the core drawn.
- **A bias resistor merged in one piece cost 8 deg of phase margin.** With each chain as a single
  resistor, the reference OTA's margin at ff fell from 75.7 to 68.2 deg, since 140 segments'
  capacitance then sat at the two ends. In pieces of 20 segments it is 75.4 deg, against 76.3 deg
  on the schematic.
- **The bias with its extracted chains converges at ss.** A copy of the schematic with 201 separate
  `rsil w=1u l=100u` segments found its operating point at ss, tt and ff through gmin stepping:
  115.8 uA at ss against 115.7 uA with the `b` resistors.
- **vrst moved 20 mV with wider fingers in its sink.** xmr's 120 one-micron fingers mirror the
  vbdac diode's; drawn as 4 um fingers, narrow-width effects changed the ratio. xmr and xmd share
  three rows of 1 um fingers.
- **The drawn buffer lost 7% of trim reach.** At ss the reach fell from 42.9 to 40.1 mV against the
  40 mV limit. Two causes were found. The tail and folding sources were drawn with 16 and 30 um
  fingers, against the 4 and 6 um fingers of the bias units they copy, so they are redrawn with
  the units' finger width. The larger part came from the input pair: its common centroid splits
  each device into two 3.75 um fingers, which raise gm by 6.5% against one 7.5 um finger, and the
  reach is the DAC current over gm. The schematic now has the drawn pair (`ng=2`) at L 0.55 um, which
  gives 43.1 mV at ss and trim steps of 1.37 to 1.47 mV over the corners (schematic buffer, trim
  bench).
- **LVS split the buffer's mirror.** Each half of xm8 and xm10 joined only the cascode half above
  it, so netgen saw four drain nodes. A Metal2 strap joins the two halves of each.
- **trim_a and trim_b coupled 10.2 fF.** Their buses ran 0.3 um apart; at 0.7 um they couple 5.1 fF
  and carry 33.7 fF each.
- **DRC in the small blocks.** M1.b at the pixel follower's gate stub, M2.b where a 0.28 um wire
  met a 0.29 um via pad, pSD.j1 where the up-shifter's substrate tie sat 0.4 um under thick-oxide
  gates, and M2.d at its gate stacks. Each was redrawn.
- **The drawn up-shifter is 19% slower.** 1.96, 2.61 and 1.76 ns at tt, ss and ff against 1.65,
  2.20 and 1.48 ns on the schematic, within 5 ns.
- **Kit buffers.** The sg13g2_buf_1 that carry petal_cal's outputs are simulated from the kit's own
  layout, extracted, and decks no longer include the kit's netlist by a path of this machine.

## Channel macro

The whole channel is drawn as one macro by `layout/petal_channel.tcl`, which places every block
from its own GDS, read-only, and wires them by hand. The ten up-shifters sit in a row along the
bottom edge with the logic pins. Each shifted line rises on Metal4 to a Metal5 track of its own
and reaches its block on a Metal3 leg. The bias sits on top, mirrored, so that its pins face the
channel between petal_cds and petal_buf. petal_buf is placed upside down, so that hold comes in
from above on TopMetal2 and the trim lines from below, and no clock or trim line crosses hold or
x. The reference filter (five 40 um rsil segments and five units) sits above the comparator, and
the five units on vref at the lower left. The analog and supply pins are on the top edge. vss runs
on Metal4 and vdda on Metal5, along the top edge and down both sides. The macro is 564.5 um by
535 um. `signoff/petal_channel.toml` checks its DRC, LVS of the whole channel, its LEF (written by
the same script) and one row, the channel bench on the macro's merged extraction at tt, ss and ff.
signoff simulates a listed cell from its flat extraction with the schematic's net names, and drops
the deck's own subcircuit of it, so the channel bench needs no change to run on the macro.

- **The column wire could not stay in the schematic.** LVS refuses ideal elements, so the 2 pF
  `cparasitic` on col failed the macro's LVS. The wire is the array's, so col is now a pin and the
  benches put the 2 pF on it (`benches/channel_parts.inc`). The wire loads of the top-level nets
  are `petal_wire` instances, a `cparasitic` in the benches and an empty subcircuit for LVS
  (`layout/petal_wire_lvs.spice`), since the drawn macro holds the wires themselves.
- **The comparator's vss reached the rest only through the substrate.** Netgen matched, because
  Magic joins every substrate tie into one node, but signoff's check of hidden opens found the
  comparator's tail fed through the substrate. The Metal2 stub to the east trunk was drawn at the
  height of the vss line's left part, and the line's right end runs 0.7 um higher. The stub now
  continues the line at its own height.
- **The reference filter read 4% long in the merged netlist.** Its five straight segments are
  joined by Metal1, which LVS sums to the schematic's 200 um, but `layout/merge_extracted.py`
  wrote them in the kit's bent form (`b=4`), whose bends add 8.7 um. For the macro, chains of
  fewer than six segments now stay as drawn (`--shortest 6`); the blocks' netlists are unchanged.
- **Bias lines at the bias's pin pitch coupled 22 to 52 fF.** The bias's pins are Metal3 strips
  0.8 um apart, and the first cut ran them so for 300 um down the channel. They now step apart to
  3 um under the bias, and vbdac to vbpc fell from 22.3 to 4.9 fF. On the 330 um bus under the bias
  to the left column they stay 1 um apart, with 15 to 33 fF between neighbours. These are all DC
  lines, and the couplings are in the schematic's wire loads. Taking them out of the schematic
  moved the residual under ripple at tt by 0.06 mV, in a run that still had the couplings into pd
  below.
- **Row lines beside pd failed the calibration under ripple.** The pixel sat 120 um under the top
  edge, and its pd pin ran 2 um from row_sel and row_rst_n all the way up, which coupled 2.1 and
  2.9 fF into pd. The row lines swing the full vdda, and with these couplings in the schematic the
  channel calibrated under 100 mV of vdda ripple left 3.80, 3.87 and 3.93 mV at tt, ss and ff
  (0.90, 0.63 and 1.36 mV before). Taking the pd couplings alone out of the schematic brought tt back
  to 0.95 mV. The pixel now sits right under the top edge, and the row lines run 7.5 and 6 um from
  pd, which leaves 0.06 and 0.07 fF.
- **Drawing slips.** A stub hung below the pixel's row_sel gate bar (M1.b), a bias line stepped
  only 0.6 um (M3.b), a leg ended flush with its via (M3.c1), and three bias lanes started below
  their steps (LVS split vbnc, vbp and vbpc). Each was redrawn.

### Wire loads between the blocks

`make wire-loads` runs `layout/wire_loads.py` on Magic's extraction of the macro: each pair of the
top's nets keeps the macro's capacitance less what the blocks' own extractions hold between the
same nets. Capacitance to the supplies and into a block's inner nodes goes to vss. A coupling to a
switching line (a trim bit, a shifted switch or clock, the logic's pins, the row lines) of
0.01 fF or more stays a coupling to that line; between two switching lines only couplings of 1 fF
or more are kept. The section is written into `ip/petal_channel.spice` and names the build that
gave it.

The largest loads are on vref (87 fF, its lines to petal_cds, the filter and the pin), vref_cmp
(38 fF), out (26 fF, up to its pin), vbn (26 fF), lsf (17 fF) and hold (10 fF on TopMetal2). The
bias lines couple 15 to 33 fF to their neighbours on the bus under the bias. No switching line
couples 0.01 fF or more to hold or x; the shifted bits couple 0.03 to 0.07 fF each to trim_a,
trim_b and vbnc where their legs cross the DAC's lines, and out couples 0.73 fF to vref_cmp
beside the comparator.

The channel bench of `signoff/petal.toml` (blocks extracted, the top from the schematic), without
mismatch, moved as below with the wire loads of the final macro (build of 84f236e). Before is the
schematic with the column's 2 pF alone; both are `signoff sim signoff/petal.toml channel --corner
tt,ss,ff --samples 0 -j 2`, which also runs the rows' own parameter sets.

| run | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| residual (mV) | 0.00 | 0.01 | 0.93 | 0.93 | 0.51 | 0.52 |
| under ripple, 100 mV at 62.5 ns (mV) | 0.90 | 1.08 | 0.63 | 0.83 | 1.36 | 1.52 |
| dark after full scale (mV) | 0.02 | 0.07 | 0.81 | 0.75 | 0.49 | 0.47 |
| VREF through 10 ohm (mV) | 0.11 | 0.10 | 0.87 | 0.87 | 0.37 | 0.38 |
| full-scale swing at out (mV) | 589 | 559 | 585 | 553 | 590 | 563 |

The full-scale swing falls by 5% because pd gains 0.9 fF of pin wire beside the bench's 20 fF
photodiode, which the bench's light drives with a fixed charge. The twelve runs took 948 CPU
seconds both before and after.

On the drawn macro itself (`signoff run signoff/petal_channel.toml -j 2`, its merged flat
extraction, no mismatch) the residual is 0.01, 0.93 and 0.52 mV at tt, ss and ff, within 0.005 mV
of the schematic with these wire loads. Under the ripple at tt the macro reads 1.11 mV against
1.08 mV for the schematic (`signoff sim signoff/petal_channel.toml channel --corner tt --samples 0
--at ripple=0.1 --at ripple_delay=62.5e-9`, outside CI). Each of the macro's three runs takes 64
to 75 CPU seconds on one job, and the whole configuration 197 to 225 CPU seconds (two runs) with DRC, LVS,
extraction and the LEF check.

## Calibration and benches

- **The calibration logic never left reset in the channel bench.** The deck's reset release shared
  the parameter name `t_release` with the read timing's pixel release, so rst_n rose at 0.55 us,
  before vddl and the clock were up, and Icarus never saw a reset. The deck's parameter is now
  `t_rstn`.
- **d_cosim ran no logic, and ngspice still exited 0.** ngspice lower-cases paths in `sim_args`, so
  Icarus could not open a mixed-case path, and d_cosim only warned of 0 ports. Decks name the .vvp
  through `$ROOT`, which signoff links into the run folder; signoff treats "Unable to open input
  file" as an error, and the d_cosim test fails on it.
- **A Verilator bench check passed with a negative time.** `always @(trim) t = $realtime;` is taken as
  combinational logic and never runs. The event control is now inside the process, and the final
  code's time must fall after the release.
- **The calibration's repeat after saturation broke the 4 us limit.** A repeat from the dark sample
  takes 29 more cycles (6.0 us in all) and sees the same static offsets. petal_cal has no repeat:
  it sets cal_sat and cal_done after the first pass and holds the code.
- **The first ripple run wrote no phase files.** ngspice read `$phase.txt` as a variable named
  `phase.txt`. The decks write `{$phase}`.
- **Forced offset.** With the trim_b folding source made 15% wider in a copy of the tree
  (`make forced-offset`, tests/cases/forced_offset.patch), the calibration ends at code 9 and the
  dark read sits 0.32 mV from VREF at tt, so the hold node's coupling to the trim does not show
  at a code far from 32. The copy simulates the patched buffer from its schematic and every other
  block from its drawing, since the drawn buffer has no such offset.

## Calibration under supply ripple

`make ripple-phases` calibrates and reads the whole channel with a 100 mV p-p 10 MHz square wave on
vdda, synchronous with the clock, at eight phases and three corners. The run below was made with the
benches of 7fa2934 (power-up reset, one set-up read, clock up to 4 us after the release), with the
drawn core extracted and the rest schematic, the ripple running from 1 us before the reset release.
The table gives the residual in mV after calibration, with the final code in brackets. ripple_delay
is the time from a falling clock edge to the ripple's rising edge.

| ripple_delay | tt | ss | ff |
|---|---|---|---|
| 0 | 0.86 (33) | 0.11 (32) | 0.23 (33) |
| 12.5 ns | 1.02 (32) | 0.13 (31) | 0.50 (32) |
| 25 ns | 0.94 (32) | 0.07 (31) | 0.42 (32) |
| 37.5 ns | 0.53 (32) | 0.37 (31) | 0.04 (32) |
| 50 ns | 0.79 (31) | 0.64 (31) | 1.17 (31) |
| 62.5 ns | 0.85 (32) | 0.58 (32) | 1.32 (32) |
| 75 ns | 0.77 (32) | 0.48 (32) | 1.26 (32) |
| 87.5 ns | 0.44 (32) | 0.11 (32) | 0.96 (32) |

Each of the eight phases holds the 3 mV residual. The worst is 62.5 ns at ff, so the row
calibration_under_ripple runs there at every corner. At tt the worst phase is 12.5 ns, 0.17 mV above
62.5 ns, and at ss it is 50 ns, 0.06 mV above. The phases are 12.5 ns apart and the target runs none
between them, so 62.5 ns is the worst of these eight only. The run before the core was drawn, with
two set-up reads and the clock running to the end, also had its worst at 62.5 ns (1.63 mV at tt).

The target also runs dark_after_bright's full-scale and dark reads under the ripple (`reads = 4`).
One of those 24 runs, ss at ripple_delay 0, stopped with 'timestep too small' at 16.4 us, where the
ripple's rising edge meets the rising edge of the next row's select on the same 100 ns grid, so the
target ends in error and that run has no figure. The other 23 held the 3 mV limit (worst 1.43 mV, ff
at 62.5 ns). No row of CI runs that combination.

## Model, logic and flow

- **Icarus 13 rejected parts of the first model.** A `case` on a string compared zero-width operands
  at run time, a queue as a function argument was not elaborated, and a package's array could not
  be indexed by its scoped name. The model uses if-chains, fixed arrays in the module and imported
  package names.
- **The two simulators drew different noise.** `$dist_normal` gives other numbers in Icarus and in
  Verilator from the same seed. The model draws from its own xorshift generator through Box-Muller.
  The logic bench runs with noise off, and both simulators then pass the same 491 cases.
- **The logic bench missed 14 of 491 cases by one code.** Its expected code came from a settled OUT,
  but each strobe comes 100 ns after the last trim change, and the model's buffer is then still
  0.1% of the step away. The bench now rebuilds each run's code from the decisions that petal_cal
  read, checks the final code and cal_sat against them exactly, and allows one code against the
  settled OUT.
- **Model bench decks too slow.** The buffer deck took 60 CPU s, because whole-code jumps of the DAC
  bits forced gmin stepping at every DC point, and the comparator deck 33 s with a 0.5 ns step. The
  bits now ramp between codes and the steps are 1 ns and 5 ns, for 6.5 s and 20 s.
- **Noise parameters read high at first.** The follower's noise integrated up to GHz gave 224 uV;
  shaped by the CDS transfer and the two samples 600 ns apart it is 115 uV at tt. The clamp's kT/C
  picked up the sample switch's term on hold, and on x it divided into the 1 kohm source above
  100 MHz; x driven straight from its source gives 29.6 uV, near kT over 5 pF. The comparator's
  input-referred density rises above 10 MHz at its balanced point, so its noise is the white floor
  over the integration time, an estimate (272, 462 and 304 uV at tt, ss and ff).
- **The CDS step at ss included the re-clamp.** Closing the clamp again kicks the CDS input by
  100 mV after the sample opens. Only the part between the clamp's and the sample's opening counts.
- **The model settles faster than the transistors.** The model's 0.5 V steps settle in 68.9 ns at
  tt against the settle bench's 79.9 ns, because its buffer is first order with one slew rate. No
  row rests on the model's settling.
- **The first planted buffer fault was not caught.** A tail of three units in place of twelve
  settled in 168 to 181 ns, under 200 ns. The planted slip is now the input pair's length typed as
  5 um: the settle bench gives 254 to 264 ns, and the model's parameters move with it. On a patched
  copy, `signoff sim signoff/petal.toml model --corner tt --at chain=0` gave buffer_tau 40.0 ns
  (8.65 ns unpatched), a trim step of 5.33 mV (1.38 mV), cds_gain 0.7787 (0.7862), t_settle_ns
  258.6 (68.9) and the model's residual 2.70 mV (0.33 mV).
- **Channel runs cut by a fifth.** Of the channel bench's 16,080 time points at tt, 35% fall in the
  calibration and about 1,600 in each read. The bench then stopped after the dark read (`reads = 3`,
  now 2), and only dark_after_bright and the model bench run the full-scale read and the dark read
  after it.
- **CI over its CPU budget.** Two clean-clone runs, of 0837ee5 and 3fff3bd, took 145.4 and 163.3
  CPU-minutes against 150, and 39.7 and 44.5 minutes on 8 cores at four runs at a time. In the
  channel bench every edge of the 10 MHz clock cost about 30 time points, even with petal_cal held
  in reset or done, and the two set-up reads about 870 each. The clock now gives two edges before
  the reset release and stops 4 us after it, the cal_time limit; a ripple of 0 is one flat pulse;
  and a power-up reset of the row 1 us before the release charges pd from 0 V, so one set-up read is
  enough (`reads = 2`, and 4 with the full-scale read). At tt, from one `signoff sim` run of each
  deck, the nominal run went from 12,907 to 9,940 time points, the one under ripple from 19,424 to
  15,137 and the one with the full-scale read from 16,080 to 11,967. Against the clean CI run of
  0837ee5, the mismatch-free residuals moved by 0.1 mV at most (0.11 to 0.05 mV at tt, 0.89 at ss,
  0.36 to 0.46 mV at ff), those under ripple by 0.09 mV at most (`signoff sim` at each corner), and
  the model bench's gain error at tt by 0.0001%. The clean CI run of 92c02ce gives the same to 0.01
  mV. The logic's bench ran twice, in pytest and as signoff's logic bench; only signoff's runs now.
  The clean-clone run of 92c02ce took 114.9 CPU-minutes and 30.6 minutes on 8 cores at four runs at
  a time, with every configuration in SIGNOFF PASS.
- **Flow.** The kit's cell models need `sg13g2_udp.v` for their primitives. The stock platform's
  track pitches are swapped against the tech LEF (Metal1 runs at 0.42 um, Metal2 at 0.48 um), so the
  flow makes its own tracks. The kit has no Liberty at 1.08 V and -40 C, so the slow corner is timed
  at 1.08 V and 125 C and the fast one at 1.32 V and -40 C; this stays listed in signoff/pending,
  with the transistor-level run below beside it.

## Logic at the slow and cold corner

The kit's sg13g2_stdcell has no Liberty at 1.08 V and -40 C, so the flow bench checks that corner
itself, on transistors. `meas/gate_spice.py` writes the routed netlist (`6_final.v`) as one
subcircuit of the kit's standard-cell transistor netlists. Each net gets the capacitance that
`6_final.spef` gives it: its capacitance to ground lumped on the net, and every coupling capacitor
kept between its two nets. The wire resistance is left out, because a net's segments add up to
617 ohm at most against a few fF. The flow's Verilog holds no filler, tap or decap cells, and any
that appeared would be left out and named, since the run's supply is ideal.

`meas/cold_logic.py` reads the port budgets from `flow/petal_cal.sdc` and plays one pattern into
the transistor netlist (ngspice, ss, vddl 1.08 V, -40 C) and into the RTL (Icarus,
`tests/logic/petal_cal_pattern_tb.sv`):

| part | edges | cmp | result |
|---|---|---|---|
| reset, calibration | 0 to 29 | high in run A and low in run B, as with OUT above VREF throughout | code 0, cal_sat |
| read pass | 29 to 31 | | rd_clamp, then rd_sample, through |
| reset, calibration | 32 to 63 | runs to codes 36 and 31 | code 34 |
| read pass | 63 to 65 | | rd_clamp, then rd_sample, through |

The clock runs at 95 ns, the SDC's 100 ns shortened by its 5% late derate. The SDC counts input
arrivals from the flops' mean clock arrival, while the run counts from the clk pin, so every input
comes 2 ns later than its budget: cmp 47 ns after the edge that raised cmpclk, rd_clamp and
rd_sample 7 ns after an edge. The run fails if the clock tree's mean latency exceeds those 2 ns.
Every input is driven through the SDC's driving cell (sg13g2_buf_2), and every output carries its
20 fF load. The twelve outputs are read at vddl/2 0.5 ns before each of the 66 edges and compared
with the RTL's at the same times. The latest output edge is counted from the clk pin's edge, in
cycles where rst_n stays high. On the RTL the check also confirms that the pattern reaches both
codes and moves every output both ways, so a pattern that slips off the sequencer fails.

- **ngspice's default solver took 0.2 s a factorisation.** With SPARSE 1.3 the 7,425 equations
  spent 99 of 123 s in factorisation over a 5 ns trial. With KLU (`.options klu`) the same trial
  took 4.9 s.
- **Trapezoidal integration stopped at the ninth clock edge** with 'timestep too small' at 856 ns,
  on the clk driver's inner node. Gear integration reached 5.4 us and stopped there the same way.
  With `rshunt=1e12` as well, as in the project's own decks, the whole pattern runs. The
  operating point still warns of a singular matrix at a PSP noise node, which gmin stepping passes.
- **The kit's cell netlists put the output pin first** (`sg13g2_inv_1 Y A VDD VSS`). A first
  inverter chain, wired input first, did not switch. The converter takes every pin
  order from the kit's `.subckt` lines, and its test holds it to a small netlist with known lines.
- **Without psp103_nqs the kit's rf models are dropped with a warning** ('Unknown model type
  pspnqs103va'). The run loads psp103 and psp103_nqs, and fails on any 'Model issue' warning.
- **The converter stopped on the SPEF's coupling capacitors.** Each is listed under both of its
  nets, with either net's node first. The converter now finds its own net among the two nodes,
  keeps each capacitor once, and fails unless both nets list it alike and each net's capacitors
  add up to its total.
- **The first pattern missed the sequencer by one edge.** It counted the strobes from the third
  edge after the release in place of the second, so the RTL ended at code 32 and not at 0. The
  check on the RTL caught it.
- **CPU time.** With a maximum step of 0.5 ns the first run took 2,216 time points for 856 ns.
  Near the edges the switching sets the step anyway, so the maximum step is now 20 ns. Each cycle
  still takes about 88 time points, most of them within a nanosecond of either clock edge, at about
  85 ms each, so the 66 edges took 452 and 390 CPU s in two runs, and the whole flow bench 613 and
  538 CPU s against 168 s before (`/usr/bin/time` on `signoff sim`). One calibration whose run A
  ends near mid-scale and whose run B saturates would halve this.

A copy of the check with cmp landing 0.3 ns before the edge that reads it, over one calibration,
gave 41 outputs unlike the RTL's, so a decision that misses its edge shows as mismatches.

The figures below are from the flow bench on the tree of e5a4363, `signoff sim signoff/petal.toml
flow --out build/sim_flow`, on the routed netlist with its extracted wire capacitance. For the
datasheet:

> At ss, 1.08 V and -40 C, a corner for which the kit has no Liberty, the routed petal_cal was
> simulated from the kit's transistor netlists with its routed wire capacitance, through two
> calibrations (a saturated one to code 0 and one to code 34) and two read passes, at a 95 ns
> clock with cmp arriving 47 ns after the strobing edge. Every output matched the RTL before every
> clock edge. The registered outputs crossed vddl/2 within 1.07 ns of the clock pin's edge, and
> clamp and sample, which follow rd_clamp and rd_sample once calibrated, within 7.48 ns, with those
> inputs arriving 7 ns after the edge. The outputs are due 90 ns after the edge.

## Two channels sharing VREF

`ip/petal_pair.spice` places two petal_channel macros (a and b) on one VREF line, with vdda, vddl,
vss and the row lines shared and an estimated 0.2 pF of line between them. Each half keeps its own
pd, out, bias, DAC, comparator and logic. `rtl/petal_pair_cal.sv` runs two petal_cal on one clock
and reset, and its codes leave as code_a and code_b, because trim_a and trim_b name the buffer's
folding nodes. The pair bench (`benches/pair.spice`) includes the channel bench's blocks, VREF
source, supplies, clock, reset and read timing, calibrates both halves from one release, and then
reads dark in both, full scale in a with b dark, and dark in both again, each out into 5 pF.

The rows of our own run at ss, where the channel reads worst, with two mismatch seeds at each end
of VREF's source and once without mismatch with b released a clock late. Without mismatch a and b
are one netlist under one stimulus, and their dark levels differ by 0.016 mV at tt, which is the
solver's tolerance. Figures from `signoff sim signoff/petal.toml pair --corner ss -j 1` (configured
netlists, every block extracted), in mV and us:

| VREF source | run | resid a | resid b | dark a - b | cross | b after a's full scale | final code | codes a, b |
|---|---|---|---|---|---|---|---|---|
| 10 ohm | seed 1 | 0.20 | 0.57 | -0.37 | 0.01 | -0.02 | 2.95 | 28, 31 |
| 10 ohm | seed 2 | 0.05 | 0.22 | 0.27 | 0.01 | 0.00 | 2.95 | 29, 31 |
| 1 kohm | seed 1 | 0.09 | 0.44 | -0.35 | -0.11 | 0.62 | 2.95 | 28, 31 |
| 1 kohm | seed 2 | 0.05 | 0.34 | 0.29 | -0.10 | 0.61 | 2.95 | 29, 31 |
| 1 kohm | b a clock late, no mismatch | 0.99 | 0.97 | -0.02 | -0.11 | 0.60 | 2.85 | 31, 31 |

Each run took 182 to 232 s with one job, so the eight pair rows add five runs and about 17.5
CPU-minutes to CI.

`make pair-records`, run once on the bench of 8d923e9 (54 runs two at a time, about 85 minutes),
gave figures in every run, and none is over a row's limit (`doc/pair_records.md`). Over the three
corners, both source ends and the eight seeds the larger residual was at most 1.01 mV, the dark
levels of a and b differed by -1.15 to +1.24 mV, cross_mv lay within 0.015 mV with 10 ohm and
between -0.14 and +0.18 mV with 1 kohm, and the later final code came at most 2.95 us after the
release.

- **signoff refused the late release as a `.if` in the deck.** The first deck chose between the
  .vvp of petal_pair_cal and a late copy with `.if (late == 1)`, which ngspice honours, but
  signoff looks for a row's parameter only in element values and braces, and stopped the late rows
  because the deck "never uses {late}". The bench now runs petal_pair_cal inside a harness of its
  own (`benches/petal_pair_bench.sv`, built by `make rtl`) with a `late` input from `{late*vddl}`.
  With late low both halves come from one petal_pair_cal; with late high b comes from a second copy
  whose reset release passes one more flop. petal_pair_cal itself has no such switch.
- **b's dark read after a's full-scale read moved 0.6 mV with VREF through 1 kohm.** Against b's
  first dark read it moved 0.33 to 0.63 mV at tt, 0.50 to 0.63 mV at ss and 0.22 to 0.61 mV at ff
  with 1 kohm, and under 0.035 mV with 10 ohm (`make pair-records`); 0.52 mV at tt without
  mismatch. A copy of the tt run with a's photocurrent removed (the run folder's deck run by
  hand) gives the part that a causes: 0.37 mV. In the full-scale read b's pd came out of its reset
  0.2 mV lower than with a dark, and 0.14 mV higher in the next read, while the row lines differed
  by under 2 mV. Meanwhile a's column, falling under the bench's light
  (0.95 V in 400 ns, row selected, clamp closed), pulled the VREF pin down by up to 7.5 mV through
  the 1 kohm, and the full-scale hold lifted it by 27 mV when a's clamp closed again. b's vrst is
  made from VREF, which would explain this, but vrst was not saved and the path is not confirmed.
  No row judges this read (pair_cross takes only the read during a's full-scale read), and it is
  over the 0.5 mV that the residual budget leaves for hold coupling. It is open.
- **cross_mv carries a mark on b's first dark read.** With a kept dark and VREF through 1 kohm, b's
  dark reads at tt came out at -0.07, +0.15 and +0.08 mV, the same in both halves. The first dark
  read's signal level is what the set-up read's reset left, and that was 0.34 mV above the level of
  every later reset, so pd's swing between clamp and sample was -0.12 mV in the first dark read
  and +0.21 and +0.22 mV in the next two. cross_mv, b's read during a's full-scale read less b's
  first dark read, read +0.03 mV at tt, where a alone moved b by -0.19 mV. With VREF through
  10 ohm cross_mv stays within 0.02 mV at tt and ss, so the mark, like the move above, comes with
  the 1 kohm source. Its cause is not found. A second set-up read would tell, at about a tenth more
  time a run, but the pair bench keeps the channel bench's length, so this is open. The channel
  bench's dark read would carry the same mark.

## Temperature after calibration

The drift bench (`meas/drift_bench.py`, `benches/drift.spice`, `make drift`) calibrates the channel
at 27 C at each corner's process and supplies, then reads dark with that code held at -40, 27 and
105 C. ngspice holds one temperature a run, so each is its own run of the same deck with the
header's `.temp` set, and the same deck keeps the mismatch draw the same. With the code held, the
logic still runs its sequence, so the switches, the swap and the comparator's clock move on the same
edges as in the calibration; only the trim bits come from the code.

- **The logic can't run twice in one ngspice process.** A second `run` after `alter` stopped with
  "This VVP simulation has already run and can not be reused" from d_cosim. Each temperature is a
  process of its own, which the bench starts itself under signoff's header and netlist.
- **The held code at -40 C stopped with "timestep too small".** The first hold drove the trim bits
  from `v(vddl)` times the bit, so they rose with vddl during the supply ramp, where the logic's
  bridge holds them at the full vddl from the start. The held bits now take the bridge's own levels.
- **The held read repeats the calibration's read.** At 27 C the held read and the calibration's own
  read differ by 0.005 mV at most over the 27 runs (the hold check of `doc/drift.md`), so both draw
  the same mismatch.

In `make drift CORES=3` on 0cf98da (every block extracted, the channel without the macro's wire
loads), no run moved more than 0.45 mV from its calibrated offset between -40 and 105 C (ss, seed 8),
and the largest offset was 1.41 mV (ss, seed 3, 105 C). The channel therefore stays within 3 mV over
the whole temperature range after one calibration at 27 C.

## Model draws and CI's time

- **Hold's coupling to the trim.** The model bench's new whole-channel deck (`benches/model/hold_trim.spice`)
  flips each trim bit with clamp and sample open. hold follows each bit by about 0.5% of the bit's
  step at OUT (240 uV for bit 5 at tt), through the buffer's input pair, and the coupling is binary
  weighted like the bits. It is there only while hold floats, so calibration sees it and the reads do
  not; the model now carries it as hold_trim.
- **DAC steps in the draws.** Each seed's 64 DAC levels are fitted with six bit weights, and each draw
  takes each bit's departure from the nominal weight (at the seed's own step) from the seeds' spread.
  The fit leaves any non-binary part out. Draws are independent, so correlations between blocks are
  not carried.
- **The model's comparator now sees the channel's reference filter** (1 kohm and 5 pF at the pin,
  1.4 kohm of rsil into 5 pF at the input) and is strobed every 200 ns as petal_cal does. At tt its
  offset is 0.149 mV and the part that the swap leaves 0.079 mV.
- **CPU time by bench.** signoff reports wall seconds a check, not CPU. `.ci/bench_cpu.py` runs
  `make test` and samples /proc every half second, charging each process's CPU time to the run
  folder it works in. A process shorter than the interval is missed, so the table is a lower bound;
  the total that `.ci/run` prints comes from the shell's `times` and counts every process.

## Open points

- **Comparator noise under mismatch.** In the seeded model bench runs of `make model-records` the
  comparator's noise estimate ranges from 270 uV to 59 mV, because its balanced point is set for the
  mismatch-free offset. The mismatch draws therefore use each corner's mismatch-free estimate (272,
  462 and 304 uV), and only CI's mismatch-free runs give the model its comparator noise.
- **DAC current over budget.** The trim DAC draws about 20 uA against 15 uA, for the step at ss and
  105 C, and the vrst divider 38 uA. The channel's power is 1.19 mW at tt, against 2.4 mW.
