# Design notes

Each failure met while designing the element, with its cause and the fix. Figures are from
ngspice runs of the schematic (signoff sim, one bench at one corner) unless a note says
otherwise.

## Standard-threshold inverter dies at slow_cold

The first transconductor used nfet_01v8 and pfet_01v8. Self-biased at 1.62 V and -40 C on ss
models, VDD less both thresholds leaves about 0.2 V, and an operating-point sweep of one
inverter gave 0.10 mS where tt gave 1.07 mS, so the stage is in weak inversion there.

Fix: nfet_01v8_lvt at 0.15 um and pfet_01v8_lvt at its 0.35 um minimum. The same sweep then
gives 63% of the tt transconductance at slow_cold and 106% at fast_hot.

## Conversion gain short at slow_cold

With 7.2/14.4 um inverters, 1 um mixer and 2 um rotator switches and 4.8 kohm feedback
resistors, the element gave 11.5 dB at tt but 7.78 dB at slow_cold, under the 8 dB row. The
nodal model of the gain budget note put the shortfall on the transconductance, which keeps only
63 to 68% of its tt value there, and on the switches' series resistance.

Fix: inverters of 8/16 um (11% more G) and switches 1.5 times wider, which brings the slice's
series resistance from about 1.2 to 0.8 kohm, inside the 0.6 to 1.3 kohm that holds the gain
law. That gave 9.73 dB at slow_cold and 13.2 dB at tt, with the law at fast_hot moving from
0.25 to 0.37 dB.

## S11 at fast_hot after the gain fix

The same change took S11 at fast_hot, 1.5 GHz and the 45 degree codes from -8.63 to -7.71 dB.
The input's parallel resistance rose from 79 to 84 ohm, because a lower mixer load gives less
Miller reduction of Rf, and its capacitance from 0.69 to 0.80 pF.

Fix: Rf from 4.8 to 4.4 kohm a slice and the input coupling capacitor from 10 to 15 pF, whose
series reactance at 1.5 GHz falls from 10.6 to 7.1 ohm. S11 there came back to -8.86 dB, and
the gain at slow_cold settled at 9.30 dB.

## LO driver load after the switch change

The LO driver was sized for 1 um mixer switches. With 1.5 um switches its block bench gives a
gap of at least 4.8 ps between adjacent phases above 0.45 V (was 5.9 ps), a 10-90% rise of
80 ps at slow_cold, and 5.0 mW at tt and 1.2 GHz.

## Decoder lines read all low at the operating point

d_cosim holds every output at 0 until the first time step, so at the operating point all 64
rotation lines were low and every slice's mixer had no DC path. The co-simulation wrapper sends
the lines that code 0 sets inverted, and the SPICE side inverts them back, so the operating
point shows code 0.

## A missing compiled decoder was silent

With the .vvp file missing, ngspice printed only warnings and the lines stayed at code 0, so a
code-0 bench would still have passed. A flip-flop in the SPICE harness samples an alive flag
from Icarus at the first clock edge and turns every line off if it is absent, which collapses
the gain. The trim-search script also treats 'Unable to open input file' and the co-simulator's
port-count warnings as errors.

## Co-simulated decoder pushed ahead of ngspice's time

The first sign-off run lost three of its nine S11 runs (slow_cold at 1.25 and 1.5 GHz,
fast_hot at 1.25 GHz) to 24 to 45 lines of 'Error: time reversal ... in Icarus Shim VPI!'.
d_cosim moves Icarus to the end of each analog step in which an input changes, and at the
clock edge that switches the rotation lines ngspice often rejects that step and asks for a
time a few picoseconds earlier (2 to 9 ps in these runs). Icarus cannot go back, and the shim
prints the error when the difference is more than one of its ticks, which were 1 ps.

