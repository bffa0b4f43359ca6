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
       (doc/gain_budget.md). Low-threshold inverters, R_BB of 350 ohm, and a slice series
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
     - Not built yet: the model and the known-answer test of its parameter extraction.
   * - S3
     - With the baseband nodes held at 0 V the held currents follow the ideal law exactly, so
       the code-dependent loading must live in Y_A, not in the current.
     - Model wrong away from code 0
     - Y_A(m) = Y_s + Y_c (a^2 + b^2)/256, from probes at codes 0 and 2.
     - Not built yet: the model and its sixteen-code comparison.
   * - S4
     - A decoder bench that reads the model bench's parameter file finds none on a clean clone,
       because benches share no results, so the logic fault would be caught for the wrong
       reason.
     - Voids the logic fault
     - The model takes its parameter file by plusarg, and the decoder bench uses a typical
       file kept with its generator in the tests.
     - Not built yet: the decoder bench and the model's tests of bad parameter files.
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
