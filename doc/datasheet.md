# PETAL datasheet

PETAL is one column readout channel for an industrial machine-vision image sensor on IHP SG13G2.
It reads a 3T pixel by clamp-and-sample CDS, signal level first and reset level second, and holds
the difference on a 1 pF capacitor behind a unity-gain folded-cascode buffer that drives OUT into
5 pF. OUT sits at VREF in the dark and rises with light.

At every release of `rst_n` the channel trims its own output offset against the shared reference
VREF. A 6-bit current DAC in the buffer's folding nodes is set by two successive-approximation
searches, the second with the comparator's inputs swapped, and the rounded mean of the two codes
cancels the comparator's own offset. The analog blocks are hand-written SPICE on sg13_hv devices,
rsil and cap_cmim (`ip/`, top cell `petal_channel`). The calibration logic `petal_cal`
(`rtl/petal_cal.sv`) is synthesisable SystemVerilog on the logic supply.

Every figure here comes from the clean CI run of commit 0185669, which ran `signoff run` whole on
each configuration and ended in SIGNOFF PASS on all eleven, unless a line names another run. In that
run every analog block was simulated from its extracted layout (capacitance only) in every bench,
and the kit's buffers from the kit's layout. Model figures come from the real-number model with
parameters from block runs made in the same run.

## Pins

The IP is `petal_channel` together with `petal_cal`.

| pin | direction | domain | function |
|---|---|---|---|
| `pd` | analog | vdda | photodiode node of the pixel, where the photodiode connects, reset to vrst by the pixel's PMOS |
| `col` | analog | vdda | the column line, where the array's own wire (about 2 pF for a full-height column) connects |
| `row_rst_n` | input | vdda | pixel reset from the sensor's row driver, low resets |
| `row_sel` | input | vdda | row select from the sensor's row driver, high puts the pixel on the column |
| `vref` | analog input | vdda | shared reference at 1.5 V, from a source of 0 to 1 kohm; 5 pF of cap_cmim on the pin, and the comparator's reference through 1.4 kohm of rsil into its own 5 pF |
| `out` | analog output | vdda | held CDS level, VREF in the dark and rising with light; drives 5 pF |
| `clk` | input | vddl | 10 MHz clock of petal_cal |
| `rst_n` | input | vddl | reset of petal_cal, low resets; its rising edge starts the calibration |
| `rd_clamp` | input | vddl | clamp switch from the sensor's column timing once `cal_done` is high, high closes it |
| `rd_sample` | input | vddl | sample switch from the sensor's column timing once `cal_done` is high, high closes it |
| `trim[5:0]` | output | vddl | trim code, 32 during reset and held after `cal_done` |
| `cal_done` | output | vddl | high from the end of the calibration until the next reset |
| `cal_sat` | output | vddl | high when either search ended at code 0 or 63 |
| `vdda` | supply | | analog supply |
| `vddl` | supply | | logic supply |
| `vss` | ground | | the one ground of both domains |

The logic and the analog channel are joined inside the IP by the nets below. In the testbenches
each output of petal_cal reaches the channel through a kit `sg13g2_buf_1` on vddl, and every line
into the analog side passes a `petal_lsup` up to vdda.

| petal_cal | petal_channel | function |
|---|---|---|
| `clamp` (out) | `clamp` (in) | clamp switch, high closes it |
| `sample` (out) | `sample` (in) | sample switch, high closes it |
| `swap` (out) | `swap` (in) | comparator input swap, high during the second search |
| `cmpclk` (out) | `cmpclk` (in) | comparator strobe |
| `trim[k]` (out) | `tk` (in) | DAC bit k, for k = 0 to 5 |
| `cmp` (in) | `cmp` (out) | comparator decision at vddl, high when `inp` is above `inn` (OUT above VREF with `swap` low) |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| vdda | 3.0 | 3.3 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clock `clk` | | 10 | | MHz |
| VREF | | 1.5 | | V |
| VREF source resistance | 0 | | 1 | kohm |
| load on OUT, during calibration | | 5 | | pF |