A first fix drove the clock, reset and code bits from d_osc digital sources with fixed event
times. It did not help: the events were still handled inside steps that were later rejected,
and d_cosim driven straight from d_osc missed every edge, so the second sign-off run read the
gain law as 3.01 dB (every code gave code 0's output). It was taken out.

Fix: the co-simulation wrapper and the decoder run on 100 ps ticks, above the largest step of
any bench (50 ps), so a rejected step always stays within one tick of Icarus' time, which the
shim allows. Icarus can then lag ngspice by up to one tick, so d_cosim's output delay is
150 ps, which keeps the delay from the lagging tick positive.

## Icarus runs once per ngspice process

A deck with a second analysis found the co-simulation already finished. The out-of-band IIP3
bench was first written as two transients (gain, then two tones). It is now one transient with
a reference tone 10 MHz above the LO, which lands at -10 MHz in y, for the in-band gain. The
trim search runs a separate ngspice process for each word.

## XSPICE cuts trtol for the whole circuit

Any XSPICE device makes ngspice set trtol to 1 for every device, which doubled the time points
in a trial. The configuration sets xtrtol=7 in the start-up file. Without the decoder the conv
bench gives 11.470 dB against 11.469 dB with it at trtol 7.

## Looser tolerances bias the gain

abstol=1e-9, vntol=1e-4 and chgtol=1e-12 cut the time points by 46% but raised the conversion
gain by 0.13 dB against the defaults (11.601 against 11.469 dB; reltol 1e-4 gave 11.454 dB).
The defaults are kept.

## LO pulses overlap at the switch threshold

Exactly 25% pulses with 40 ps edges overlap by about 20 ps above 0.45 V, where the 0 V biased
switches start to conduct. The LO driver's first stage is skewed (weak nfet, strong pfet), so
each output stays above 0.45 V for 23 to 24% of the period with a gap of at least 6 ps between
phases at every corner. The cost is a high time of 19 to 22% at VDD/2.

## Bandwidth measured at code 0 only

The bandwidth bench measured the trimmed word at code 0 alone, but the array's own load on
the baseband nodes is smallest at 45 degrees (code 2), so the pole is lowest there. The two
readings at 27 C and the trim search stay at code 0. The run at the corner now steps code 0
then code 2 in one transient (code_step=2 in element.inc counts the code by two), and bw_mhz
is the code farther from 40 MHz. Bandwidth bench of commit f28c3f4, schematic:

| corner | trim word | code 0 | code 2 | bw_mhz |
|---|---|---|---|---|
| tt | 7 | 40.37 MHz | 38.77 MHz | 38.77 MHz |
| slow_cold | 12 | 42.98 MHz | 41.18 MHz | 42.98 MHz |
| fast_hot | 5 | 34.32 MHz | 33.31 MHz | 33.31 MHz |

Code 2 sits 3 to 4% below code 0. At fast_hot that leaves 33.31 MHz against the 32 MHz limit
of the specification, the smallest margin of the row, before the extracted array adds its own
capacitance.

## Noise estimate counted only the RF path

The first noise bench was a .noise run with the LO held in phase 0, which sees the RF path and
loads the baseband nodes with their capacitors, so R_BB's noise at 10 MHz and the array's own
baseband output were not in it (3.85 dB at tt). The bench now adds a baseband part, taken from
a transient in the same deck with the LO running and the code lines static:

- The conversion gain G comes from the +10 MHz term of y, as in conv.
- The wanted-mode admittance g + jb of the baseband nodes comes from a probe current of 100 uA
  a node turning at +20 MHz in y (cos, sin, -cos and -sin on I+, Q+, I- and Q-), and is moved
  to 10 MHz as a parallel R and C.
- The thermal noise of that conductance, 4kT Re(Z) on each node at 10 MHz, is referred to the
  source through G, which makes it 4 Re(Z) / (50 G^2) of the source's own noise.

Noise bench of commit f28c3f4, schematic:

| corner | nf_rf_db | Re(Z) at 10 MHz | gain | baseband part | nf_db |
|---|---|---|---|---|---|
| tt | 3.85 dB | 189 ohm | 12.78 dB | 0.80 of the source | 5.08 dB |
| slow_cold | 5.21 dB | 185 ohm | 9.28 dB | 1.75 of the source | 7.05 dB |
| fast_hot | 3.86 dB | 202 ohm | 13.35 dB | 0.75 of the source | 5.02 dB |

The baseband part adds 1.2 to 1.8 dB, most at slow_cold, where the gain is lowest. Every part
of the conductance is counted as thermal noise at the node: R_BB, the switches and the array's
own output. R_BB alone, at its nominal 350 ohm, would give about 4kT times 109 ohm of the
189 ohm at tt. The rest overlaps the RF part, which already holds the switches and the
transconductor at the signal's own sideband, so the baseband part is an upper estimate, the
safe side for a row with a maximum.

The estimate still leaves out noise folded from the sidebands of the LO's odd harmonics (3, 5
and 7 times the LO, 10 MHz off), which the 25% mixer brings down with weights of about 1/9,
1/25 and 1/49, the 25% duty and the edges of the switches in the RF part, and the LO driver's
own noise.

