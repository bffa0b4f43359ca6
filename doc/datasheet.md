# Temra receiver element

Temra is one element of a four-element phased-array receiver for 1.0 to 1.5 GHz, built as a
hard macro in SKY130. It takes the antenna signal at a 50 ohm port, mixes it to zero IF with
four 25% LO phases, and delivers differential I and Q across its own baseband resistors and
trimmed capacitors. A 4-bit phase code rotates the output in 22.5 degree steps.

The rotation is done by a constant-Gm vector modulator. Sixteen equal inverter slices
share the RF input, and every slice stays on at every code. Each slice has its own passive
mixer and a rotation switch matrix that routes its whole baseband current to the outputs at
0, 90, 180 or 270 degrees. A code places some slices at one rotation and the rest at the next
one, so the output is the vector sum a + jb of integer weights whose magnitudes add to
sixteen. The input match, the supply current and the baseband bandwidth therefore stay the
same at every code, and the gain follows the ideal law 20 log10(sqrt(a^2 + b^2)/16), which
falls by about 3 dB halfway between the axes. A registered decoder maps the code to the 64
rotation lines.

The baseband pole is set by the load resistor and a binary MIM bank. A 4-bit trim word, a
pin, moves the capacitor in steps of about 4%, so each die can be set to 40 MHz from two
bandwidth readings.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC-blocked on chip |
| lo_0, lo_90, lo_180, lo_270 | input | 25% non-overlapping LO phases, rail to rail, at 1.0 to 1.5 GHz |
| clk | input | decoder clock, rising edge, up to 100 MHz |
| rst_n | input | asynchronous reset of the decoder, active low, loads code 0 |
| code[3:0] | input | phase code m, output phase +22.5 m degrees |
| en | input | high: the element runs; low: power-down. Registered in the decoder, and also taken straight to the footer and the LO driver |
| mute | input | high: the output is nulled while every slice stays on. Registered in the decoder |
| trim[3:0] | input | baseband capacitor trim word, static, trim[0] the LSB |
| bb_ip, bb_in | output | I output, differential, 0 V common mode |
| bb_qp, bb_qn | output | Q output, differential, 0 V common mode |
| vdd, vss | supply | 1.62 to 1.98 V |

Inside the macro the decoder drives the array through rot[63:0], where slice s is at rotation
r when rot[4s + r] is high and its other three lines are low. Every figure below was taken
with 0.5 pF on each output node for the next stage. A different next stage moves the pole,
so the trim readings must be taken with it in place.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| RF and LO frequency | 1.0 | 1.2 | 1.5 | GHz |
| Decoder clock period | 10 | | | ns |

## Electrical characteristics

