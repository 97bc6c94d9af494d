# PETAL

PETAL is one column readout channel for an industrial machine-vision image sensor on IHP SG13G2.
A 3T pixel drives a cascoded column sink and a PMOS level-shift follower, a clamp-and-sample CDS
holds the difference of the signal and reset levels, and a folded-cascode buffer in unity gain
drives the held voltage into 5 pF. At every reset release the channel trims its own output offset
against the shared reference VREF: a 6-bit current DAC in the buffer's folding nodes is set by a
successive-approximation search that runs twice, with the comparator's inputs swapped for the
second run, and the rounded mean of the two codes cancels the comparator's own offset.

The channel is hand-written SPICE on sg13_hv devices, rsil and cap_cmim (`ip/`). The calibration
logic is synthesisable SystemVerilog (`rtl/petal_cal.sv`) and closes the loop in ngspice through
d_cosim on Icarus. Every analog block is drawn in Magic, one script a block (`layout/`), and every
bench simulates the blocks from their extracted layouts. The channel is also drawn as one macro with
its LEF abstract (`layout/petal_channel.tcl`), for a sensor team's flow to place beside its logic,
and `petal_pair` puts two channels on one VREF line as the two halves of a split array. A
real-number SystemVerilog model of the channel
(`model/petal_channel.sv`), with `petal_cal` in its loop, takes its parameters from block runs at
each corner and carries the records too long for CI. The datasheet is `doc/datasheet.md`.

```
 photodiode (bench model)          VREF 1.5 V, shared, 0 to 1 kohm of source, 5 pF on the pin
   |                                          |               |
 petal_pixel --col-- petal_lsf --lsf-- petal_cds --hold-- petal_buf --+-- OUT (5 pF)
   3T, PMOS reset |   PMOS follower    Cc 4 pF, Ch 1 pF  folded cascode |
   to vrst   petal_sink               two TGs           | trim_a/b    |
             cascoded sink                          petal_tdac        |
                                                    6-bit DAC         |
 petal_bias     constant-gm beta multiplier on rsil, start-up, vrst,    |
                DAC unit current from VREF across rsil                 |
 petal_cmp      input swap, StrongARM, SR latch, shift to vddl: OUT against VREF through
                1.4 kohm of rsil into its own 5 pF
 petal_lsup x10 vddl to vdda for clamp, sample, swap, comparator clock and the six trim bits
 petal_cal      SystemVerilog at vddl: synchroniser, dark sample, run A, run B, mean
```

The macro `petal_channel` (564.5 x 535 um) has its analog pins on the top edge (row_sel, pd,
row_rst_n, col, vref, out, on Metal3) and its logic pins on the bottom edge (vddl, clamp, sample,
t0 to t5, swap, cmpclk and cmp, on Metal2 and Metal3), with vss and vdda in straps on Metal4 and
Metal5. `petal_pair` is two such macros on one VREF line, each with its own petal_cal
(`rtl/petal_pair_cal.sv`, codes code_a and code_b), calibrating on the same clock edges.

```
          VREF (0 to 1 kohm)
              |
   pd_a --[petal_channel a]-- out_a (5 pF)      pd_b --[petal_channel b]-- out_b (5 pF)
              |  clamp, sample, swap, cmpclk, t0..t5, cmp            |
          [petal_cal a] ---- clk, rst_n, rd_clamp, rd_sample ---- [petal_cal b]
```

## Results

Figures below come from the CI run of `make test` on a clean clone of commit 0185669, with an empty
HOME (`signoff run` on each configuration). It took 138.0 CPU-minutes and 44 minutes on 8 cores with
four runs at a time, against CI's budget of 150 CPU-minutes, and ended SIGNOFF PASS for all eleven
configurations: `signoff/petal.toml`, one for each drawn block and one for the channel macro.
`.ci/run` prints each bench's CPU time after the pending list; the largest were the channel bench
(43.6 minutes over all its runs), cmp_os (23.4), the pair (19.2), ripple (12.4) and the flow with
its transistor-level check of the logic (9.5). Every block of every bench was simulated from its
extracted layout (capacitance only, merged as the Layout section says), and the kit's buffers from
the kit's layout, so signoff labels every analog row "configured". The model rows come from the
real-number model, and the logic rows from the RTL, the routed netlist and its transistors. A bench
can be rerun alone with `signoff sim signoff/petal.toml BENCH --corner CORNER`.