## Bandwidth bench held 1.8 V at every corner

The bench's defaults set vdd = 1.8 after the corner's header, and the deck that the trim
search writes for the held word set nothing after them, so the run at the corner was simulated
at 1.8 V whatever the corner's supply (v(vdd) read 1.800 V at ss, 1.62 V and -40 C). The sweep
of the crossed corners found it. The deck for the held word now ends with the corner's own
temperature and supply, as the readings end with 27 C and 1.8 V, and a run whose v(vdd) is
not the intended supply fails. On the schematic of commit a0f50d9 this moved slow_cold from
43.0 to 39.2 MHz and fast_hot from 34.4 to 36.1 MHz at code 0.

## Bandwidth under its floor when fast, hot and on a low supply

The crossed corners run at ff, 1.62 V and 125 C gave 32.45 MHz at code 0 and 31.44 MHz at
code 2 (schematic, commit 9fdfe05), under the 32 MHz floor. On the extracted array the same
process and temperature at 1.62 V, with res and cap high, gave 31.92 MHz at code 2. The array
supplies about half of each baseband node's conductance, through the slice's series
resistance R_s, which was all switch channel (a 530 ohm mixer switch and a 260 ohm rotator
switch). An operating-point run at ff put R_s at 700 ohm at 27 C and 1.8 V, 1003 ohm at
125 C and 1.62 V, and 523 ohm at -40 C and 1.98 V. With the trim word held from 27 C the pole
then spans 0.80 to 1.20 of its trimmed value at ff, a ratio of 1.50, which is exactly the
ratio of the 32 to 48 MHz window and leaves nothing for the trim's step or for code 2. No
choice of trim target can mend that.

Fix: half of R_s is now poly. A 400 ohm res_high_po (w = 2.85 um, l = 2.25 um) sits between
Cac and the mixer, the mixer switches are 3 um (265 ohm) and the rotator switches 6 um
(130 ohm), so R_s stays near 0.8 kohm for the gain law while its drift over temperature and
supply is about halved. The heavier mixer gates cut the gap between adjacent LO phases at
0.45 V to 2.7 ps at ff, so the LO driver's weak first-stage nfet went from 4.5 to 4.2 um,
which gives 5.3 ps at ff, 9.2 ps at tt and 12.6 ps at ss with the phases above 0.45 V for 23.5
to 24.4% of the period (a scratch deck of the driver with sixteen 3 um gates and 105 fF a
line). On the schematic of commit 240b27d the crossings then give 33.76 MHz at ff, 1.62 V and
125 C (code 2) and 46.83 MHz at ff, 1.98 V and -40 C (code 0), a ratio of 1.39. The other rows
moved little or for the better: conv at tt 13.15 dB and 20.03 mW, law at fast_hot 0.369 dB
and 1.40 degrees, S11 at fast_hot and 1.5 GHz -8.97 dB. The low-supply case is kept as the
project's row bandwidth_hot_low_supply (fast_hot's process and temperature at 1.62 V).

