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
d_cosim on Icarus.

```
 photodiode (bench model)          VREF 1.5 V, shared, through 1 kohm, 5 pF on chip
   |                                          |               |
 petal_pixel --col-- petal_lsf --lsf-- petal_cds --hold-- petal_buf --+-- OUT (5 pF)
   3T, PMOS reset |   PMOS follower    Cc 4 pF, Ch 1 pF  folded cascode |
   to vrst   petal_sink               two TGs           | trim_a/b    |
             cascoded sink                          petal_tdac        |
                                                    6-bit DAC         |
 petal_bias     constant-gm beta multiplier on rsil, start-up, vrst,    |
                DAC unit current from VREF across rsil                 |
 petal_cmp      input swap, StrongARM, SR latch, shift to vddl:  OUT against VREF
 petal_lsup x10 vddl to vdda for clamp, sample, swap, comparator clock and the six trim bits
 petal_cal      SystemVerilog at vddl: synchroniser, dark sample, run A, run B, mean
```

## Results

All figures below come from one run of `signoff run signoff/petal.toml`: the CI run of `make test`
on a clean clone of commit 1dd046a, which gave the same figures as the run of 6c50e46. They are
from schematic netlists. No layout is drawn yet, so rows that the specification sets on extracted
transistors are met on the schematic only. Junction areas are the kit's estimates and wire loads
are our own. A bench can be rerun alone with `signoff sim signoff/petal.toml BENCH --corner CORNER`.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| residual offset, no mismatch | 3 mV max | 0.75 | 0.64 | 0.06 | channel |
| residual offset, worst of 8 seeds | 3 mV max | 0.94 | 1.20 | 0.87 | channel |
| final code held after reset release | 4 us max | 2.75 | 2.75 | 2.95 | channel |
| CDS linear range, gain error within 2% | 0.6 V min | | 0.76 | | cds_lin |
| ripple, 100 mV p-p 10 MHz, worst phase | 10 mV max | 2.51 | 2.40 | 2.70 | ripple |
| settling of a 0.5 V step to 1 mV | 200 ns max | 80.6 | 86.3 | 71.2 | settle |
| read noise, estimate from .noise | 600 uV max (350 stretch) | 158 | 135 | 183 | noise |
| power, both supplies, read cycle | 2.4 mW max | 1.07 | | | power |
| comparator offset, sigma of 20 seeds | 8 mV max | 2.67 | 2.72 | 2.65 | cmp_os |
| trim reach | 40 mV min | 43.5 | 44.1 | 43.5 | trim |
| buffer phase margin with 5 pF | 60 deg min | 85.1 | 85.5 | 84.6 | loop |
| bias start-up, 1 us ramp (100 us ramp) | 5 us max | 0.76 (0) | 0.81 (0) | 0.67 (0) | startup |
| model against transistors, CDS gain | 1% max | not built | | | model |
| logic bench failures, unknown outputs after reset | 0 | not built | | | logic |
| logic slack at slow and fast corners, violations | 0 ns min, 0 | not built | | | flow |

The project adds rows of its own for the supply crossings that no locked corner pairs, and for
the part of the comparator's offset that the swap leaves:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| up-shifter delay, worst edge | 5 ns max | 1.65 | 2.20 | 1.48 | lsup |
| up-shifter delay, vdda 3.6 V at ss, 3.0 V at ff | 5 ns max | | 2.10 | 1.67 | lsup |
| comparator decision from the clock edge | 40 ns max | 8.25 | 7.30 | 10.7 | cmp_os |
| comparator decision, vdda 3.0 V with vddl 1.32 V | 40 ns max | | 6.35 | | cmp_os |
| offset left by the swap, every one of 20 seeds | 0.3 mV max | 0.18 | 0.15 | 0.20 | cmp_os |

In the same run at tt, the calibration ends at code 31, the dark read sits 0.75 mV under VREF,
and a light pulse of 8 fC on pd (20 nA for 0.4 us) reads 254 mV above the dark level.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Getting started

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Python 3.11 and the
IHP SG13G2 kit under `$PDK_ROOT`, all of which this machine type provides. It also needs `signoff`,
the sign-off command that judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list.

```
make run     # calibrate and read at tt: prints the trim code and the dark and light levels
make test    # what CI runs: logic and measurement tests, then signoff run on each configuration
```

Both commands install the Python packages of `requirements.txt` first. `make forced-offset` runs
the channel with about 30 mV of buffer offset planted in a copy of the tree (outside CI).

## Operating conditions

| supply or input | range |
|---|---|
| vdda | 3.0 to 3.6 V |
| vddl | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| VREF | 1.5 V, through 1 kohm or less |
| clock | 10 MHz, at vddl |

Three conditions must hold at the release of `rst_n`:

- Both supplies have been valid for at least 6 us. The bias settles within 0.81 us of a 1 us ramp
  (startup bench, schematic, in the run of the results above).
- No row is selected.
- No row reset toggles until `cal_done` rises.

## Read sequence

After `cal_done`, `clamp` and `sample` follow `rd_clamp` and `rd_sample`. One read takes 1.4 us,
with every edge on the 10 MHz grid (times from the start of the read):

| time | event |
|---|---|
| -400 ns | row_sel rises (50 ns after the previous row is released) |
| 0 | rd_sample rises; rd_clamp is already high |
| 300 ns | rd_clamp falls: the signal level is stored on Cc |
| 350 to 550 ns | row_rst_n low: the pixel is reset |
| 850 ns | rd_sample falls: the reset level is held, 300 ns after row_rst_n returns high |
| 900 ns | rd_clamp rises again, so x stays at VREF while the column moves |
| 950 ns | row_sel falls |

OUT rises from VREF with light. The next stage reads OUT during the hold, up to the next rise of
rd_sample.

## Layout

Nothing is drawn yet. The planned core is petal_cds, petal_tdac and petal_cmp.

## Folders

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `petal_channel` |
| `rtl/` | `petal_cal.sv` |
| `benches/` | ngspice decks, one a locked bench, and their shared stimulus |
| `meas/` | Python measurement code that the decks' post scripts run |
| `tests/` | pytest tests, logic benches, the d_cosim smoke deck, planted faults and cases |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design notes and the review table |