The figures come from the sign-off run (`make test`) of commit 24c93ce on a clean clone. In
every bench the array is the netlist extracted from its layout (capacitance only), and the LO
driver, the baseband load and the wiring between the blocks are schematic. Typical is tt
(1.80 V, 27 C). Min and max are the least and greatest of tt, slow_cold (ss, 1.62 V, -40 C,
resistors and capacitors low) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors high).
Conditions are code 0, trim word 7 and a 1.2 GHz LO unless a row says otherwise, and gain is
referred to the incident wave of a 50 ohm source.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Conversion gain | RF 10 MHz below the LO, trim word 7 | 9.39 | 12.77 | 13.17 | dB | at least 8 |
| Conversion gain | slow_cold's process, resistors and capacitors at 125 C and 1.62 V, trim word 11 from the trim procedure | | 8.58 | | dB | at least 8 |
| Gain law deviation, peak-to-peak | codes 0 to 3 | 0.225 | 0.360 | 0.360 | dB | at most 1.0 |
| Gain law deviation, peak-to-peak | all 16 codes, tt only | | 0.360 | | dB | at most 1.0 |
| RMS phase error | codes 0 to 3, quantisation included, mean error removed | 1.46 | 1.51 | 1.55 | deg | at most 4 |
| Gain law deviation under mismatch | tt, 10 samples | 0.337 | | 0.380 | dB | at most 1.0 |
| RMS phase error under mismatch | tt, 10 samples, mean error removed | 1.48 | | 1.58 | deg | at most 4 |
| S11, worst of 16 codes | 1.0, 1.25 and 1.5 GHz | -13.79 | -11.18 | -8.17 | dB | at most -7 |
| Baseband -3 dB bandwidth | trim word chosen at 27 C, worse of codes 0 and 2 | 36.68 | 39.56 | 39.56 | MHz | 32 to 48 |
| Baseband -3 dB bandwidth | fast_hot process and temperature at 1.62 V, word 4 | | 33.37 | | MHz | 32 to 48 |
| Supply power | LO drivers included | 8.63 | 21.71 | 39.46 | mW | at most 30 at tt |
| Phase margin of the bias loop | worst LO state | 98.0 | 105.6 | 108.5 | deg | at least 45 |
| Start-up settling | supply at 90% to every bias node within 10 mV | 18.6 | 21.0 | 27.0 | ns | at most 1000 |
| Image rejection, +10 MHz term over its image | worst of codes 0 to 3 | 49.3 | 53.8 | 57.0 | dB | at least 30 |
| Image rejection under mismatch | tt, 10 samples | 45.9 | | 60.0 | dB | at least 30 |
| RMS phase error | all 16 codes, tt only, mean error removed | | 1.51 | | deg | at most 4 |
| Gap between adjacent LO phases | at the array's LO pins, through 0.45 V | 6.5 | 13.5 | 21.8 | ps | at least 0 |
| Gap between adjacent LO phases | fast_hot process and supply at -40 C | | 6.3 | | ps | at least 0 |
| Noise figure, estimate from .noise | source at 290 K, baseband part included | 5.38 | 5.38 | 6.47 | dB | at most 8 (stretch) |
| Out-of-band IIP3 | tt only | | +4.56 | | dBm | at least -3 (stretch) |

The gain at slow_cold's process and 125 C, the image rejection, the 16-code phase error and the
LO gaps are rows of the project's own, and the others are the specification's. The S11 typical
is the worst of the three frequencies at tt. The bandwidth trim words were 7 at tt, 11 at
slow_cold and 4 at fast_hot. Every other row holds trim word 7 at every corner, except the
gain at slow_cold's process and 125 C, which is taken at the word that the trim procedure
returns for ss from its 27 C readings (63.17 and 35.84 MHz at words 0 and 15), as a trimmed die
runs. The noise figure is an estimate, because ngspice has no periodic noise analysis. Its RF part is
a .noise run with the LO held in one phase, 4.15 dB at tt, and its baseband part is the thermal noise of the output conductance taken from a
transient with the LO running. The source and the reference are at 290 K and the circuit at
the corner's temperature, so the worst corner is slow_cold (6.47 dB), with fast_hot close
behind (6.40 dB). The power limit applies at tt, and the min and
max are given for the other two corners. The IIP3 and the image rejection sit near the
simulator's own error at its default tolerances. At tighter tolerances the code of commit
3f0104b read IIP3 1.5 to 1.6 dB lower and the image rejection about 7 dB higher, so the IIP3
here is an optimistic figure and the image rejection a pessimistic one.

## Phase control

The code is sampled on the rising edge of clk and reaches the rotation lines one clock later,
straight from flip-flops. Code m = 4q + s puts b slices at rotation q + 1 and the other
16 - b at rotation q, with b = 0, 5, 8 and 11 for s = 0 to 3. Integer weights cannot hit
22.5 and 67.5 degrees exactly, so those codes carry about 1.9 degrees of quantisation error,
which the phase rows include. The slices that advance are taken in a fixed interleaved order
across the row, so a gradient along the array does not tilt one group against the other.
Reset loads the lines of code 0.

| s | Slices at q | Slices at q + 1 | Ideal phase in the quadrant (deg) | Ideal gain against s = 0 (dB) |
|---|---|---|---|---|
| 0 | 16 | 0 | 0 | 0 |
| 1 | 11 | 5 | 24.4 | -2.44 |
| 2 | 8 | 8 | 45.0 | -3.01 |
| 3 | 5 | 11 | 65.6 | -2.44 |

The decoder was taken through the kit's stock OpenROAD flow on sky130hd with a 10 ns clock
and a 5% derate, in the same sign-off run, and the run stops unless the final constraints
still carry the derate. Each of the 64 lines comes from a flip-flop through one output buffer.