## Model block run read the LO current as admittance

The first model block run fitted the +20 MHz probe straight to the currents in the sources
that hold the four baseband nodes. Those currents carry the mixers' switching current at the
LO and its harmonics, which is far larger than the probe's response, and the fit took part of
it as the probe. At tt Y_A(0) came out at -0.49 mS, a negative conductance, and the model's
gain missed the core's by 5.9 dB.

Fix: the held currents are averaged over three LO periods (2.5 ns at 1.2 GHz) before the fit,
which removes the LO and its harmonics and keeps the baseband terms. The probe was also raised
from 4 mV to 20 mV in the wanted mode (10 mV a node), because at 4 mV Y_A still moved by about
10% when the 50 ns window was shifted by a few ns, and at 20 mV it moves by about 2%. The
probe is still below the nodes' own swing in the core. At slow_cold a shift of the window by
up to 5 ns moves Y_A by up to about 4.5% and |I_y| by about 2%, worth about 0.15 dB of model
gain, so a longer window is the remedy if the agreement margin ever shrinks. After the fix the
agreement is 0.047 dB at tt, 0.064 dB at slow_cold and 0.027 dB at fast_hot with the array
extracted (one run a corner of `signoff sim signoff/temra.toml model`, and the same in the
sign-off run of commit 6a46232). The block run gives Y_A(0) = 2.28 mS at tt
against the 2.69 mS that the design review estimated by hand, and 2.08 mS at code 2.

## A failing crossings test passed CI

tests/crossings.test ended with tcltest's cleanupTests alone, which prints the count of
failures and exits with 0, so a failing case would not have stopped `make unit`. The other
test files already exited 1 on a failure. Its ending is now the same as theirs. The cases
passed before and after the change.

## Icarus exits with 0 after a "sorry"

Icarus prints "sorry" and exits with 0 when it leaves out a construct it does not support,
and still writes its output. The decoder's build in the Makefile trusted the exit status
alone. It now also searches the compiler's output and fails on "sorry", as the model's run
script already did.

## Bench plumbing

- The law deck first wrote no v(vdd) column, which the measurement script needs to read the
  code bits. The post step stopped with an error, as it must.
- The start-up deck first sampled at 50 ps, which does not divide the 833 ps LO period; the
  running mean needs a whole number of samples a period, so it now samples at 41.67 ps.
- The trim search first ran ngspice from the project root, so the decoder's relative link and
  the data file were in the wrong folder. It now runs ngspice in its run folder.
- ngspice names the spectrum plot of a second .noise run noise2, not noise3 (a single-point
  run makes no integrated plot).
- With the decoder clock at 10 ns, a code step on a 75 ns mark waited up to 6 ns for its clock
  edge, so every other code would have had 6 ns less to settle. The clock now runs at 5 ns,
  and every step on a 5 ns mark is registered 1 ns after it is applied.
- The noise deck holds its LO in phase 0 for the .noise runs and runs it for the transient.
  Phase 0's source starts high and falls at a quarter period, so the operating point is phase
  0 with no alterparam between the analyses.

## Decoder bench fed the model unknown lines for 5 ns

The decoder bench gave rst_n its low value where the signal was declared. Icarus makes no
edge of that initial value, so the asynchronous reset never fired, and the 64 lines stayed
unknown until the first clock at 5 ns (printed at 1 ns: every line x). The model then counted
no slices for those steps, which hid the fault. The bench now starts rst_n unknown and drives
it low at 10 ps, before the model's first step at 100 ps, and it checks code 0's lines while
reset is held and before the first clock edge.