VREF comes through 1 kohm in these rows unless a row says otherwise, the end of its 0 to 1 kohm
source range where the channel read the most over the eight seeds (`doc/reference_range.md`).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| residual offset, no mismatch | 3 mV max | 0.01 | 0.93 | 0.52 | channel |
| residual offset, worst of 8 seeds | 3 mV max | 0.80 | 0.93 | 0.93 | channel |
| final code held after reset release | 4 us max | 2.95 | 2.75 | 2.95 | channel |
| CDS linear range, gain error within 2% | 0.6 V min | | 0.70 (largest level applied) | | cds_lin |
| ripple, 100 mV p-p 10 MHz, worst of eight phases | 10 mV max | 2.02 | 2.11 | 1.96 | ripple |
| settling of a 0.5 V step to 1 mV, worst of codes 0, 32 and 63 | 200 ns max | 82.0 | 83.0 | 74.4 | settle |
| read noise, estimate from .noise | 600 uV max (350 stretch) | 170 | 146 | 199 | noise |
| power, both supplies, read cycle | 2.4 mW max | 1.20 (1.22 with petal_cal) | | | power, flow |
| comparator offset, sigma of 20 seeds | 8 mV max | 1.81 | 1.81 | 1.81 | cmp_os |
| trim reach | 40 mV min | 44.7 | 43.1 | 46.3 | trim |
| buffer phase margin with 5 pF, worst of codes 0, 32 and 63 | 60 deg min | 80.2 | 80.6 | 79.6 | loop |
| DAC reference phase margin | 60 deg min | 82.6 | 88.2 | 75.4 | loop |
| bias start-up, 1 us ramp (100 us ramp) | 5 us max | 0.99 (0) | 0.93 (0) | 1.06 (0) | startup |
| model against transistors, CDS gain | 1% max | 0.02 | 0.10 | 0.03 | model |
| dynamic range on the model | 64 dB min (stretch) | 77.3 | 77.1 | 76.2 | model |
| logic bench failures (Icarus and Verilator), unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| logic slack, slow and fast library, 5% derate | 0 ns min | 0.291, 0.123 | | | flow |
| routing, antenna and DRC violations of the logic | 0 | 0 | | | flow |

The CDS range is the swing at the largest light level that the cds_lin bench applies, where the
gain is still within 2% of the first level's, so it is a lower bound; with the macro's 0.9 fF of pd
wire it fell from 0.74 to 0.70 V. The model puts the 2% edge at 1.06 V at ss. The model bench
compares the model's gain with that of the transistor channel bench, run in the same command on the
same netlists. The logic rows simulate the RTL around the model (the reset test the RTL alone), and
the flow rows the routed logic. The flow uses the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries, because the kit has none at 1.08 V and -40 C; this stays in `signoff/pending`,
with the transistor-level check below standing beside it.

The project adds rows of its own for the supply crossings that no locked corner pairs, VREF's
source range, the part of the comparator's offset that the swap leaves, the repairs of the first
cut, the bias's state in the decks that start from an operating point, the routed logic at
gate level and on transistors at its slow and cold corner, and the pair. They come from the same
run:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| up-shifter delay, worst edge | 5 ns max | 1.96 | 2.61 | 1.76 | lsup |
| up-shifter delay, vdda 3.6 V at ss, 3.0 V at ff | 5 ns max | | 2.47 | 2.00 | lsup |
| comparator decision from the clock edge | 40 ns max | 9.63 | 8.43 | 11.2 | cmp_os |
| comparator decision, vdda 3.0 V with vddl 1.32 V | 40 ns max | | 7.58 | | cmp_os |
| offset left by the swap, worst of 20 seeds | within 0.3 mV | 0.14 | 0.21 | 0.14 | cmp_os |
| offset left by the swap, VREF through 10 ohm | within 0.3 mV | 0.08 | 0.08 | 0.10 | cmp_os |
| offset left by the swap, a second comparator on the pin, 10 ohm and 1 kohm | within 0.3 mV | 0.08, 0.13 | 0.08, 0.17 | 0.10, 0.14 | cmp_os |
| residual offset, VREF through 10 ohm, no mismatch | 3 mV max | 0.10 | 0.87 | 0.38 | channel |
| residual after calibrating under 100 mV ripple on vdda, rising 62.5 ns after a falling clock edge (the worst of the eight phases run) | 3 mV max | 1.08 | 0.83 | 1.52 | channel |
| dark read right after a full-scale read | 3 mV max | 0.07 | 0.75 | 0.47 | channel |
| 48 DAC units against VREF over the replica resistor | within 5% | 0.79 | 0.56 | 1.14 | startup |
| vrst against vdda - VREF / 4 | within 20 mV | -0.82 | -0.31 | -1.53 | startup |
| bias supply current at the operating point of the loop, settle, trim and noise decks | 50 uA min | 108.8 | 115.6 | 109.4 | each |
| routed petal_cal in the Icarus bench, failures (routed netlist around the model) | 0 | 0 | | | flow |
| routed petal_cal on the kit's transistors at ss, 1.08 V, -40 C, 95 ns clock: outputs unlike the RTL's over 66 edges | 0 | | 0 | | flow |
| the same: latest output edge after the clock | 90 ns max | | 7.48 | | flow |
| pair, larger residual of the two halves, seeds 1 and 2, 10 ohm and 1 kohm | 3 mV max | | 0.57, 0.21, 0.43, 0.35 | | pair |
| pair, dark level of a less that of b, same runs | within 3 mV | | -0.37, 0.27, -0.35, 0.29 | | pair |
| pair, move of b's dark read while a reads full scale, same runs | within 0.5 mV | | 0.00, 0.00, -0.10, -0.10 | | pair |
| pair, later final code from the shared release, same runs | 4 us max | | 2.95 | | pair |
| pair with b released a clock late, no mismatch: residual, a less b, move of b, final code | 3 mV, 3 mV, 0.5 mV, 4 us | | 1.01, -0.02, -0.08, 2.85 | | pair |

