# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs of `signoff sim` unless an entry says otherwise.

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
  into vrst (0.94 pF behind about 100 kohm), so vrst was still 12 mV low when that reset released.
  The channel bench now runs two set-up reads. The same effect leaves a small lag after a bright
  pixel: a full-scale reset dips vrst by about 25 mV, of which roughly 3 mV is left at release.
- **The hold drooped by 280 mV at ff.** After the sample opened, deselecting the row dropped the
  column to 0 V, and x followed it through Cc to about -0.3 V. The sample switch then leaked the
  hold away at 105 C. The clamp now closes again 50 ns after the sample opens, before the row is
  deselected, so x stays at vref for the whole hold.
- **The residual read 9.5 mV at tt with the clamp reclosed.** The column falls at 5 V/us once the row
  is deselected, and its current through Cc lifts the vref pin by up to 20 mV through the 1 kohm
  source for about 350 ns. The held output does not move. The residual is now taken against the
  reference source's level, not the disturbed pin.

## Bias, buffer and trim DAC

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
  pass now centres a fine one (0.1 mV a decision), at a 5 ns step, about 85 s a run.
- **clk_b is unused inside petal_cmp.** The StrongARM needs only clk. The port stays, as the top
  wires it, and will show as an unconnected pin once the comparator is drawn.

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
  (`make forced-offset`, tests/cases/forced_offset.patch), the calibration ends at code 8 and the
  dark read sits 0.78 mV from VREF at tt (schematic), so the hold node's coupling to the trim
  does not show at a code far from 32.

## Open points

- **Operating points by transient fallback.** In settle, noise, trim and loop, ngspice's gmin and
  source stepping fail and its transient fallback finds the operating point, which signoff notes.
  The bias cell has a zero-current state. The figures of those benches show the running state at
  every corner (trim steps of 1.38 to 1.40 mV, settling in 71 to 86 ns), but a start-up ramp in
  those decks would make it certain.
- **DAC current over budget.** The trim DAC draws about 20 uA against 15 uA, for the step at ss and
  105 C. The channel's power is 1.07 mW at tt, against 2.4 mW.