## Reset and slice order untested by the decoder bench

A copy of the decoder that resets every line to zero, and one with slices 7 and 14
exchanged in the interleaved order, both passed the decoder bench and its reset test, because
the bench checked the lines only after the first clock and took its expected counts from the
same table as the RTL. The bench now types its own order (3 12 6 9 7 8 0 15 4 5 14 1 2 10 11
13), checks each rotation group's count and centroid at every code, and compares the lines
with code 0's while reset is held, before the first clock and at a reset asserted mid-run with
the clock stopped. Both copies are kept as patches in tests/cases/decoder/, and
tests/decoder.test requires the bench to fail on each.

## Flow timed hot only at the slow process

The flow's slow corner was ss_100C_1v60, but the flip-flops are slower cold (dfrtp_1 clock to
output 0.604 ns at ss_n40C_1v60 against 0.580 ns). The flow now repairs and times
ss_n40C_1v60 too, and the cold library gives the worst setup (4.712 ns) and hold (1.336 ns, a
removal check) of the three in the sign-off run of bedc5eb. The timing session also stops unless the final constraints still
carry the 5% derate.

## Model bandwidth 3 to 6% above the core's

The model bench compared only the gain at 10 MHz, and the model's bandwidth at trim word 7
read 4.1, 6.1 and 5.3% above the core's at tt, slow_cold and fast_hot once the core run carried
the bandwidth bench's 40 MHz tone as well (model bench at commit 1e333e2). The cause is the
array's susceptance, which is not a plain capacitance. Probed at several frequencies at tt,
Im(Y_A) / (2 pi f) read -0.64 pF at 10 MHz, 0.24 pF at 20 MHz and 0.86 pF at 40 MHz, so it
follows B_0 + 2 pi f C_A with B_0 near -0.16 mS, while I_y stays flat within 0.003 dB from 10
to 40 MHz. A probe at 20 MHz alone gave the model too little capacitance.

The first mend probed Y_A at 20 and 40 MHz over the same 50 ns windows, and made slow_cold
worse (+9.7%), because small terms at other multiples of 10 MHz leak into a fit that short: Y_A
moved by up to 10% and I_y by 0.3 dB as the window slid. With 100 ns windows at each code the
model carries C_A + B_0 / (2 pi 50 MHz), the capacitance whose one-pole fit at 10 and 40 MHz
matches the array's to first order, and reads +0.95, +1.15 and +2.13% (commits 8221ae8 at tt
and 3416adc at the other two). The held run grew from 151 to 251 ns a corner.

The second tone itself moves the core's gain by -0.015 dB at tt and fast_hot and +0.008 dB at
slow_cold. It is not leakage in the fit, which is exact on synthetic two-tone data. A copy of
the tt run with the second tone at half its level moved the gain by only -0.004 dB, so the
shift goes with the square of that tone's level, as the circuit's own desensitisation would.

## Resistor instance temperature in ngspice's noise

To hold the noise bench's 50 ohm source and reference at 290 K at every corner, we gave them
the resistor's temp instance parameter. In ngspice 45 a resistor with temp=T makes its thermal
noise at T plus TNOM (27 C by default), whatever the circuit's temperature: temp=16.85 read
317.0 K, and temp=-10.15 read exactly 290.0 K at .temp -40, 27 and 125 (a lone 50 ohm resistor
in .noise, and `.options tnom=50` moved it to 313 K). The bench therefore sets temp=-10.15, and
the script checks the reference's open-circuit noise against 290 K and fails if it differs by
more than 0.5%. A dtemp written as an expression in temper gave meaningless densities.

## LO gap read from the simulator's time points

