Design review
=============

The faults below were found in the channel's plan before design work, by reading it against the
specification and recomputing its budgets without simulation. A second reading added the cases R1 to
R5. The cases 11 to 17 were found in the first cut of the channel, by reading every block and bench
and by re-running some of them, D1 and D2 while the core was drawn, and M1 to M7 while the model,
the logic's bench and its flow were built and CI was brought within its budget. The cases 18 to 27
came from a review of the drawn core, the model, the logic and the flow, E1 to E4 were found while the rest of the channel
was drawn, and T1 to T4 while it was drawn as one macro. P3, P5 and P6 come from the review of the
plan for the pair, and S1 and S2 were found while the pair was built. Each case that held
is listed with its fix and the test or run that covers it. Figures are from the run named in the
README's results unless a line says otherwise.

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
     - The core (petal_cds, petal_tdac, petal_cmp) is drawn, passes DRC and LVS in its own
       configurations of kind analog, and every bench through it simulates its extracted netlist.
       petal_buf, petal_bias and the other blocks stay schematic.
     - petal_cds, petal_tdac and petal_cmp configurations; cds_range, ripple and settling in
       petal.toml with the drawn blocks extracted
   * - 11
     - The clamp opened 5.5 clock periods before the sample, so a synchronous ripple on vdda was
       sampled at opposite phases and added. With 100 mV p-p the dark read at tt moved from -0.76
       to -2.65 mV.
     - serious
     - The clamp opens at 250 ns, six periods before the sample; the noise bench's gap is 600 ns.
     - calibration_under_ripple (calibrate and read under the ripple rising 62.5 ns after a
       falling clock edge, every corner); make ripple-phases; ripple
   * - 12
     - vrst came from about 98 kohm and 0.94 pF against a 200 ns reset, so a dark read after a
       full-scale read sat +2.48 mV off (tt, schematic, channel bench with the first cut's bias).
     - serious
     - vrst from 38 uA through 10 kohm with 2 pF; the lag is -0.21 mV at tt.
     - dark_after_bright (every corner; lag_mv printed)
   * - 13
     - At ss, -40 C, 3.0 V the sink, the follower's source and cascode, the buffer's folding
       sources and tail sat 0 to 141 mV over their saturation voltage.
     - moderate
     - Bias units at a quarter of the current density; every device keeps 109 mV or more there.
     - operating point table in doc/design-notes.md; make crossings; cds_range, trim_range and
       buffer_stability
   * - 14
     - The DAC reference OTA's phase margin was printed but gated by nothing.
     - moderate
     - Locked row dac_reference_stability, 60 deg or more at every corner.
     - loop bench
   * - 15
     - The start-up figure was judged only against each current's own final value, so a bias
       settling in a wrong state passed, and the column came through the bench's own 100 kohm.
     - moderate
     - The column is driven by a selected pixel held in reset. 48 DAC units are held within 5% of
       VREF over a replica of the reference resistor, and vrst within 20 mV of vdda - VREF / 4.
     - dac_reference_final and vrst_final at both ramps; bias_startup
   * - 16
     - The power bench took the row and column drivers' charge from behavioural sources.
     - moderate
     - Row lines from hv inverters on vdda and column timing from kit buffers on vddl, in every
       read bench. The logic's own power comes from the routed netlist with the gate-level bench's
       activity, and the README and datasheet add it to the channel's.
     - power; flow.power_uw
   * - 17
     - CI took 216 CPU-minutes, too many for a two-core machine with its 120-minute limit.
     - serious
     - The comparator's offset by a tracking search (about 30 s a run against 100 s), the channel
       bench at a 2 ns step with its clock from 1 us before the reset release. .ci/run prints its
       CPU time.
     - CPU time printed by .ci/run
   * - D1
     - The bias start-up released on vbn alone, which floats high with the cascodes off, so an
       operating point by transient fallback could leave the bias dead (drawn DAC with 63 cascode
       fingers, trim bench at tt).
     - serious
     - The start-up's pull-down has vbn and vbnc in series.
     - trim_range and trim_reach_drawn with the extracted DAC; bias_startup
   * - D2
     - The drawn comparator decided wrongly at 1 mV, from unequal wiring capacitance on its two
       internal drains, and then left 0.31 to 0.32 mV through the swap at ff, from a clock line
       beside inn only.
     - serious
     - Symmetric tail bars and clock line; inp and inn side by side between vss lines. The swap
       leaves 0.13 mV at ff, as on the schematic.
     - cmp_resolves_1mv in signoff/petal_cmp.toml; comparator_offset and cmp_swap_residual
       extracted
   * - M1
     - The logic's bench judged petal_cal against a behavioural channel with a typed-in step and
       settling time, so nothing tied its cases to the circuit.
     - moderate
     - The bench runs around the real-number model with parameters from the block runs at tt
       (model/params/tt.txt, made by make model-params), in Icarus and Verilator. Its final code
       must follow from the decisions petal_cal read, and may differ by one code from a settled OUT.
     - logic_bench, logic_reset
   * - M2
     - The routed netlist of petal_cal could fail its bench and the flow bench would still print
       its slack, since no row read the gate-level failures.
     - moderate
     - Own row logic_gate_level on flow.gate_failures, max 0. The flow bench fails only when the
       gate-level bench stops without a count.
     - logic_gate_level
   * - M3
     - The kit has no sg13g2_stdcell Liberty at 1.08 V and -40 C, so the specification's slow and
       cold logic corner cannot be timed. The kit's slow library is at 125 C.
     - minor
     - None in the project. The slow corner is timed at 1.08 V and 125 C, where the clocked paths
       keep 52 ns of setup slack on the 100 ns period; listed in signoff/pending.
     - logic_slack_slow; signoff/pending flow-cold-slow
   * - M4
     - The stock ihp-sg13g2 platform's track pitches are swapped against the tech LEF (Metal1 at
       0.42 um, Metal2 at 0.48 um).
     - minor
     - flow/make_tracks.tcl sets the tracks from the LEF's pitches.
     - logic_route
   * - M5
     - The CDS range of 0.759 V is the largest level that the cds_lin bench applies, with every
       level within 0.23% of the first gain, so the figure is a lower bound and not the 2% edge.
     - minor
     - Said in the README and the datasheet. The model's linearity record in 1 mV steps finds the
       edge at each corner.
     - cds_range; doc/model_records.md
   * - M6
     - Clean-clone CI runs took 145.4 and 163.3 CPU-minutes against the budget of 150. The channel
       bench's clock ran from 1 us before the reset release to the end of the run, each edge about
       30 time points, and each run read twice only to set pd up.
     - serious
     - The clock stops 4 us after the release (the cal_time limit), a ripple of 0 adds no edges,
       and a power-up reset of the row leaves one set-up read. The logic's bench runs once, in
       signoff. The clean-clone run of 92c02ce took 114.9 CPU-minutes and 30.6 minutes on 8 cores.
     - CPU time printed by .ci/run; function_corners, residual_offset, calibration_under_ripple,
       dark_after_bright, model_gain
   * - M7
     - In ``make ripple-phases``, the dark read after a full-scale read under ripple at ss and
       ripple_delay 0 stopped with 'timestep too small' at 16.4 us, where the ripple's edge meets
       the next row's select edge on the same 100 ns grid.
     - minor
     - The channel bench selects the row only as many times as it reads, so no select edge falls
       in the run's last moments. The same combination, rerun alone with the drawn channel, read
       0.17 mV after the full-scale read (``signoff sim``, ss, ripple_delay 0, reads 4).
     - make ripple-phases
   * - 18
     - The swap cancelled the comparator's kick only with VREF through about 1 kohm. With 10 ohm of
       source the channel's residual over the eight seeds reached 3.17 mV at ff.
     - serious
     - The reference input comes through 1.4 kohm of rsil into its own 5 pF inside petal_channel,
       and the pin keeps 5 pF. VREF's source is a bench parameter, 1 kohm by default, where the
       channel read the most over the eight seeds. The two ends now differ by less than 0.2 mV.
     - residual_offset and function_corners at 1 kohm, residual_vref_10, cmp_swap_residual (seeds,
       1 kohm), cmp_swap_residual_10, cmp_swap_residual_shared, make reference-range
   * - 19
     - Six of the nine blocks and the kit's buffers were schematic in every bench, so signoff
       labelled every row of petal.toml schematic, and the buffer behind the settling row was not
       drawn.
     - serious
     - Every block drawn, one Magic script and one configuration of kind analog each; the kit's
       buffers from the kit's layout. The rows of petal.toml read configured.
     - signoff/petal_*.toml (DRC, LVS, one row each); the netlist column of spec/values.csv
   * - 20
     - doc/crossings.md was older than the comparator's present layout and showed 0.314 and 0.316 mV
       of swap residual at two crossings.
     - moderate
     - Regenerated on the drawn channel, with a row of its own on the swap's residual at the
       crossings. Every row holds there; the swap leaves 0.19 mV at most.
     - make crossings (doc/crossings.md)
   * - 21
     - The datasheet gave a full-scale pd drop of 0.95 V where the model bench measured 0.90 V.
     - minor
     - doc/datasheet.py writes the sentence from the model bench's pd_drop_v at each corner of the
       run.
     - tests/test_plots.py (full-scale drop tests); make datasheet
   * - 22
     - The channel carried no wire load between its blocks but the column's 2 pF, while the block
       decks had 5 to 20 fF on hold, trim_a, trim_b and out.
     - moderate
     - Wire loads of every top-level net from the drawn macro's extraction, less the blocks' own,
       in ip/petal_channel.spice (make wire-loads); couplings to switching lines stay couplings.
     - channel bench in signoff/petal.toml; the macro's own row, channel_resid_drawn
   * - 23
     - The loop and settle benches ran at code 32 only, where both folding branches carry the same
       current.
     - moderate
     - Both run at codes 0, 32 and 63 and print each code's figure; pm_deg and t_settle_ns are the
       worst of the three. The loop gain falls from 80 to 56 dB at the ends, and the phase margin
       and settling barely move.
     - buffer_stability, settling; tests/test_settle.py (worst code in both orders)
   * - 24
     - The model's mismatch draws varied the comparator's offsets, the buffer's offset and the trim
       step's scale only: no DAC steps code by code and no coupling of hold to the trim bits.
     - moderate
     - Each draw takes six bit weights from the seeded DAC runs' fitted weights; hold_trim, hold's
       step for each bit with the sample open, comes from a whole-channel deck of the model bench
       (240 uV for bit 5 at tt, about 0.5% of the bit at OUT) and kicks hold in the model's CDS. The
       model's comparator deck has the reference filter and strobes every 200 ns.
     - make model-records (doc/model_records.md); tests/test_model.py, tests/test_meas_model_params.py
   * - 25
     - Four decks included the kit's standard-cell netlist by a path of this machine.
     - minor
     - The decks take sg13g2_buf_1 from signoff, which extracts it from the kit's layout, and the
       layout pictures need PDK_ROOT.
     - every bench through a kit buffer
   * - 26
     - The logic's slow and cold corner (ss, 1.08 V, -40 C) stood in signoff/pending for want of a
       Liberty, with no check of the project's own beside it.
     - moderate
     - The flow bench runs the routed petal_cal as the kit's transistor netlists with its routed
       wire capacitance at that corner, at a 95 ns clock with the SDC's input arrivals, against
       the RTL on the same pattern. 0 mismatches over 66 edges, latest output edge 7.48 ns.
     - logic_cold_slow, logic_cold_slow_output; tests/test_gate_spice.py,
       tests/test_cold_logic.py
   * - 27
     - The settle, noise, trim and loop decks reached their operating point through ngspice's
       transient fallback, and the bias has a zero-current state.
     - moderate
     - Nodesets at the bias's design values (benches/bias_nodeset.inc), and each deck prints the
       bias's supply current at its operating point. The model bench fails a run that logs a
       transient operating point.
     - bias_runs_loop, bias_runs_settle, bias_runs_trim, bias_runs_noise;
       tests/test_meas_model_bench.py
   * - E1
     - The drawn buffer cut the trim reach at ss from 42.9 to 40.1 mV against 40 mV. Its pair's
       common centroid splits each device into two narrower fingers, which raise gm by 6.5%, and its
       tail and folding sources had fingers of another width than the bias units they copy.
     - serious
     - Pair at two fingers and L 0.55 um in the schematic and the drawing; tail and folding
       sources in the units' finger width.
     - trim_range, trim_reach_drawn
   * - E2
     - cmp_os strobed every 100 ns, while petal_cal strobes on every other cycle. With a second
       comparator on a 1 kohm VREF line the swap then seemed to leave 0.76 mV.
     - moderate
     - The bench's clock follows petal_cal's cmpclk, 100 ns high and 100 ns low.
     - cmp_swap_residual_shared
   * - E3
     - With a 1 kohm filter the swap left 0.34 mV at ss with fast passives, because the filter
       recovers from the kick faster than the buffer on out.
     - moderate
     - 1.4 kohm in the filter, 7 ns with 5 pF, near the buffer's 10 ns.
     - make crossings (cmp_swap_residual_crossings), cmp_swap_residual_10
   * - E4
     - Magic's netlists, with every finger and resistor segment a device, doubled the channel
       bench's time and would have taken CI over its budget.
     - serious
     - Benches simulate Magic's netlist with parallel fingers and series segments merged and every
       capacitor kept (layout/merge_extracted.py), which signoff's LVS checks against the schematic.
     - tests/test_merge_extracted.py; CPU time printed by .ci/run
   * - T1
     - The pixel's pd pin ran 2 um from both row lines for 120 um to the top edge, which coupled 2 to
       3 fF into pd. With the wire loads in the schematic, the calibration under 100 mV of vdda
       ripple left 3.8 to 3.9 mV at tt, ss and ff.
     - serious
     - Pixel right under the top edge, row lines 6 um and more from pd (0.06 and 0.07 fF).
     - calibration_under_ripple
   * - T2
     - The comparator's vss reached the macro's vss only through the substrate, which Magic's
       extraction joins into one node, so netgen matched.
     - serious
     - The stub to the supply trunk continues the vss line at its own height.
     - petal_channel lvs (signoff's check of hidden opens)
   * - T3
     - The reference filter's five straight segments, merged into the kit's bent form, read 4% long
       against the schematic's 200 um.
     - moderate
     - The merge keeps the macro's chains of fewer than six segments as drawn.
     - petal_channel pex; tests/test_merge_extracted.py
   * - T4
     - LVS refuses ideal elements, so neither the column's 2 pF nor any wire-load estimate could stay
       in the schematic that the macro is compared with.
     - moderate
     - col is a pin, with the array's 2 pF in the benches; wire loads are petal_wire instances,
       empty for LVS.
     - petal_channel lvs; channel bench
   * - P3
     - Nominal pair runs prove nothing about the halves, since a and b are then one netlist under
       one stimulus, and pair runs at every corner would take CI over its CPU budget.
     - serious
     - CI runs the pair at ss with two mismatch seeds at each end of VREF's source and once with b
       released late, five runs and about 17.5 CPU-minutes; every corner with eight seeds is
       `make pair-records`.
     - pair_residual, pair_dark_difference, pair_cross, pair_cal_time; doc/pair_records.md
   * - P5
     - A release near a clock edge can start b a cycle after a, so a's strobes fall on b's trim
       switching.
     - moderate
     - The pair bench's harness releases b one flop late when late = 1; petal_pair_cal keeps one
       reset.
     - pair_late_residual, pair_late_dark_difference, pair_late_cross, pair_late_cal_time;
       tests/test_logic.py
   * - P6
     - The pair's codes named trim_a and trim_b would clash with the buffer's folding nodes.
     - minor
     - code_a and code_b in petal_pair_cal and petal_pair.
     - rtl/petal_pair_cal.sv, ip/petal_pair.spice
   * - S1
     - b's dark read right after a's full-scale read sat up to 0.63 mV above its first dark read
       with VREF through 1 kohm (tt, ss and ff, eight seeds; under 0.035 mV with 10 ohm), over the
       0.5 mV left for hold coupling. At tt, 0.37 of 0.52 mV is a's doing, through b's pd reset
       level.
     - moderate
     - None yet. The path is not confirmed (b's vrst, made from VREF, is the likely one); the bench
       prints the move as cross_after_mv, which no row judges.
     - pair bench's cross_after_mv; doc/pair_records.md
   * - S2
     - cross_mv takes b's read during a's full-scale read against b's first dark read, whose signal
       level the set-up read's reset left 0.34 mV above every later reset's (tt, VREF through
       1 kohm, a dark), so that read sits about 0.2 mV under later ones. It hid a's -0.19 mV at tt.
     - moderate
     - None yet, and the cause is not found. A second set-up read would show whether it is the
       set-up read, at about a tenth more time a run.
     - pair_cross
   * - S3
     - In the model's record of 1,000 pairs of mismatch draws a corner, one pair at tt read its halves'
       dark levels 3.07 mV apart (worst 2.68 mV at ss and 2.49 mV at ff), over the pair rows' 3 mV,
       while each half was within 3 mV. Opposite residuals of the two halves add.
     - moderate
     - None yet. It stays in signoff/pending (pair-dark-difference-model). A finer last trim step, or
       a common reference level for both halves' calibration, would narrow it.
     - make model-records (doc/model_records.md)
   * - U1
     - The first read after a reset outside the read sequence (power-up, shutter, row deselected)
       fails the 3 mV residual.
     - minor
     - Datasheet and README call it a set-up read, to be discarded.
     - none (benches skip that read)
   * - U2
     - a's pd still falling as its clamp opens pulls VREF down through 1 kohm, so b's dark read
       fails 3 mV.
     - moderate
     - Documents give the pair figures for a still photodiode.
     - none (the pair bench's light stops early)
