Design review
=============

The plan of the element was reviewed before any circuit was drawn, against the specification
alone, by working concrete cases through it by hand. Eight faults were shown, each with a
failing case. The table keeps each fault, how the design answers it, and the test or run that
covers it. Figures quoted here are from the schematic, in the runs that the README's results
table and the simulation budget note name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the tone above the LO, y = I + jQ turns at -10 MHz, so the planned +10 MHz term is
       empty (87 mV of I gave 0.12 mV), and flipping the sign instead doubles the amplitude
       and runs the phase backwards.
     - Blocks seven rows
     - Every bench puts the tone below the LO (10 MHz, or 25 MHz for S11). The measurement
       script takes the +10 MHz term of y(t) with t counted from the start of the run and wraps
       phases against code 0.
     - tests/measure.test: quadrature of known amplitude gives abs(Y) equal to the I amplitude
       and nothing at the image, +90 degrees a rotation step, swapped I and Q collapse the
       gain, a factor of 2 moves it by 6.02 dB. The conv and law benches.
   * - R2
     - The gain budget took all of G into R_BB. Matching makes R_out about 53 ohm, so only part
       of the current reaches the mixer, and slow_cold fell to 5.7 to 7.6 dB.
     - Blocks conv_gain
     - Budget from a nodal solution with R_out, r_o and the mixer's time-averaged load
       (doc/gain_budget.md). Low-threshold inverters, R_BB of 390 ohm, and a slice series
       resistance of about 0.8 kohm.
     - conv at slow_cold; the nodal budget, which is compared with the simulated gain at the
       three corners.
   * - R3
     - At R_s of 200 ohm a slice, Zin rises from 70 to 90 ohm at 45 degrees and the gain sits
       0.8 to 1.0 dB above the law before mismatch.
     - Blocks gain_law
     - Each slice carries a non-rotating series resistance of about 0.8 kohm, half of it a
       res_high_po ahead of the mixer and half the on-resistance of small mixer and rotator
       switches, so that it also drifts little with temperature and supply.
     - law at every corner and its 10 mismatch samples; sixteen at tt.
   * - R4
     - At fast_hot, the 45 degree code and 1.5 GHz, with 0.8 pF on the input node, S11 is -5.8
       to -7.3 dB for a 70 to 80 ohm Zin at code 0.
     - Blocks s11
     - Rf sized at that point (4.4 kohm a slice), and a 15 pF input coupling capacitor so that
       its series reactance stays under 7 ohm at 1.5 GHz.
     - s11 at fast_hot and 1.5 GHz, all 16 codes.
   * - R5
     - C_BB was sized from R_BB alone, but the node also sees the mixer's transformed source
       resistance, so the pole sat at 60 to 70 MHz and even the top trim word missed at
       slow_cold.
     - Blocks bandwidth
     - C_BB sized from R_eff = R_BB in parallel with about 4 (R_out + R_s/16), with the trim
       range 0.75 to 1.35 of the centre.
     - bandwidth at every corner, which prints trim_code and trim_clamped.
   * - R6
     - Readings of 30 MHz at word 0 and 45 MHz at word 15 give a negative slope and the
       procedure returned word 11 with no error. Equal readings divided by zero. Clamping hid
       the word that R5 needed.
     - Bad input accepted
     - The procedure rejects non-positive readings, equal words and a 1/f that does not rise
       with the word, and returns the clamped word with a clamped flag.
     - tests/trim.test: each bad input with its message, both orders of readings, clamping at
       both ends.
   * - R7
     - About 384 MOSFETs with 40 ps LO edges force picosecond steps, so the transient budget
       fits 200 CPU-minutes only at 35 CPU-seconds per 100 ns or less.
     - Threatens CI time
     - S11 tone 25 MHz below the LO, start-up at most 400 ns, and the rate measured and
       recorded. The first run measured 68 CPU-seconds per 100 ns on the schematic, about
       twice the plan's. The windows were then cut to a measured step response: the tone
       figures fit DC and +-10 MHz by least squares over 50 ns after 25 ns of settling, S11
       fits 20 ns after 15 ns, and start-up runs 100 ns, which halved the simulated time.
     - doc/simulation_budget.md: the measured rate, the step count and the CI wall time.
   * - R8
     - The LO power counted only the mixer gates and 60 fF of wire, and the real load is 0.6 to
       0.7 pF a phase.
     - Power margin
     - 120 fF of LO line in the wire estimates, and the LO driver sized for sixteen switch
       gates, the line and its own load.
     - power at tt (conv bench).