The conv deck linearises its outputs at 50 ps before writing them, which would blur LO edges of
tens of picoseconds, so the four lod lines are written at the simulator's own time points and
the crossings of 0.45 V are interpolated between them. Those points are 17 to 24 ps apart near
the edges and still read the gap low: a 30 ns conv run at tt with a 2 ps maximum step gave
10.4 ps where the normal points give 6 to 7 ps, at five times the time points a nanosecond
(array extracted, runs on the code merged in 3e0cf78). The sign-off run of bedc5eb reads
7.1, 11.0 and 2.2 ps at tt, slow_cold and fast_hot. The low
reading errs on the safe side of a minimum, so the step was left as it is.

## Supply straps sized at typical resistance

The first metal5 straps were 13 um wide, sized by hand with Magic's 29 mohm a square and the
metals' temperature coefficient, which put the worst slice 4.2 mV from the pins at 125 C. The
fast_hot corner takes the kit's res-high values, though (rm5 = 33.6 mohm, rcvia = 11.85 ohm),
and the wiring calculation on those gave 4.86 mV on the strap and 5.3 to 5.6 mV with the
pads, over the 5 mV budget. The vss pad, 1.3 um wide beside the gate riser, also sat at 100%
of metal1's derated limit.

Fix: straps of 15 um and pads of 1.8 um, which give 4.51 mV (vdd) and 4.75 mV (vss) from the
pins and 72% of the limit at the worst layer (`make wiring`).

## Input capacitance of the redrawn array

The first redraw to the wiring budgets put the RF buses above the straps, so that no metal5
lies over them, and each inverter reached rf_g by two metal1 risers of about 16 um and each Rf
reached rf_fb by a metal2 riser of about 19 um. The extraction put 366 fF on the input node
(rf_g and rf_fb to vss and vdd) against 207 fF in the first drawing, and the s11 bench at
fast_hot (13 um straps, same buses) gave -7.68 dB at 1.5 GHz against -8.42 dB. Mute is
expected to cost about 1.2 dB more at that corner, so every fF counts.

Fix: the two gates of each inverter are joined over the devices and share one riser away from
the vss pad (-34 fF), Rf stands with its head under rf_fb so its long riser is on out (-31 fF),
and Cin sits 1 um lower so the vdd strap clears its top plates (-6 fF to rf_in). That leaves
343 fF, and the s11 bench at fast_hot gave -7.77 dB at 1.5 GHz (`signoff sim signoff/temra.toml
s11 --corner fast_hot --samples 0`, array extracted). Cin on cap_mim_m3_2, whose metal4
bottom plate has two thirds of metal3's area capacitance (about -37 fF by hand), was tried
and dropped: the generator draws that plate with 32.2 um of metal4 and a metal5 contact to the
bottom plate for a 28.71 um plate, so the nine plates no longer abut, and DRC failed on plate
spacing, via4 spacing and metal5 spacing.

## LO phases overlapping at a fast, cold, high-supply crossing

The crossings run on the extracted array (`make crossings` at 6c024b8) read an LO gap of
-0.33 ps at ff, 1.98 V and -40 C, so adjacent phases conducted together for a moment there.
The driver's first stage is skewed to narrow each pulse, but at that crossing its 4.2 um nfet
pulls the middle node down fast enough to undo most of the skew, and the LO lines of the new
order carry about 108 fF each where the old lines carried 80 to 87 fF.

Fix: a 3.8 um first-stage nfet, which gives 7.84 ps at that crossing, 20.71 ps at slow_cold
and 6.45 ps at fast_hot, for about 0.15 dB of gain (conv bench, array extracted). The
crossing is kept as the row lo_gap_fast_cold.

## Crossings table refused a row at its own point

The table step of `make crossings` stopped on the bandwidth logs with "a second figure line",
because the row bandwidth_hot_low_supply, added after the first sweep, makes signoff print a
second line at vdd=1.62. The script took any second line for a corrupt log. It now keeps a
second line with more settings as the row's own point, tabulates that row on its own line,
and still fails on a second line of another bench, corner or the same point.

## KLU refuses .noise