| Library | Setup slack | Hold slack |
|---|---|---|
| ss, 1.60 V, 100 C | 5.546 ns | 1.048 ns |
| ss, 1.60 V, -40 C | 5.143 ns | 0.905 ns |
| ff, 1.95 V, -40 C | 7.121 ns | 1.641 ns |

The rows hold the worst setup and hold slack at least 0 ns, and they are met by 5.143 and
0.905 ns, both at the cold slow library (the flow bench of the sign-off run of commit 24c93ce,
with en and mute constrained like the code bits). Detailed routing and the antenna check left no
violation.

The flip-flops are slower cold than hot at 1.60 V, so both slow libraries are timed. The kit's
standard-cell libraries stop at 100 C, so the hot one is the hottest that the libraries
offer, not the 125 C of the analog corners.

## Modes

An array calibrates its elements one at a time with the others muted, and switches unused
elements off, so the element has two modes beside normal operation.

| Mode | en | mute | What changes | What stays |
|---|---|---|---|---|
| normal | high | low | | |
| mute | high | high | slices 0, 3, 4, 7, 8, 11, 12 and 15 go to rotation q and the other eight to q + 2 (q = code[3:2]), so a = b = 0 | every slice on, supply current, bandwidth |
| power-down | low | either | every rotation line low, the footer open, lod_0 to lod_3 held low | the baseband load and its trim, the decoder's state |

The decoder registers en and mute with the code, so both take effect on the first rising clk
after they change, and a mode is left the same way. En low wins over mute, and reset loads
code 0's lines whatever en and mute are. Inside the macro en also reaches the footer nfet
(3.2 mm, about 4 pF of gate on the en pin) and the NAND input stage of the LO driver at once,
without the clock. Mute keeps every slice on, so it takes one clock to enter or leave and
moves the supply current by nothing. In power-down the inverters' outputs and the gate bus
rise to vdd through the pfets and Rf, and nothing draws more than leakage. When en rises, the
footer closes, the gate bus returns to its trip point through Rf against Cin's 15 pF, the LO
restarts on its next edge, and the decoder restores the code's lines on the next clock.

The figures below come from the same sign-off run as the electrical characteristics (commit
24c93ce, array extracted, LO driver and load schematic). The mute rows are read from a fifth
75 ns window of the law bench and a seventeenth 35 ns window of the s11 bench, and the
power-down rows from the powerdown bench, which holds en low for 75 ns with the LO, the clock
and the RF tone running and then raises it for 225 ns.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Mute depth, +10 MHz term over code 0's | | -60.4 | -60.4 | -58.2 | dB | at most -30 |
| Mute depth under mismatch | tt, 10 samples | -61.0 | | -54.4 | dB | at most -30 |
| S11 in mute | 1.0, 1.25 and 1.5 GHz | -12.67 | -10.21 | -7.60 | dB | at most -7 |
| Supply current in power-down | mean over whole LO periods, LO, clock and tone running | 1.9 | 2.0 | 24.1 | uA | at most 100 |
| Isolation in power-down | +10 MHz term with en low over the term with en high | -72.5 | -66.4 | -60.2 | dB | at most -40 |
| Wake-up | en rising to the gate bus and the four outputs within 10 mV of their final values, tones fitted out | 12.3 | 19.1 | 19.1 | ns | at most 100 |

These rows are the project's own. The mute residue comes from the two groups' mismatch and from
the LO's arrival along the row, and mute's input match is the extreme of the code-dependent
loading, about 0.5 dB worse than the worst phase code at fast_hot and 1.5 GHz. The power-down
current is mostly leakage of the LO driver's second stage at fast_hot. The wake-up counts only
the analog nodes, and the decoder restores the code's lines on the first clock after en rises.

## Baseband trim

A fixed word would not hold the 32 to 48 MHz window. In the sign-off run a straight line
through the room-temperature readings puts word 8 at about 33 MHz on ff and 45 MHz on ss,
which leaves no room for temperature and supply, so each die is trimmed once at room
temperature. Measure the -3 dB bandwidth at trim words 0 and 15 at
27 C and 1.8 V, then solve for the word with the trim procedure:

```
tclsh tcl/temra_trim.tcl 0 54.0375e6 15 30.5165e6
trim_code = 7
trim_clamped = 0
```

The procedure fits 1/f as a straight line in the word, because the capacitor grows by one
unit a step, and returns the word whose bandwidth is nearest 40 MHz. trim_clamped is 1 when
40 MHz lies outside the range of the bank and the end word was returned. The example uses the
readings at tt of the sign-off run of commit 24c93ce, whose bandwidth row above was measured
at that word. The word is then held over supply and temperature, and
the bandwidth row above is measured that way. From Tcl, `source tcl/temra_trim.tcl` and call
`temra::trim::solve word1 f1 word2 f2 ?target_hz?`.

## Model

A timed real-number SystemVerilog model, rtl/temra_model.sv, stands in for the element in
system simulation. It treats the element at baseband as a current into an admittance in the
wanted mode of the four outputs, with y = (bb_ip - bb_in) + j (bb_qp - bb_qn):

    Y(m, k, f) = I_y(m) / (Y_A(m) + Y_L(k, f))
    I_y(m) = I_y(0) z(m) / 16,   Y_A(m) = (n(m) / 16) Y_s + Y_c |z(m)|^2 / 256
    Y_L(k, f) = 1/R_BB + j 2 pi f (C_0 + k C_u + C_x)

Here z(m) = a + jb is the vector sum of the rotations of the slices that are on, n(m) is the
number of those slices (16 at every phase code), and k is the trim word. The model counts the
slices on its 64 rotation lines, so it follows the decoder cycle by cycle, and it integrates
the one-pole response exactly over each fixed time step. It reads its thirteen parameters at
time 0 from the file named by the plusarg +temra_params, and stops on a missing, repeated,
unknown, garbled or out-of-range one. The outputs bb_i and bb_q are in volts.

### Input convention

The RF input (rf_re, rf_im) is the incident wave at the 50 ohm port as complex baseband in
volts, and it is the conjugate of the usual complex envelope, because the element's wanted
tone lies below the LO. An RF tone 10 MHz below the LO has the usual envelope
V_inc exp(-j 2 pi 10 MHz t), so it enters the model as

    rf_re + j rf_im = V_inc exp(+j 2 pi 10 MHz t)

and leaves at +10 MHz in y with the gain in the table below, as it does in the element. Fed
the usual envelope instead, the model puts the tone at -10 MHz, the image of y, and leaves the
+10 MHz term empty. An array simulation that feeds the usual envelope would therefore steer
to the mirrored angle.

### Rotation lines

A slice whose four lines are low is cut off and adds neither current nor admittance, so z and
n count only the slices that are on. With every line low, as in power-down, the outputs decay
to zero through the load alone. Unknown lines (x or z), or two lines high in one slice, stop
the run with $fatal at the first time step that sees them, and the message names the slice,
its lines and the time. The model takes its first step at 100 ps (TIME_STEP), so a bench must
reset the decoder before then. Note that in Icarus a reset line declared low gives the
decoder's asynchronous reset no falling edge, so its lines stay unknown until the first clock
edge. Our harness starts rst_n high and pulls it low at 50 ps.

### Parameters

The parameters come from block runs at each corner: a transient of the drawn array and its LO
drivers with the outputs held at 0 V, and AC runs of the load at every trim word. The held
run gives I_y(0) from the RF tone, and Y_A at codes 0 and 2 from two probes in the wanted mode
at +20 and +40 MHz, each code read over 100 ns.

The array's susceptance is not a plain capacitance. Over the band it follows
B_0 + 2 pi f C_A with a negative B_0, so Im(Y_A) / (2 pi f) grows with frequency. At tt and
code 0 it reads 0.72 pF at 20 MHz and 1.03 pF at 40 MHz (the tt run below). A one-pole model
can carry only a capacitance, so we give it C_A + B_0 / (2 pi 50 MHz), the capacitance whose
one-pole fit at 10 and 40 MHz matches the array's to first order in B_0, together with the
conductance at 20 MHz. The file keeps Y_s and Y_c at f_probe = 20 MHz, and their imaginary
parts are the susceptance of that capacitance at 20 MHz. With the probe at 20 MHz alone (the
extraction of commit 1e333e2), the model's bandwidth read 4.1, 6.1 and 5.3% above the core's
at tt, slow_cold and fast_hot.

