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

## Calibration and benches

- **The calibration logic never left reset in the channel bench.** The deck's reset release shared
  the parameter name `t_release` with the read timing's pixel release, so rst_n rose at 0.55 us,
  before vddl and the clock were up, and Icarus never saw a reset. The deck's parameter is now
  `t_rstn`.