ngspice 45 uses Sparse 1.3 unless a deck sets `.options klu`, and KLU cut the transient benches'
CPU by 16 to 21% at tt with the same time points (Simulation budget, Options tried). With the
same option in a copy of the noise bench, its run at tt (`signoff sim` on a copy of the
configuration, commit 3f0104b, array extracted) stopped at the first .noise analysis with
"Error: Noise simulation is not (yet) supported with 'option KLU'" and gave no figure. The
option is therefore set in benches/element.inc and in the model's block run, which the noise
bench does not read, and never in the [spice] init, which every deck reads.

## LO sources without breakpoints read the LO gap low

Behavioural LO sources with tanh edges put no breakpoint on the LO edges and cut the conv
bench's time points at tt from 7 559 to 5 051. With no breakpoints, the simulator's points on
the edges at the array fall further apart, and the gap between phases read 0.61 ps where the
same sources gave 9.12 ps at reltol=1e-4 (7.12 and 9.88 ps with the pulse sources, conv at tt,
commit 3f0104b with the sources changed in a copy, array extracted). The sources were not run at
fast_hot, where the pulses leave 2.2 ps above the row's minimum of 0 ps. The law bench's gains
also moved further from their reltol=1e-4 values than with the pulses, so the pulse sources
stay.

## Signal wires with no budget

The first wiring budgets covered the supply, rf_fb, rf_g and the LO exits only. Worked out the
same way, the baseband buses (0.8 um of metal2 along the row) came to about 100 ohm when hot,
in series between the slices and the 350 ohm R_BB, and the LO lines along the row (0.5 um of
metal2 fed at the middle) to 3.3 to 3.7 ps of RC delay between slices, against the 3 ps held
for rf_g. By hand, that delay puts the two rotation groups' mean LO arrival up to 0.9 ps apart
(0.5 degrees at 1.5 GHz) with the decoder's order, and no bench sees either, because the
extraction carries no resistance.

Fix: a 4 um metal5 strap under each baseband bus, joined in every slice by a via stack (7.9 ohm
from the farthest slice to the pin, budget 10 ohm), and LO lines of 0.8 um with the rows above
the LO group 1.2 um higher (2.1 to 2.3 ps). The m_k lines (7.6 ohm) and the rf_m strip (3.0
ohm) were put in the table too, each under 1% of a slice's series resistance. The heavier LO
lines (about 122 fF each, from 108 fF) raised the power at tt from 21.55 to 21.79 mW and took
the gain from 12.63 to 12.58 dB (conv bench at tt, array extracted).

## Input wiring left out of the wiring table

The wiring table still left out the input's own wiring. The rf_in bar (1.2 um of metal4 under
the Cin plates) and the riser from the Cin sheet to rf_g (3 um of metal3) sit in series with the
50 ohm port, and worked out as above the bar alone came to about 2 ohm seen from the port when
hot, about 0.17 dB of noise figure that no bench sees.

Fix: a 4 um bar and a 4 um riser, 0.76 and 0.65 ohm against a budget of 1 ohm each, with every
segment weighted by the square of its share of the current. Rf's foot riser on out (11.8 ohm,
budget 40 ohm, 1% of Rf) went into the table at the same time.

## Footer resistance at slow_cold

The first footer had four rows of 200 um fingers (1.6 mm, about 9.5 ohm a slice at slow_cold by
hand) and cost more than the 0.1 dB that the footer may take from the gain at slow_cold. The
conv bench at slow_cold on the extracted array gave 8.99 dB (commit 8646c63, LO driver with its
NAND) against 9.15 dB before the footer (commit 912c6d2). Copies of that run's netlist, run by
ngspice with the configuration's xtrtol=7, put 0.09 dB on the footer (vgnd tied to vss in the
copy) and 0.04 dB on the NAND's en pfet at 1 um, whose drain loads the middle node. The footer's resistance sits in the
sources of all sixteen nfets, and its cost fell with its width (0.090, 0.046 and 0.031 dB at
one, two and three times the width). On the schematic the same footer cost 0.02 dB, and these
runs did not show why the extracted array loses more.
The same drawing missed the vss wiring budget with 5.06 mV from the pins, 0.53 mV of it in the
2 um virtual-ground pad (`make wiring`).