The pair rows hold for a photodiode that is still during a's read, as in the pair bench, whose
light on a stops 300 ns before a's clamp opens. A photocurrent still flowing when a's clamp opens
pulls the shared VREF down through its source resistance just as b's clamp opens. With full scale
reached within one read period and VREF through 1 kohm, b's dark read then fails the 3 mV residual.

The routed logic's transistor check (`meas/gate_spice.py`, `meas/cold_logic.py`) writes the flow's
netlist as the kit's standard-cell transistor netlists with each net's routed capacitance from the
SPEF, and runs two calibrations and two read passes at ss, 1.08 V and -40 C with a 95 ns clock and
each comparator decision arriving 45 ns after its edge. Its latest output is `sample` following
`rd_sample`; the registered outputs cross vddl/2 within 1.07 ns of the clock.

Each block's own configuration passed DRC, LVS and its row in the same run, on its extracted
layout with the neighbouring blocks of its bench from their schematics:

| block | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| petal_pixel | gain from pd to the follower's output at dark | 0.8 min | 0.844 | 0.840 | 0.846 |
| petal_sink | column current | 8 to 12 uA | 10.2 | 10.4 | 11.0 |
| petal_lsf | vdda minus the follower's output at dark | 0.4 V min | 0.70 | 0.60 | 0.82 |
| petal_cds | CDS gain | 0.76 min | 0.787 | 0.788 | 0.786 |
| petal_buf | settling of a 0.5 V step, worst code | 200 ns max | 78.0 | 78.6 | 71.7 |
| petal_tdac | trim reach | 40 mV min | 44.6 | 43.1 | 46.3 |
| petal_cmp | wrong decisions at 1 mV | 0 | 0 | 0 | 0 |
| petal_lsup | up-shifter delay | 5 ns max | 1.96 | 2.61 | 1.76 |
| petal_bias | start-up after a 1 us ramp | 5 us max | 0.93 | 0.87 | 1.01 |

The channel macro's configuration passed DRC, LVS of the whole channel against
`ip/petal_channel.spice` and signoff's lef check, and its row, the channel bench's residual on the
whole extracted macro, read 0.01, 0.93 and 0.52 mV at tt, ss and ff (3 mV max), within 0.005 mV of
the schematic with its wire loads.