Second review: layout, model, logic and budget
----------------------------------------------

The plan's later sections (benches, simulation budget, layout of the array, model, logic and
datasheet) were reviewed the same way, by reading and hand calculation, with the built
netlists at hand. Five faults were shown (S1 to S5), and three cases from a further reading of
the plan are kept with them (C1 to C3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The kit's MIM generator draws no side over 30 um and only warns when it clamps one, so
       the 35.2 um plates of Cin would be drawn as 10.9 pF against 15.0 pF in the schematic,
       far outside what LVS allows.
     - Blocks LVS of the array
     - Cin is nine plates of 28.71 um (15.0 pF) in the schematic, changed before drawing, with
       their met3 plates on rf_g.
     - LVS of temra_array; s11 at fast_hot and 1.5 GHz on the schematic with the nine plates
       and on the extracted array.
   * - S2
     - A model that takes Y = 2 I_N / (Y_A + Y_L) reads 6.02 dB high with the complex held
       current and 6.02 dB low with one node's real current.
     - Blocks model agreement
     - Y = I_y / (Y_A + Y_L) with I_y the +10 MHz term of the complex held current and Y_A from
       a quadrature probe on all four nodes.
     - tests/model_params.test: synthetic held currents into R_BB || C return the known gain
       within 0.01 dB, and a doubled or halved current shows up as 6.02 dB. model_agreement at
       every corner.
   * - S3
     - With the baseband nodes held at 0 V the held currents follow the ideal law exactly, so
       the code-dependent loading must live in Y_A, not in the current.
     - Model wrong away from code 0
     - Y_A(m) = Y_s + Y_c (a^2 + b^2)/256, from probes at codes 0 and 2.
     - make model-sixteen against the sixteen-code bench at tt, recorded in doc/model_sixteen.md.
   * - S4
     - A decoder bench that reads the model bench's parameter file finds none on a clean clone,
       because benches share no results, so the logic fault would be caught for the wrong
       reason.
     - Voids the logic fault
     - The model takes its parameter file by plusarg, and the decoder bench uses a typical
       file kept with its generator in the tests.
     - The decoder bench reads tests/cases/temra_model_tt.params, written by make
       typical-params. tests/model.test: a missing, short or garbled parameter file stops the
       model.
   * - S5
     - At the measured schematic rate the new items would take the run to 26 to 28 minutes of
       benches before extraction slows it, past the 30-minute aim once faults and LVS are
       added.
     - Misses the CI aim
     - The aim stays 30 minutes. Settling is cut to a measured step response, the tone figures
       use a least-squares estimate over a shorter window, and a longer measured time is
       written down as a missed aim.
     - doc/simulation_budget.md, with the CI wall time and CPU time of the sign-off run.
   * - C1
     - Bandwidth was measured at code 0 only, though the array's load on the baseband falls
       about 10% at 45 degrees, so 34 MHz at code 0 could be 30.7 MHz at code 2.
     - Hides a bandwidth miss
     - The bandwidth bench measures the chosen word at codes 0 and 2 and reports the value
       farther from 40 MHz.
     - bandwidth at every corner; tests/measure.test picks the farther value in both orders.
   * - C2
     - No configuration held the binding rows to the extracted array.
     - Rows judged on the schematic only
     - temra_array has its layout key in signoff/temra.toml, so every bench simulates it
       extracted, and signoff/temra_array.toml adds its DRC, LVS, extraction and own row.
     - The sign-off run of both configurations.
   * - C3
     - A Tian probe inside one slice's feedback loop leaves the other fifteen loops closed and
       reads (T/16)/(1 + 15T/16), so an unstable array can show ample margin.
     - Stability row can pass on an unstable array
     - The array brings out its gate bus (rf_g) and feedback bus (rf_fb) as separate pins,
       drawn apart along the row, and temra_core joins them. The stability bench puts its
       probe between the two pins, which breaks all sixteen loops at once.
     - stability at every corner, on the extracted array.

Points that held on the second reading: the rotation algebra and the factor 16 x 2/pi^2 of
the upconversion, an R_eff at DC of 180 ohm at tt, a drawn input node near 1 pF, a few fF more
on each slice RF node, at most 0.1 pF more on each LO line, about 1 ps of LO delay along each
half of the row, bandwidth at code 2 about 4% under code 0, sixteen distinct registers from
the nested rotation groups, known reset outputs with unknown inputs and no clock, and the
models configuration accepting the array's layout key.

Third review: the built element, and the plan for its wiring, modes and other drawn blocks
------------------------------------------------------------------------------------------

The built element (commit e1e7aac) was reviewed the same way by reading, hand calculation and
short Icarus runs, one reading each for the circuit and its benches, the layout and its
extraction, and the model with the logic. Two decoder faults (T5, T6) were shown by running
the project's own decoder bench on a mutant copy of the decoder, which passed both. The plan's
sections on the supply and wiring of the drawn array, the modes and the other drawn blocks were
then read once more (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The inverters' supply is 2 um (vdd) and 1 um (vss) of metal1 fed from one end of the
       457 um row. At tt vss carries about three times metal1's DC current density, and the far
       slice loses about 0.39 V of supply. The extraction carries no resistance, so no bench
       sees it.
     - Voids the extracted rows as a die would meet them
     - Straps on metal5 fed from both ends of the row, at most 5 mV of drop a rail at fast_hot,
       current density within the kit's limit at 125 C.
     - The wiring budgets of doc/layout.md, which `make layout` works out and fails on:
       15 um metal5 straps with a pin at each end and a pad of metal1 to metal4 on every
       source give 4.51 mV (vdd) and 4.75 mV (vss) from the pins to the worst slice at
       fast_hot, res high and 125 C, and 72% of the derated limit on the worst layer or cut
       (tests/wiring.test holds the calculation). Every row on the redrawn array: the sign-off run of c52e372 met all 27
       rows at every corner and mismatch sample (SIGNOFF PASS for both configurations).
       The same calculation holds the baseband buses, the slices' m_k and rf_m and the LO
       lines along the row, which it found over budget on the first redraw (a design note).
   * - T2
     - The feedback bus rf_fb (0.6 um of metal2, about 137 ohm hot) carries the input current
       from its one join with rf_g to the sixteen Rf, so the far slices lose about 13% of
       feedback current at fast_hot and S11 at 1.5 GHz moves from about -8.9 to -7.8 dB by hand.
     - Threatens S11
     - rf_fb at most 10 ohm end to end at 125 C, kept apart from rf_g inside the array.
     - rf_fb on 4 um of metal4, 8.12 ohm end to end at 125 C and res high, apart from rf_g
       (24 fF between them). The same calculation gives 141 ohm for the first drawing's bus.
       S11 on the redrawn array in the sign-off run of c52e372: -7.89 dB worst (fast_hot, 1.5 GHz),
       against -8.42 dB on the earlier drawing, which the wider buses' capacitance costs
       (a design note).
   * - T3
     - The gate bus rf_g is fed by Cin at one end, 4 ps of RC delay at the near slice and 28 ps
       (12 degrees at 1.2 GHz) at the far one.
     - Small phase and match error, unseen
     - At most 3 ps of RC delay between slices.
     - rf_g on 5 um of metal3, 2.50 ps of Elmore delay between the first and the last slice at
       125 C and res high, with 57.7 fF a slice (the largest gate load of the three corners,
       from layout/slice_load.sp). The first drawing's bus gives 53 ps under the same
       calculation.
   * - T4
     - The four LO lines run side by side, so neighbours switch in opposite directions at the
       same instant across about 25 fF (about 2 ps of Miller skew), and their pins sit inside
       the row where no driver can reach them.
     - LO skew, and an array that cannot be wired to a driver
     - Line order vss, lod_0, lod_2, vss, lod_1, lod_3, vss, and an exit to the array's edge of
       equal length for the four phases.
     - The redrawn array: the lines in that order, 0.8 um wide (about 122 fF each, equal
       within 1 fF, 3.5 to 5.2 fF between adjacent phases where there were 25 fF), 2.3 ps of
       RC delay between slices at most, and a metal4 exit to the bottom edge at the middle of
       the row, 52.6 um for every phase, checked by the wiring budgets. In the sign-off run of
       c52e372 the LO gap (row lo_gap) read 13.17, 22.80 and 5.58 ps at tt, slow_cold and
       fast_hot, the gain law 0.366 dB and the RMS phase error 1.66 deg at worst, and the
       image rejection 48.6 dB at worst, where the earlier lines gave 37.8 dB.
       The crossings run on the extracted array found the gap closing at ff, 1.98 V and
       -40 C, which is now the row lo_gap_fast_cold.
   * - T5
     - The decoder bench checked code 0's lines only after the first clock past reset, and the
       reset test counted only unknowns, so a copy that resets to all zeros passed both (failures
       0, unknowns 0).
     - The reset row could not fail on a wrong reset value
     - Both benches compare the lines with code 0's while reset is held and before the first
       clock, and reset is asserted once more mid-run at a non-zero code with the clock stopped.
     - The decoder bench (row decoder_bench) and the reset test (rows decoder_reset and
       decoder_reset_value, which counts known lines that are not code 0's).
       tests/decoder.test applies tests/cases/decoder/reset_all_zeros.patch to a copy, and the
       bench fails on it (74 failures and 32 mismatched lines, runner on commit 4e25234).
   * - T6
     - The bench's expected counts repeated the RTL's own table, so a copy with slices 7 and 14
       exchanged in the interleaved order passed, though the rotation groups' centroids moved
       from 7.4 and 7.5 to 8.8 and 8.4.
     - The order that protects the law against gradients was untested
     - The bench types its own slice order and checks each rotation group's count and centroid
       (within 0.25 of 7.5) at every code.
     - The decoder bench at every code. tests/decoder.test applies
       tests/cases/decoder/slices_7_14_exchanged.patch to a copy, and the bench fails on it (51
       failures, centroids 8.800 and 8.375, runner on commit 4e25234).
   * - T7
     - Only the model's gain at 10 MHz was compared with the transistors. Its bandwidth at tt
       read 58.5, 40.8 and 32.2 MHz at words 0, 8 and 15 against 55.9, 38.6 and 31.3 MHz from
       the bandwidth bench, 3 to 6% high.
     - Model wrong for the trim it exists to predict
     - The model bench's core run carries a 40 MHz tone as well, and both bandwidths at word 7
       are taken from the two tones by the bandwidth bench's method.
     - The model bench at every corner, row model_bandwidth_agreement (within 4%). Y_A is
       now probed at 20 and 40 MHz, because the array's susceptance is not a plain
       capacitance, and the model carries the capacitance whose one-pole fit at 10 and 40 MHz
       is the array's (+0.95, +1.15 and +2.13% at tt, slow_cold and fast_hot in the sign-off
       run of commit bedc5eb). tests/model_params.test: the core's gain and bandwidth
       from known two-tone data, the tones in either order.
   * - T8
     - The model's complex input is the conjugate of the usual envelope (the wanted tone lies
       below the LO), and nothing said so, so an array simulation fed the usual envelope would
       steer to the mirrored angle.
     - Wrong result for an integrator
     - The convention is stated in the model's source and in the datasheet.
     - tests/model.test: a tone below the LO entered as the conjugate envelope gives the
       gain at +10 MHz, and the usual envelope of the same tone lands on the image and leaves
       +10 MHz empty.
   * - T9
     - The model dropped a slice whose lines were unknown or not one-hot, so a decoder that was
       never reset gave a quiet zero.
     - Hides a logic fault
     - Unknown lines, or two lines high in one slice, stop the model with an error, and four
       low lines cut the slice off, adding neither current nor admittance.
     - tests/model.test: two lines high, an unknown line, a floating line, a decoder never
       reset and lines that break mid-run each stop the model; a slice with four lines low
       leaves the gain and admittance of 15 slices, and all slices off leave the load alone
       decaying to zero, while the mute split keeps every slice's admittance. The decoder
       bench drives the model only after reset, in every mode (zero in power-down, more than
       30 dB under code 0 in mute).
   * - T10
     - The noise bench kept the 50 ohm source and the reference at the corner's temperature, so
       slow_cold read high (6.94 dB) and fast_hot low (5.24 dB).
     - Wrong worst corner in a stretch figure
     - Source and reference at 290 K (ngspice's temp instance parameter), and the baseband
       part scaled by the circuit's temperature over 290 K.
     - noise at every corner (6.21 dB at slow_cold and 6.25 dB at fast_hot in the sign-off
       run of commit bedc5eb). tests/measure.test: the temperature scaling both ways, and a
       reference that does not read 290 K fails.
   * - T11
     - The flow's slow corner was ss_100C_1v60 alone, though the flops are slower cold, the
       derate was not checked in the final constraints, the flow's test reports did not say
       that they were hand-written, and the decoder runner trusted Icarus's exit status after a
       "sorry".
     - A row claimed more than was timed
     - The flow repairs and times the routed decoder at ss_100C_1v60, ss_n40C_1v60 and
       ff_n40C_1v95, and the run stops unless the final constraints hold the 5% derate. The
       report excerpts in the tests say that they are hand-written, and the decoder runner
       fails on a "sorry".
     - The flow bench (cold library worst: setup 4.712 ns, hold 1.336 ns, no violations).
       tests/flow.test: a missing cold corner fails, the worst is picked in either order, and
       a lost, eased, exchanged or split derate fails. tests/decoder.test: a "sorry" from the
       compiler or in a run's output fails.
   * - T12
     - Bandwidth is held at its trim word across supply and temperature, and its two extreme
       crossings (46.83 and 33.84 MHz on the schematic) leave 1.2 and 1.8 MHz of room and were
       never run on the extracted array.
     - May hide a miss of the bandwidth row
     - make crossings again on the extracted design after each change to the baseband, and a
       failing crossing kept as a row.
     - doc/crossings.md, section "On the extracted array": `make crossings` at 6c024b8 met
       the bandwidth row at every crossing (45.62 MHz at ff_high_cold, 34.61 MHz at
       ff_low_hot) and missed the LO gap at ff_high_cold, which was mended in the LO driver
       and kept as the row lo_gap_fast_cold. At ca1f89b every row was met at every crossing
       (45.70 MHz at ff_high_cold, 34.52 MHz at ss_low_hot, LO gap 7.29 ps).
   * - P1
     - The planned wake-up figure read the 10 MHz tone on the outputs (about 22 mV against a
       10 mV window), so it read 84 to 93 ns whatever the bias did, and the run ended at 100 ns,
       so it could never fail.
     - Wrong result
     - The tone's terms are fitted out before a node is judged, the run goes on 150 ns after en
       rises, and a known-answer test holds a slow settle under a tone.
     - The powerdown bench at every corner (row wake_up, 17.0 ns at worst in the sign-off run of commit 2c49532), and the
       measurement's known-answer cases in tests/measure_powerdown.test: a settle of tau 20 ns
       under a 22 mV tone reads tau ln 10 within 0.3 ns, steady tones read zero, and a node
       still moving at the end of the run fails.
   * - P2
     - A footer of about 95 um in every slice site is several fingers, which Magic extracts as
       separate devices, 15 to 29% more CPU a time point, taking CI to 98 to 128 of its 120
       minutes once the new benches are added.
     - Threatens CI time
     - The footer drawn with few devices (at most 10% more MOSFETs in the extracted array), one
       extracted conv run timed before new benches, crossings kept out of CI.
     - The footer is sixteen fingers of 200 um, so the extracted array grew from 396 to 412
       MOSFETs (4%). The conv bench at tt on the extracted array, timed before the new benches,
       took 7 055 and 7 251 time points and 25.1 and 25.8 CPU-seconds of transient for its two
       points, against 6 881 and 7 201 points and 24.8 and 25.9 s without the footer
       (doc/simulation_budget.md). The crossings stay out of CI.
   * - P3
     - Metal4 straps in the 26 um inverter band cannot hold 5 mV at fast_hot, which needs about
       15 um a rail at metal4's hot sheet resistance, and Cac's top plates use metal4.
     - Budget unreachable as planned
     - Straps on metal5, about 10 um each.
     - The wiring calculation, at the kit's res-high values, needed 15 um a strap (13 um gave
       5.3 to 5.6 mV with the pads). See T1.
   * - P4
     - The planned wiring table left out rf_fb (see T2).
     - Threatens S11
     - rf_fb in the table.
     - The wiring budgets of doc/layout.md hold rf_fb (see T2).
   * - P5
     - Mute makes a = b = 0, the extreme of the code-dependent loading, so the input match
       moves. A run of the s11 bench at fast_hot and 1.5 GHz on the extracted array, with a
       decoder copy that put the mute split on code 1, gave -7.83 dB in mute against -8.98 dB
       at code 0.
     - Wrong claim, under 1 dB of room to -7 dB
     - The claim is withdrawn, and mute's S11 is measured in a seventeenth window of the s11
       bench with its own row at -7 dB.
     - The s11 bench's seventeenth window, row mute_match, at every corner and frequency
       (-7.60 dB at worst, fast_hot and 1.5 GHz, in the sign-off run of commit 2c49532). Rf was lowered from 4.4 to 4.2 kohm for it (design notes).
   * - F1
     - At ss with low passives, 125 C and 1.62 V, trimmed element (word 12) gave 7.94 dB extracted.
     - Misses conv_gain
     - R_BB 350 to 390 ohm, capacitors scaled to keep the words.
     - Row conv_gain_slow_hot, 8.58 dB (sign-off run of 24c93ce).