Fix: eight rows (3.2 mm in sixteen fingers), a 3 um pad, the vss strap widened up to the top edge
over Cin, and an en pfet of 0.42 um. The conv bench at slow_cold then gave 9.08 dB (commit
2f5c1be, array extracted), and the vss path 4.45 mV from the pins.

## Input match in mute at fast_hot

Mute puts eight slices at rotation q and eight at q + 2, so the baseband nodes carry no signal
and each slice's mixer sees its lowest load. The inverters then lose the last of their Miller
gain on Rf, and the input's parallel resistance rises to its highest (about 98 ohm at fast_hot
and 1.5 GHz against 84 ohm at code 0, from the fitted port terms, with about 1 pF beside it).
The s11 bench at fast_hot and 1.5 GHz on the extracted array read -7.37 dB in mute before the
footer (commit 62bed02), 0.37 dB from the limit, and the footer's input capacitance takes about
0.1 dB more.

Fix: Rf from 4.4 to 4.2 kohm a slice. Every input resistance in the table above lies over the
45 ohm that best matches 1 pF at 1.5 GHz, so a lower Rf helps S11 at every corner. The same
bench then read -7.60 dB in mute and -8.14 dB at the worst code, and the conv bench at
slow_cold 8.80 dB against 9.08 dB (commit 661cc9e, array extracted with the footer). A
schematic pair at 4.4 and 3.9 kohm (-0.94 dB of S11 in mute, -0.65 dB of gain at slow_cold)
gave the slope, and 4.2 kohm splits the room about evenly between the two rows.

## Off current read from samples of a spiky current

The first powerdown run at fast_hot read 108.8 uA of off current, over the 100 uA row. The
script took the mean of i(vvdd) on the linearized 41.7 ps grid. With en low the LO still
toggles the NAND stage's gates, and the LO driver's supply current comes in spikes of a few ps
at the LO edges, which the twenty samples of an LO period catch out of proportion. The same run
with ngspice's own average over its time points gave 21.8 uA.

Fix: the deck integrates i(vvdd) at the simulator's own points into q_vvdd ahead of linearize,
and the script takes the mean current from the charge across the window (24.1 uA at fast_hot,
`signoff sim signoff/temra.toml powerdown --corner fast_hot`). The conv bench's power has the
same form, but its current is mostly the inverters' steady 9 mA, and there the samples and the
integral agree within 0.05% (5.3324 against 5.3296 mA at slow_cold), so it was left as it is.

## Trimmed gain under 8 dB when slow, hot and on a low supply

At ss with its low resistors and capacitors, 125 C and 1.62 V, the element at the word that
the trim procedure returns for ss from its 27 C readings (word 12) gave 7.94 dB, under the
8 dB floor (conv_trim bench, array extracted). The inverters' G is least there and the load
resistor reads 314 ohm, 0.90 of nominal (an ac run of the load's schematic). The locked
corners take ss only at -40 C, where the sign-off run of commit 2c49532 read 8.80 dB at
word 7, and the conv bench holds word 7.

Fix: R_BB from 350 to 390 ohm, with the load's capacitors scaled by 0.947 so that the trim
words stay near the middle of the bank. The same bench then gave 8.58 dB at word 11. The s11
bench at fast_hot and 1.5 GHz read -7.597 dB in mute, where that sign-off run read -7.60 dB,
because the baseband nodes are nulled in mute. The bandwidth bench at fast_hot's process on
1.62 V read 33.37 MHz against 33.79 MHz in that run, because the array's conductance, which
falls when hot, is now a larger share of the node's.