The comparator balances OUT's 5 pF against the 5 pF behind its reference filter, so a calibration
holds only with the specification's 5 pF on OUT. A next stage on OUT, such as a column ADC, must
present that load from the release of `rst_n` until `cal_done`. The VREF source range rests on the
channel bench at 10 ohm and 1 kohm with and without the eight seeds (`doc/reference_range.md`) and
on the comparator bench with a second comparator on the same pin.

The corners are tt (3.3 V, 1.2 V, 27 C), ss (3.0 V, 1.08 V, -40 C, passives wcs) and ff (3.6 V,
1.32 V, 105 C, passives bcs). Each block's shortest bench also ran at the supply and temperature
crossings that these corners do not pair (`doc/crossings.md`).

In the testbenches the row lines come from two-inverter drivers on vdda through 1 kohm with 1 ns
edges, the column timing from kit buffers on vddl, and the photodiode is a current source beside
20 fF. The column carries an estimated 2 pF of wire inside `petal_channel`. A full-scale read
moves OUT by about 0.6 V.

<!-- full-scale drop: generated by doc/datasheet.py, do not edit -->
A full-scale read drops pd by 0.84 to 0.85 V (ff, ss, tt, the model bench's transistor channel in the clean CI run of 0185669).
<!-- end of full-scale drop -->

## Reset and calibration

Three conditions must hold when `rst_n` rises:

- Both supplies have been valid for at least 6 us. On a 1 us ramp the bias current comes within
  2% of its final value no later than 1.06 us after vdda reaches 90% (bias_startup row).
- No row is selected.
- No row reset toggles until `cal_done` rises.

The channel bench resets the row once, with the row deselected, 1 us before the release, for the
power-up reset of the sensor's rows, and the row lines stay quiet from then on until the reads.

A dark read holds the residual only when the pixel's last reset was the reset of a read in the read
sequence (next section). A reset outside the sequence leaves pd at another level than a read's own
reset (with the row deselected, through the follower's gate coupling). The first read after the
power-up reset, or after any other reset outside the sequence (a shutter reset, or one with the row
deselected), therefore reads the difference of the two reset levels and fails the 3 mV residual. It
is a set-up read and must be discarded. Every residual figure here comes from a read after the
set-up read.

The bench's clock starts two periods before the release and stops 4 us after it, the cal_time
limit, because nothing analog takes the clock and petal_cal holds still once `cal_done` has risen.
petal_cal counts rising edges of `clk` after `rst_n` rises, as below.

| edge | action |
|---|---|
| 1 and 2 | the synchroniser takes in the release, with clamp and sample closed, code 32 and `swap` low |
| 4 | the clamp opens |
| 5 | the sample opens, so the hold keeps the dark level at code 32 with the switches' charge |
| 6 to 18 | run A, six trials from the MSB down, each a settling cycle and a strobe cycle (`cmpclk` high from edges 7, 9, ... 17), the trial bit kept or cleared at the edge that ends its strobe (8, 10, ... 18) |
| 18 | code A is stored, the code returns to 32 and `swap` rises |
| 18 to 30 | run B, the same with the inputs swapped and the decision inverted (strobes from edges 19 to 29) |
| 30 | the code becomes (A + B + 1) >> 1, `cal_done` and `cal_sat` are set and `swap` falls |

The release is not synchronous with the clock, so `cal_done` rises 2.9 to 3.0 us after it at
10 MHz. After `cal_done` the code holds until the next reset, and `clamp` and `sample` follow
`rd_clamp` and `rd_sample` without a clock of delay. A search that saturates is not repeated.
`cal_sat` is set and the mean code is held. Each search ends up to one step below its null, so the
mean can miss by -1 to +0.5 steps, and a step is 1.37 to 1.47 mV at OUT in the trim bench.

## Read sequence

One read takes 1.4 us. Times are from the rise of `rd_sample`.

| time | edge |
|---|---|
| -400 ns | `row_sel` rises, 50 ns after the previous row is released |
| 0 | `rd_sample` rises while `rd_clamp` is high |
| 250 ns | `rd_clamp` falls, so the signal level is stored on the clamp capacitor |
| 350 ns | `row_rst_n` falls and the pixel resets |
| 550 ns | `row_rst_n` rises |
| 850 ns | `rd_sample` falls, so the reset level is held |
| 900 ns | `rd_clamp` rises |
| 950 ns | `row_sel` falls |

The clamp opens exactly six clock periods before the sample, so a supply ripple synchronous with
the clock is taken at the same phase in both samples and cancels. The clamp closes again before
the row is deselected to keep the CDS node at VREF while the column falls. OUT is valid during the
hold, up to the next rise of `rd_sample`, and the figures read it as its mean over the last clock
period of the hold. Between reads `rd_clamp` is high and `rd_sample` low.

## Electrical characteristics

The table below is written by `doc/datasheet.py` from the run's `spec/values.csv` and the rows of
`signoff/petal.toml`. A few points read differently from the row's words:

- signoff's netlist column says configured for every analog row: each block of every bench was
  simulated from its extracted layout (capacitance only), merged by `layout/merge_extracted.py`,
  and the kit's buffers from the kit's layout. The specification sets the CDS range, ripple and
  settling rows on extracted transistors, and every block of their benches was extracted.
- The CDS range of 0.703 V is the largest light level that the cds_lin bench applies. Every level
  stays within 0.25% of the first level's gain, so the 2% edge lies beyond the bench's reach.
- Read noise is an estimate from .noise, because ngspice has no periodic noise analysis.
- The power row covers both supplies over a read cycle at a fixed code, without petal_cal, so
  vddl carries only the level shifters' inputs and the kit buffers (0.1 uW at tt).

<!-- electrical table: generated by doc/datasheet.py, do not edit -->
Figures from the clean CI run of 0185669, as signoff wrote them to spec/values.csv. Min and max run over every corner, mismatch seed and swept condition of the row. Typ is the value at tt, or the worst of them where the row has several at tt. From is the netlist column of values.csv, and the next column names the drawn blocks that the row's bench simulated from their extracted layout.

Specification rows:

| Row | Figure | Limit | Min | Typ (tt) | Max | Unit | From | Extracted in the run | Run |
|---|---|---|---|---|---|---|---|---|---|
| `function_tt` | Dark output minus reference after start-up calibration, typical corner, no mismatch (transistors) | 3 max | 0.012 | 0.012 | 0.012 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `function_corners` | Dark output minus reference after start-up calibration, every corner, no mismatch (transistors) | 3 max | 0.012 | 0.012 | 0.933 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `residual_offset` | Residual output offset after calibration, eight fixed mismatch seeds at every corner (transistors) | 3 max | 0.0118 | 0.804 | 0.929 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `cal_time` | Final trim code held, from reset release, every corner (transistors) | 4 max | 2.75 | 2.95 | 2.95 | us | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `cds_range` | CDS linear output range with gain error within 2%, 3.0 V, slow and cold (extracted transistors) | 0.6 min | 0.703 | not at tt | 0.703 | V | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `ripple` | Held output moved by a 100 mV p-p 10 MHz supply ripple at its worst phase (extracted transistors) | 10 max | 1.96 | 2.02 | 2.11 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `settling` | Output settled to 1 mV of a 0.5 V step into 5 pF, every corner (extracted transistors) | 200 max | 74.4 | 82 | 83 | ns | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `read_noise` | Read noise at the output with hold kT/C, without photodiode reset noise: an estimate from .noise | 600 max | 146 | 170 | 199 | uV | configured | petal_bias, petal_buf, petal_cds, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `read_noise_stretch` | Stretch: read noise at the output, an estimate from .noise | 350 max (stretch) | 146 | 170 | 199 | uV | configured | petal_bias, petal_buf, petal_cds, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `power` | Power from both supplies over a read cycle, 3.3 V, typical corner (transistors) | 2.4 max | 1.2 | 1.2 | 1.2 | mW | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `comparator_offset` | StrongARM comparator input offset, sigma of 20 fixed mismatch seeds, every corner (transistors) | 8 max | 1.81 | 1.81 | 1.81 | mV | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `trim_range` | Trim DAC reach at the output, the lesser of the shifts at codes 0 and 63 from mid-code (transistors) | 40 min | 43.1 | 44.7 | 46.3 | mV | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `buffer_stability` | Phase margin of the unity-gain buffer's loop with its output load, every corner (transistors) | 60 min | 79.6 | 80.2 | 80.6 | deg | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `dac_reference_stability` | Phase margin of the loop that sets the trim DAC's reference current, every corner (transistors) | 60 min | 75.4 | 82.6 | 88.2 | deg | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `bias_startup` | Self-biased bias generator within 2% of its final current after supply ramps of 1 and 100 us | 5 max | 0 | 0.988 | 1.06 | us | configured | petal_bias, petal_buf, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `model_gain` | Real-number model against the transistors on CDS gain, parameters from block runs at each corner | 1 max | 0.0186 | 0.0186 | 0.0972 | % | model | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `dynamic_range_stretch` | Stretch: dynamic range on the model, linear output range over read noise | 64 min (stretch) | 76.2 | 77.3 | 77.3 | dB | model | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `logic_bench` | Failures of the calibration logic's self-checking bench around the model, Verilator and Icarus | 0 max | 0 | 0 | 0 |  | configured | none | clean CI run of 0185669 |
| `logic_reset` | Outputs unknown after reset in the Icarus reset test | 0 max | 0 | 0 | 0 |  | configured | none | clean CI run of 0185669 |
| `logic_slack_slow` | Worst setup or hold slack at the slow corner, 5% derate, routed logic | 0 min | 0.291 | 0.291 | 0.291 | ns | configured | none | clean CI run of 0185669 |
| `logic_slack_fast` | Worst setup or hold slack at the fast corner, 5% derate, routed logic | 0 min | 0.123 | 0.123 | 0.123 | ns | configured | none | clean CI run of 0185669 |
| `logic_route` | Routing and DRC violations left in the routed logic | 0 max | 0 | 0 | 0 |  | configured | none | clean CI run of 0185669 |

Own rows:

| Row | Figure | Limit | Min | Typ (tt) | Max | Unit | From | Extracted in the run | Run |
|---|---|---|---|---|---|---|---|---|---|
| `lsup_delay` | Up-shifter delay into a transmission-gate load and wire, worst edge, every corner (transistors) | 5 max | 1.76 | 1.96 | 2.61 | ns | configured | petal_lsup | clean CI run of 0185669 |
| `lsup_crossings` | Up-shifter delay with VDDA at both ends of its range, slow-cold and fast-hot corners (transistors) | 5 max | 1.76 | not at tt | 2.61 | ns | configured | petal_lsup | clean CI run of 0185669 |
| `lsup_levels` | Up-shifter outputs within 10% of both rails each half period (transistors) | 1 min | 1 | not at tt | 1 |  | configured | petal_lsup | clean CI run of 0185669 |
| `cmp_decision` | Comparator decision at vddl from the logic clock edge, under 0.1 mV overdrive, every corner (transistors) | 40 max | 8.43 | 9.62 | 11.2 | ns | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `cmp_decision_crossing` | Comparator decision with VDDA 3.0 V and VDDL 1.32 V (transistors) | 40 max | 7.58 | not at tt | 7.58 | ns | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `cmp_swap_residual` | Comparator offset that the input swap leaves, every one of 20 mismatch seeds (transistors) | -0.3 to 0.3 | -0.00842 | 0.137 | 0.212 | mV | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `calibration_under_ripple` | Residual offset after calibrating and reading under 100 mV p-p 10 MHz ripple on vdda, rising 62.5 ns after a falling clock edge, every corner (transistors) | 3 max | 0.835 | 1.08 | 1.52 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `dark_after_bright` | Dark read after a full-scale read against the reference, every corner (transistors); the lag is printed | 3 max | 0.0653 | 0.0653 | 0.75 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `dac_reference_final` | 48 DAC units against VREF over a replica of the reference resistor, after start-up, every corner (transistors) | -5 to 5 | 0.564 | 0.786 | 1.14 | % | configured | petal_bias, petal_buf, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `vrst_final` | vrst against vdda - VREF / 4 after start-up, every corner (transistors) | -20 to 20 | -1.53 | -0.815 | -0.313 | mV | configured | petal_bias, petal_buf, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `residual_vref_10` | Dark output minus reference after calibration, VREF through 10 ohm, every corner, no mismatch (transistors) | 3 max | 0.104 | 0.104 | 0.874 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `cmp_swap_residual_10` | Comparator offset that the input swap leaves, VREF through 10 ohm, every corner, no mismatch (transistors) | -0.3 to 0.3 | 0.0786 | 0.0786 | 0.104 | mV | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `cmp_swap_residual_shared` | Comparator offset that the swap leaves with a second comparator on the same VREF pin, both source ends, every corner (transistors) | -0.3 to 0.3 | 0.0787 | 0.13 | 0.166 | mV | configured | petal_cmp, petal_lsup, sg13g2_buf_1 | clean CI run of 0185669 |
| `bias_runs_loop` | Bias supply current at the loop deck's operating point, found at DC, every corner (transistors) | 50 min | 109 | 109 | 116 | uA | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `bias_runs_settle` | Bias supply current at the settle deck's operating point, found at DC, every corner (transistors) | 50 min | 109 | 109 | 116 | uA | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `bias_runs_trim` | Bias supply current at the trim deck's operating point, found at DC, every corner (transistors) | 50 min | 109 | 109 | 116 | uA | configured | petal_bias, petal_buf, petal_tdac | clean CI run of 0185669 |
| `bias_runs_noise` | Bias supply current at the noise deck's operating point, found at DC, every corner (transistors) | 50 min | 109 | 109 | 116 | uA | configured | petal_bias, petal_buf, petal_cds, petal_lsf, petal_pixel, petal_sink, petal_tdac | clean CI run of 0185669 |
| `logic_gate_level` | Failures of the self-checking bench around the model with petal_cal as its routed netlist, Icarus | 0 max | 0 | 0 | 0 |  | configured | none | clean CI run of 0185669 |
| `logic_cold_slow` | Outputs unlike the RTL's before each clock edge of two calibrations and two reads, routed petal_cal at ss, 1.08 V, -40 C, 95 ns clock (transistors) | 0 max | 0 | 0 | 0 |  | configured | none | clean CI run of 0185669 |
| `logic_cold_slow_output` | Latest output edge after the clock pin's edge, inputs at their SDC arrival, routed petal_cal at ss, 1.08 V, -40 C (transistors) | 90 max | 7.48 | 7.48 | 7.48 | ns | configured | none | clean CI run of 0185669 |
| `pair_residual` | Larger of the two halves' dark output minus reference after one reset release, two mismatch seeds, VREF through 10 ohm and 1 kohm, ss (transistors) | 3 max | 0.215 | not at tt | 0.566 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_dark_difference` | Dark output of a minus that of b, two mismatch seeds, VREF through 10 ohm and 1 kohm, ss (transistors) | -3 to 3 | -0.367 | not at tt | 0.291 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_cross` | Move of b's dark read while a reads full scale, two mismatch seeds, VREF through 10 ohm and 1 kohm, ss (transistors) | -0.5 to 0.5 | -0.0975 | not at tt | -0.00315 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_cal_time` | Later of the two final codes from the shared reset release, two mismatch seeds, VREF through 10 ohm and 1 kohm, ss (transistors) | 4 max | 2.95 | not at tt | 2.95 | us | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_late_residual` | Larger of the two halves' residual with b released one clock after a, VREF through 1 kohm, ss, no mismatch (transistors) | 3 max | 1.01 | not at tt | 1.01 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_late_dark_difference` | Dark output of a minus that of b with b released one clock after a, VREF through 1 kohm, ss, no mismatch (transistors) | -3 to 3 | -0.0169 | not at tt | -0.0169 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_late_cross` | Move of b's dark read while a reads full scale, b released one clock after a, ss, no mismatch (transistors) | -0.5 to 0.5 | -0.0843 | not at tt | -0.0843 | mV | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
| `pair_late_cal_time` | Later of the two final codes from the shared reset release, b released one clock after a, ss, no mismatch (transistors) | 4 max | 2.85 | not at tt | 2.85 | us | configured | petal_bias, petal_buf, petal_cds, petal_cmp, petal_lsf, petal_lsup, petal_pixel, petal_sink, petal_tdac, sg13g2_buf_1 | clean CI run of 0185669 |
<!-- end of electrical table -->

## Temperature after calibration

The channel calibrates at every release of `rst_n` and then holds its code. `make drift`
calibrates at 27 C at each corner's process and supplies, then reads dark with that code held at
-40, 27 and 105 C, without mismatch and with the eight seeds (`doc/drift.md`, every block extracted,
VREF through 1 kohm, run on 0cf98da, whose channel has no wire loads on its top-level nets yet).

| corner | largest offset at -40 C | at 27 C | at 105 C | largest move from the calibrated offset |
|---|---|---|---|---|
| tt | 0.90 mV | 0.82 mV | 0.74 mV | 0.34 mV |
| ss | 1.33 mV | 1.32 mV | 1.41 mV | 0.45 mV |
| ff | 1.20 mV | 0.98 mV | 0.91 mV | 0.35 mV |

Every run stays within the 3 mV residual from -40 to 105 C after one calibration at 27 C, so a
change of die temperature alone does not call for a new calibration. The channel must be calibrated
again after each power-up and after any change of VREF, of the load on OUT or of the supplies
outside their ranges, since the code is held in petal_cal's flops and trims the offset of that
operating point only.

![Offset against temperature](drift.png)

## Two channels sharing VREF

`petal_pair` (`ip/petal_pair.spice`, logic `rtl/petal_pair_cal.sv`) is two channels a and b on one
VREF line, as the halves of a split array, with vdda, vddl, vss, the clock, `rst_n`, the row lines
and the column timing shared, and each half's pd, col, out, codes (`code_a[5:0]`, `code_b[5:0]`),
`cal_done` and `cal_sat` its own. Both calibrate on the same clock edges. The pair bench reads dark in
both, full scale in a with b dark, and dark in both again.

`make pair-records` ran every corner, both ends of VREF's source and the eight seeds
(`doc/pair_records.md`, made on the channel of 0cf98da): every run met the pair's rows, with
residuals up to 1.01 mV, dark levels of the two halves within 1.24 mV of each other and b's dark
read moving by 0.18 mV at most while a read full scale. b's dark read right after a's full-scale
read moved by 0.22 to 0.63 mV with VREF through 1 kohm (under 0.03 mV through 10 ohm); no row
judges that read, and its cause is not yet found (`doc/design-notes.md`).

These figures hold for a photodiode that is still during a's read. The pair bench turns a's light
off 300 ns before a's clamp opens. A photocurrent still flowing when a's clamp opens moves a's
column, and the current through a's clamp capacitor pulls the shared VREF down through its source
resistance just as b's clamp opens, so b stores the low level. With full scale reached within one
read period and VREF through 1 kohm, b's dark read then fails the 3 mV residual. The error grows
with VREF's source resistance and with pd's slope at the clamp's opening, so a signal built up over
a frame of many rows leaves it small.

## Model, logic and flow

The real-number model `model/petal_channel.sv` holds the channel's equations and `petal_cal`
unchanged. Its parameters come from the model bench's block runs at each corner: the follower
transfer from pd to the CDS input, the CDS gain and its two switch steps, the buffer's transfer,
time constant and slew rates, the DAC's 64 levels, the comparator's offset, residual, delay and
noise, and the noise of each block from .noise (estimates). The same bench runs the transistor
channel bench and compares the CDS gain.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| CDS gain, transistors | 0.6646 | 0.6609 | 0.6663 | |
| CDS gain, model | 0.6648 | 0.6615 | 0.6661 | |
| model against transistors | 0.02% | 0.10% | 0.03% | 1% |
| linear output range, model | 1.28 V | 1.06 V | 1.32 V | |
| read noise, model (estimate) | 174 uV | 147 uV | 204 uV | |
| dynamic range, model | 77.3 dB | 77.1 dB | 76.2 dB | 64 dB (stretch) |
| comparator noise, estimate | 273 uV | 462 uV | 305 uV | |
| one calibration and read, transistors over model CPU time | 652 | 593 | 591 | |

The model's range is found in pd drops of 10 mV up to 2 V. At tt and ff it reaches the end of the
follower table, which stops at pd = 1.0 V, so there it is a lower bound. `make model-records`
(on 0185669, every block extracted) calibrates the model over 2,000 mismatch draws at each corner,
with each block's offset, the trim step's scale and each trim bit's weight drawn from the spread of
20 seeded block runs, hold's coupling to the trim bits from the whole channel, and noise on, and
sweeps the chain in 1 mV steps (`doc/model_records.md`). No draw is over 3 mV; the worst are 1.92,
1.94 and 2.22 mV at tt, ss and ff. Taken as 1,000 pairs, the halves' dark levels differ by 0.79,
0.86 and 0.82 mV sigma, and one pair at tt is 3.07 mV apart, over the pair rows' 3 mV; it is listed
in `signoff/pending`.

`petal_cal` passes its self-checking bench around the model in Icarus and in Verilator (491 cases
each, no failure) and its reset test in Icarus (no unknown output). Through the kit's stock
OpenROAD flow on sg13g2_stdcell it is 223 cells and 3,366 um2 of cell area. The flow is timed with
a 5% derate on the kit's slow library (1.08 V, 125 C) and fast library (1.32 V, -40 C), the only
ones at these supplies.

| figure | value | limit |
|---|---|---|
| worst setup or hold slack, slow library | 0.291 ns (hold; setup 9.2 ns) | 0 ns min |
| worst setup or hold slack, fast library | 0.123 ns (hold; setup 9.7 ns) | 0 ns min |
| routing, antenna and DRC violations | 0 | 0 |
| failures of the routed netlist in the Icarus bench | 0 | 0 |
| outputs unlike the RTL's, routed netlist on the kit's transistors at ss, 1.08 V, -40 C, 95 ns clock | 0 of 12 outputs at 66 edges | 0 |
| latest output edge after the clock in that run | 7.48 ns | 90 ns max |
| power at 10 MHz, typical library, activity of the bench | 26.4 uW | |

The worst setup figure is the 10 ns bound on `rst_n` into the synchroniser; the clocked paths keep
52 ns. The kit has no library at the specification's slow and cold corner (1.08 V, -40 C), so that
corner stays in `signoff/pending`, and a check of our own stands beside it: the routed netlist is
written as the kit's sg13g2_stdcell transistor netlists with each net's routed capacitance from the
flow's SPEF (`meas/gate_spice.py`), and runs two calibrations (to codes 0 and 34) and two read
passes in ngspice at ss, 1.08 V and -40 C, with a 95 ns clock (the 5% derate) and each comparator
decision arriving 45 ns after its edge as the SDC budgets it (`meas/cold_logic.py`). Its outputs
are compared with the RTL's on the same pattern just before every edge. The latest output is
`sample` following `rd_sample`, which arrives 7 ns after the edge; the registered outputs cross
vddl/2 within 1.07 ns. The channel and its logic together draw 1.22 mW at tt (1.195 mW from the power row and
0.026 mW from the flow).

## Curves

The curves are made by `doc/plots.py` from the same run. Each picture names its corner, its
netlist and the run in its lower right corner.

![CDS transfer](cds_transfer.png)

OUT against the pd drop from the dark read at ss (3.0 V, -40 C), with the secant gain error
against the first light level on the right axis and the 2% bound.

![Start-up calibration](calibration_trace.png)

The trim code and OUT - VREF at tt from the release of `rst_n` to the end of the search, in which
both searches end at code 32.

![Output settling](settling.png)

OUT minus its final value after the rising and falling 0.5 V steps of the settle bench at tt,
with the 1 mV band and the last exit from it.

![Read noise](read_noise.png)

The noise densities at the output at tt, the chain weighted by the two samples 600 ns apart, with
the running integral of their sum, an estimate from .noise.

![Trim transfer](trim_transfer.png)

OUT's shift from code 32 against the trim code at tt, from the model bench's DAC runs, with the
40 mV reach that the trim_range row asks at both ends.

## Layout

Every block is drawn in Magic by its own script in `layout/`. Sizes are the bounding boxes of the
GDS that the same commit builds.

| block | size | picture |
|---|---|---|
| petal_pixel | 8.9 x 5.3 um | `layout_petal_pixel.png` |
| petal_sink | 12.6 x 5.8 um | `layout_petal_sink.png` |
| petal_lsf | 70.9 x 10.3 um | `layout_petal_lsf.png` |
| petal_cds | 155.5 x 179.5 um | `layout_petal_cds.png` |
| petal_buf | 54.3 x 104.4 um | `layout_petal_buf.png` |
| petal_tdac | 92.4 x 29.9 um | `layout_petal_tdac.png` |
| petal_cmp | 65.3 x 29.0 um | `layout_petal_cmp.png` |
| petal_lsup | 16.2 x 9.5 um | `layout_petal_lsup.png` |
| petal_bias | 297.1 x 165.3 um | `layout_petal_bias.png` |

### The channel macro

`petal_channel` is one macro of 564.5 x 535 um (LEF origin at -1.5, 0), drawn by
`layout/petal_channel.tcl` from the blocks' GDS and written with its LEF abstract to
`build/layout/petal_channel.lef`. Its analog pins sit on the top edge and its logic pins on the
bottom edge, each ending on the edge.

| pin | side | position (um) | layer |
|---|---|---|---|
| row_sel | top | x 45 | Metal3 |
| pd | top | x 52.5 | Metal3 |
| row_rst_n | top | x 58.5 | Metal3 |
| col | top | x 62 | Metal3 |
| vref | top | x 396 | Metal3 |
| out | top | x 468 | Metal3 |
| vss | top strap, down both sides | | Metal4 |
| vdda | top strap, down both sides | | Metal5 |
| vddl | bottom | x 294 | Metal2 |
| clamp, sample, t0 to t5, swap, cmpclk | bottom | x 298.4 + 24 i, in that order | Metal3 |
| cmp | bottom | x 553 | Metal3 |

The largest wire loads of its top-level nets are on vref (87 fF), vref_cmp (38 fF), out (26 fF),
vbn (26 fF), lsf (17 fF) and hold (10 fF), and no switching line couples 0.01 fF or more to hold
or x (`make layout` at 84f236e, `make wire-loads`).

![petal_channel macro](layout_petal_channel.png)

