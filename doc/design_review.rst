Design review
=============

The faults below were found in the channel's plan before design work, by reading it against the
specification and recomputing its budgets without simulation. A second reading added the cases R1
to R5. Each case that held is listed with its fix and the test or run that covers it. Figures are
from the schematic run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - The trim step moved 1.6 to 1.9 times over corners when the DAC unit and the pair's gm both
       came from one beta multiplier, so the reach fell to 36 mV at ss.
     - serious
     - DAC unit current is VREF across rsil through an OTA, the pair is biased by a constant-gm
       cell on the same rsil. Step 1.38 to 1.40 mV at tt, ss and ff.
     - trim_range at every corner, trim bench's step_mv, loop bench's pm_ota_deg
   * - 2
     - Each SAR run ends up to one step below its null, so the rounded mean misses by -1 to +0.5
       steps, not by half a unit.
     - serious
     - Budget carries a whole step (1.5 mV at most); the step is held to 1.40 mV.
     - residual_offset over 8 seeds and 3 corners
   * - 3
     - Kickback through unequal source impedances survives the swap, because VREF comes through
       1 kohm with little capacitance on chip.
     - serious
     - 5 pF of cap_cmim on vref at the comparator, matching OUT's load.
     - cmp_os (vos_mv, vos_swap_mv, residual_mv), residual_offset
   * - 4
     - Run B without the inverted decision rails to code 63.
     - serious
     - The SAR takes cmp ^ swap as OUT above VREF.
     - Icarus and Verilator bench of petal_cal with comparator offsets of both signs; function_tt
   * - 5
     - Row lines at vddl leave the PMOS reset on and the select off.
     - serious
     - row_rst_n and row_sel come at vdda levels; the logic's reset is its own vddl pin.
     - channel light read, cds_range
   * - 6
     - A select whose gate is no higher than pd at reset bends the secant gain by over 10%.
     - serious
     - pd resets to vrst, 0.38 V under vdda, and the select is eight times the follower's W/L.
     - cds_range at ss
   * - 7
     - The floating hold node follows the trim through the pair's Cgs during calibration only.
     - serious
     - Dark sample at code 32, Ch 1 pF, coupling 0.45% of the output move.
     - residual_offset; make forced-offset (code 8, 0.78 mV at tt, outside CI)
   * - 8
     - Calibration can start before the bias or the supplies are up.
     - serious
     - Reset release at least 6 us after both supplies are valid; the bias settles within 0.9 us.
     - channel bench from ramped supplies; bias_startup at ramps of 1 and 100 us
   * - 9
     - The dark sample takes whatever the column carries, so a selected row or a row reset
       during calibration moves the trim.
     - moderate
     - No row is selected and no row reset toggles until cal_done; stated in the datasheet.
     - channel bench (rows start 0.7 us after cal_done)
   * - 10
     - SAR trials of up to 16 steps need a loop time constant under 20 ns.
     - moderate
     - Buffer time constant 11.2 to 11.7 ns at the corners, 18.3 ns at ss and 105 C.
     - loop and settle benches, cal_time
   * - R1
     - The repeat after a saturated run takes 60 cycles (6.0 us) and sees the same static
       offsets, so it gains nothing and breaks the 4 us limit.
     - serious
     - No repeat: cal_sat and cal_done are set after the first pass and the code is held.
     - petal_cal bench: saturated cases check the 4 us limit; cal_time
   * - R2
     - A mean over one clock period hides a 10 MHz ripple at the same frequency.
     - serious
     - move_mv is the largest instantaneous difference of OUT, with and without ripple, over the
       last clock period of the hold, at eight phases on each supply.
     - ripple bench; tests of meas.ripple
   * - R3
     - Sampling the reset level while row_rst_n is still low leaves the reset switch's injected
       charge in the output.
     - serious
     - The read order is fixed: row_rst_n returns high and the column settles 300 ns before the
       sample opens. Every read bench and the datasheet use it.
     - channel, cds_lin, ripple and power benches (benches/read_cycle.inc)
   * - R4
     - No locked corner pairs VDDA 3.6 V with vddl 1.08 V, the worst case for the up-shifter.
     - serious
     - petal_lsup is sized for it; the crossing is a row of the project's own configuration.
     - lsup rows at ss with vdda 3.6 V and ff with vdda 3.0 V
   * - R5
     - Rows specified on extracted transistors are planned on schematics only.
     - serious
     - Not built yet: the drawn core (petal_cds, petal_tdac, petal_cmp) will run cds_lin, ripple
       and settle in configurations of kind analog with the same limits; petal_buf stays
       schematic.
     - listed in signoff/pending until the layout exists