### Agreement with the transistors

The model bench (`signoff sim signoff/temra.toml model --corner CORNER`) compares the model
with the core at code 0 and trim word 7. The core runs with two tones, 10 and 40 MHz below the
LO at V_inc each, and the model runs in Icarus at the same two tones. Each bandwidth is the
one-pole fit from the responses at the two tones, as in the bandwidth bench. The core's gain
is the +10 MHz term over the conv bench's window, with the 40 MHz terms in the fit. The array
is extracted (capacitance only), and the LO driver and the load are schematics. The figures
are from the sign-off run of commit 24c93ce.

| Corner | Model gain (dB) | Core gain (dB) | Difference (dB) | Model bandwidth (MHz) | Core bandwidth (MHz) | Bandwidth error |
|---|---|---|---|---|---|---|
| tt | 12.791 | 12.761 | 0.030 | 40.21 | 39.62 | +1.48% |
| slow_cold | 9.429 | 9.362 | 0.067 | 45.35 | 45.17 | +0.40% |
| fast_hot | 13.185 | 13.161 | 0.024 | 33.11 | 32.58 | +1.62% |

The limits are 0.5 dB on the gain difference, from the specification, and 4% either way on
the bandwidth, about one trim step, which is the project's own row. In the sign-off run of
commit bedc5eb, before the array's wiring was redrawn, the second tone moved the core's gain by
-0.015, +0.008 and -0.015 dB at tt, slow_cold and fast_hot against the same run with the 10 MHz
tone alone. This is the circuit's own response to the second tone, not leakage in the fit,
because a copy of the tt run with the second tone at half its level moved the gain by
-0.004 dB. That comparison was not run again on the redrawn array.

Against the sixteen-code bench at tt the model agreed within 0.06 dB and 0.74 degrees at every
code with the parameters of the earlier single-probe extraction (`make model-sixteen`,
recorded in the document Model against the transistors at all sixteen codes). That comparison
has not been run with the present extraction. The model leaves out noise, distortion and the
LO's harmonics. A parameter file at tt is kept in tests/cases/temra_model_tt.params.

## Plots

The plots are generated by `make plots` (doc/plots.py) from recorded runs, and each one names
its run in its footer. The constellation and the law and phase plot are from the sixteen-code
bench of the sign-off run of commit 24c93ce. S11 against frequency is from `make s11-sweep`
at commit f777ca5, whose circuit and S11 bench are those of commit 392968d, and its 1.0 and
1.5 GHz points equal that commit's sign-off run. It has not been run on the present circuit. The
baseband response is the model's at tt with the parameter file in tests/cases (make
typical-params at commit e573cee), with the model run in Icarus at 10 and 40 MHz on every word,
drawn by `doc/plots.py --only baseband`. The drawn
array is rendered from the layout of commit c52e372.

![Sixteen codes at tt](constellation.png)

![Law deviation and phase error against code](law_phase.png)

![S11 against frequency at tt](s11.png)

![Baseband response of the model at each trim word](baseband_trim.png)

## Layout

The array of sixteen slices with their input capacitor is drawn, passes DRC and LVS, and meets
its wiring budgets: at most 4.51 mV of supply drop to any slice at fast_hot (4.45 mV on vss through the footer's wiring), rf_fb 8.1 ohm,
2.5 ps of gate-bus delay and 2.3 ps of LO-line delay between slices, LO exits of equal length,
7.9 ohm from the farthest slice to a baseband pin and 0.76 ohm in the input's feed (doc/layout.md). It is one
row of 25.4 um slice sites with a dummy slice at each end, with the supply pins on metal5 at
both ends, the LO pins at the bottom edge and en on metal4 at the right edge, 555.0 by 136.6 um
(75 813 um^2). The footer lies under the vss strap as sixteen fingers of 200 um. The LO driver
and the baseband load are not drawn yet.

![temra_array](temra_array.png)