Every planted fault was caught: in petal_cds a Cc unit left off x, in petal_tdac the MSB's
steering swapped in the schematic, and in petal_buf half of the input pair on the wrong folding
node, each by LVS; in petal.toml the vbdac diode with twelve units (trim_range), the buffer's input
pair 5 um long in the schematic and the drawing (settling) and the logic fault (function_tt). Each
block's shortest bench also ran at the crossings (`make crossings`, `doc/crossings.md`), and VREF's
source range with the eight seeds at every corner (`make reference-range`,
`doc/reference_range.md`, run on 68cc232, before the top's wire loads): every row was met, the
residual at most 0.93 mV.

Outside CI, on the channel of 0cf98da, before its top-level wire loads, with every block simulated
from its extracted layout: `make drift` calibrated at 27 C and read with the code held at -40, 27 and 105 C at every corner
with and without the eight seeds, and every offset stayed within 1.41 mV, none moving more than
0.45 mV from its calibrated value (`doc/drift.md`); `make pair-records` ran the pair at every
corner, both source ends and eight seeds, and met every pair row (`doc/pair_records.md`).
On the real-number model, with parameters from block runs of the extracted blocks,
`make model-records` on 0185669 gives no draw over 3 mV in 2,000 a corner, but one of 1,000 pairs
at tt reads its halves 3.07 mV apart (`doc/model_records.md`).

Open: that pair of model draws, and b's dark read right after a's full-scale read, which moves by
up to 0.63 mV with VREF through 1 kohm and which no row judges (`doc/design_review.rst`, S1 and S3).
Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Magic, netgen,
KLayout, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`, all of which this machine type
provides. It also needs `signoff`, the sign-off command that judges every row of the
specification, DRC, LVS and the extraction. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means every failure is on the pending list.

```
make run     # calibrate and read at tt: residual, calibration time, trim code and dark level
make test    # what CI runs: logic and measurement tests, then signoff run on each configuration
```

Both commands install the Python packages of `requirements.txt` and draw every block first
(`make layout`: GDS under `build/layout/`, the netlists that the benches simulate under
`build/extracted/`). Outside CI:

| target | what it runs | where the result goes |
|---|---|---|
| `make crossings` | each block's shortest bench at the four crossings that no locked corner pairs | `doc/crossings.md` (generated) |
| `make ripple-phases` | calibration and reads under 100 mV p-p ripple on vdda at eight phases and three corners | printed; the last run is in `doc/design-notes.md` |
| `make reference-range` | the channel without mismatch and with the eight seeds, VREF through 10 ohm and 1 kohm, at every corner | `doc/reference_range.md` (generated) |
| `make pair-records` | the pair without mismatch and with the eight seeds, VREF through 10 ohm and 1 kohm, at every corner | `doc/pair_records.md` (generated) |
| `make forced-offset` | the channel with about 30 mV of buffer offset planted in a copy of the tree | printed |
| `make drift` | the channel calibrated at 27 C and read with its code held at -40, 27 and 105 C, every corner, without mismatch and with the eight seeds | `doc/drift.md`, `doc/drift.png` (generated) |
| `make model-records` | model bench at every corner, mismatch-free and with 20 seeds, then 1,000 pairs of mismatch draws a corner and the linearity in 1 mV steps on the model | `doc/model_records.md` (generated) |
| `make wire-loads` | the capacitance of the channel's top-level nets from the drawn macro's extraction, less the blocks' own | the wire-load section of `ip/petal_channel.spice` (generated) |
| `make model-params` | model bench at tt; its parameters feed the logic's bench | `model/params/tt.txt` (generated) |
| `make logic-test` | the logic's self-checking bench around the model in Icarus and Verilator, and the reset test, which CI runs as signoff's logic bench | printed |
| `make datasheet RUN=...` | the electrical table and the curves from a sign-off run | `doc/datasheet.md` table, `doc/*.png` |

## Operating conditions

| supply or input | range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vddl | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| VREF | 1.5 V, from a source of 0 to 1 kohm |
| load on OUT | 5 pF, present during calibration |
| clock | 10 MHz, at vddl |

The comparator balances OUT's 5 pF against the 5 pF behind its reference filter, so the
calibration holds only with the specification's 5 pF on OUT while it runs. A next stage (the later
column ADC) must present that load until `cal_done`.

Three conditions must hold at the release of `rst_n`:

- Both supplies have been valid for at least 6 us. The bias settles within 1.06 us of a
  1 us ramp (startup bench, extracted bias, in the run of the results above).
- No row is selected.
- No row reset toggles until `cal_done` rises.

## Read sequence

After `cal_done`, `clamp` and `sample` follow `rd_clamp` and `rd_sample`. One read takes 1.4 us,
with every edge on a clock edge, rising or falling (times from the start of the read):

| time | event |
|---|---|
| -400 ns | row_sel rises (50 ns after the previous row is released) |
| 0 | rd_sample rises; rd_clamp is already high |
| 250 ns | rd_clamp falls: the signal level is stored on Cc |
| 350 to 550 ns | row_rst_n low: the pixel is reset |
| 850 ns | rd_sample falls: the reset level is held, 300 ns after row_rst_n returns high |
| 900 ns | rd_clamp rises again, so x stays at VREF while the column moves |
| 950 ns | row_sel falls |

The clamp opens exactly six clock periods before the sample, so a supply ripple synchronous with
the clock is taken at the same phase in both samples and cancels. OUT rises from VREF with light.
The next stage reads OUT during the hold, up to the next rise of rd_sample.

A dark read holds the residual only when the pixel's last reset was the reset of a read in this
sequence. The first read after the power-up reset, or after any other reset outside the sequence (a
shutter reset, or one with the row deselected), reads the difference of the two reset levels and
fails the 3 mV residual. It is a set-up read and is discarded. The residual figures above come from
the reads after it.

## Layout

`make layout` runs one Magic script a block (`layout/BLOCK.tcl`, with the procedures they share in
`layout/procs.tcl`), which places the kit's device generators and wires them by hand, and writes one
GDS a block. Each block has its own configuration of kind analog (`signoff/BLOCK.toml`) with
KLayout DRC, Magic and netgen LVS, a capacitance-only extraction and one row on the block alone.

Magic extracts every finger and every resistor segment as a device of its own, which would double
the channel bench's time. `layout/merge_extracted.py` therefore merges Magic's netlist at build time:
parallel fingers of one size become one device with `ng` and summed junctions, series rsil segments
become resistors of at most 20 segments, and every capacitor is kept. signoff checks this netlist
against the schematic as well as the drawing, and every bench in `signoff/petal.toml` simulates it.
signoff labels a row of that configuration "configured" when every cell of its bench comes from such
a netlist, and "schematic" while any comes from its schematic. Every row of the run above reads
configured, including the kit's buffers, which come from the kit's own layout.

| block | size | content |
|---|---|---|
| petal_pixel | 8.9 x 5.3 um | reset, follower and select as one pixel |
| petal_sink | 12.6 x 5.8 um | source and cascode side by side |
| petal_lsf | 70.9 x 10.3 um | source and cascode in the bias units' 6 um fingers, the follower in its own well |
| petal_cds | 155.5 x 179.5 um | 5 x 5 array of cap_cmim units, Ch in the centre, the four Cc units on the diagonals, 20 dummies; switches in a row under the array |
| petal_buf | 54.3 x 104.4 um | input pair ABBA with dummies, tail and folding sources in the bias units' finger widths, folding sources and mirror halves in common centroid, trim_a and trim_b wired alike |
| petal_tdac | 92.4 x 29.9 um | 63 unit sinks in 4 rows of 16 with a dummy at each row end, each bit's centroid at the centre; one cascode and steering pair a bit below |
| petal_cmp | 65.3 x 29.0 um | ABBA input pair, latch and swap mirrored about the centre, inputs between vss lines, vddl well apart |
| petal_lsup | 16.2 x 9.5 um | one cell, vddl well on one side and vdda well on the other |
| petal_bias | 297.1 x 165.3 um | the 201 rsil segments in one row with the three ratio resistors' centroids together; OTA pair ABBA, 8 to 1 mirror and the DAC diode with vrst's sink interleaved |

A picture of each block is `doc/layout_BLOCK.png`, made by `layout/png.py` from its GDS.

`layout/petal_channel.tcl` draws the channel as one macro of 564.5 x 535 um from the blocks' GDS,
wired by hand: the ten level shifters in a row along the logic edge, each output rising to a Metal5
track of its own; the buffer turned over so that hold arrives from above on TopMetal2 and the trim
lines from below, so that no clock or trim line crosses hold or x; the reference filter's five rsil
segments and five MIM units beside the comparator; the vref decoupling at the lower left. It writes
`build/layout/petal_channel.lef` (pins on their metal, the rest as obstructions). Its configuration
(`signoff/petal_channel.toml`) runs DRC, LVS of the whole channel against `ip/petal_channel.spice`,
signoff's lef check and the channel's residual on the whole extracted macro at tt, ss and ff.
`signoff/petal.toml` lists the leaves only, since a listed parent hides its children's layouts, so
the top's nets carry wire loads in `ip/petal_channel.spice` (`petal_wire`, empty for LVS) taken from
the macro's extraction less the blocks' own (`make wire-loads`). A coupling of 0.01 fF or more to a
switching line stays a coupling to that line.

![petal_channel macro](doc/layout_petal_channel.png)

## Folders

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `petal_channel` |
| `rtl/` | `petal_cal.sv` |
| `model/` | the real-number model, its run top, the parameters at tt for the logic's bench, and the records script |
| `flow/` | petal_cal through the stock OpenROAD flow: script, configuration, SDC and reports |
| `layout/` | one Magic script a block, their shared procedures, the netlist merge and the script that renders the pictures |
| `benches/` | ngspice decks, one a bench, and their shared stimulus |
| `meas/` | Python measurement code that the decks' post scripts run |
| `tests/` | pytest tests, logic benches, the d_cosim smoke deck, planted faults and cases |
| `signoff/` | configurations, the locked limits, the crossings' configuration and the pending list |
| `doc/` | datasheet, design notes, the review table, the crossings, the VREF source range, the model records, the curves and the layout pictures |
