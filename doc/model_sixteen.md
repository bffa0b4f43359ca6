# Model against the transistors at all sixteen codes

The real-number model treats the element at baseband as a Norton current I_y(m) with the
array's own admittance Y_A(m) in the wanted mode of the four nodes, into the trimmed load R_BB
|| (C_0 + k C_u + C_x). The model bench takes its parameters from block runs at the corner:
a transient of the array and its LO drivers with the baseband nodes held at 0 V (I_y(0) from
the +10 MHz tone, Y_A(0) and Y_A(2) from a 20 mV quadrature probe at +20 MHz), AC runs of the
load at every trim word, and the fixed capacitance read from temra_core and the benches' next
stage. The agreement row compares the model with the core at code 0 only, so we also compare
it with the sixteen-code bench at tt, where every code's Y_A comes from the split into Y_s and
Y_c rather than from a probe of its own.

## Running it

`make model-sixteen` runs the model bench and the sixteen bench at tt (about 45 minutes of one
core, most of it the sixteen bench) and then `tclsh benches/model.tcl sixteen`, which runs the
model in Icarus at each code with trim word 7 and reads both at +10 MHz. Both phases are taken
against code 0 of their own run. The law column is the gain less 20 log10(|z|/16), and the
phase error is the step from code 0 less 22.5 degrees a code, less its mean, as in the law bench.

The run recorded here used the parameters written by `make typical-params` at commit 46d3aff
(tests/cases/temra_model_tt.params) and the sixteen bench run at commit f777ca5, whose circuit
and benches are the same. In both, temra_array is the netlist extracted from its layout and the
LO driver, the load and the wiring are schematic.

## Result at tt, trim word 7

| code | core gain (dB) | model gain (dB) | difference (dB) | core phase (deg) | model phase (deg) | difference (deg) | model law (dB) | model phase error (deg) |
|---|---|---|---|---|---|---|---|---|
| 0 | 12.741 | 12.787 | 0.047 | 0.00 | 0.00 | 0.00 | 12.787 | -0.14 |
| 1 | 10.644 | 10.642 | -0.002 | 25.31 | 24.62 | -0.68 | 13.081 | 1.98 |
| 2 | 10.108 | 10.120 | 0.012 | 45.95 | 45.21 | -0.74 | 13.130 | 0.07 |
| 3 | 10.587 | 10.642 | 0.055 | 66.36 | 65.74 | -0.62 | 13.081 | -1.91 |
| 4 | 12.749 | 12.787 | 0.039 | 89.90 | 90.00 | 0.10 | 12.787 | -0.14 |
| 5 | 10.642 | 10.642 | 0.001 | 115.32 | 114.62 | -0.70 | 13.081 | 1.98 |
| 6 | 10.108 | 10.120 | 0.013 | 135.95 | 135.21 | -0.74 | 13.130 | 0.07 |
| 7 | 10.585 | 10.642 | 0.057 | 156.36 | 155.74 | -0.62 | 13.081 | -1.91 |
| 8 | 12.752 | 12.787 | 0.035 | 179.91 | -180.00 | 0.09 | 12.787 | -0.14 |
| 9 | 10.641 | 10.642 | 0.002 | -154.70 | -155.38 | -0.68 | 13.081 | 1.98 |
| 10 | 10.108 | 10.120 | 0.012 | -134.05 | -134.79 | -0.74 | 13.130 | 0.07 |
| 11 | 10.590 | 10.642 | 0.053 | -113.65 | -114.26 | -0.61 | 13.081 | -1.91 |
| 12 | 12.743 | 12.787 | 0.044 | -90.08 | -90.00 | 0.08 | 12.787 | -0.14 |
| 13 | 10.642 | 10.642 | 0.001 | -64.68 | -65.38 | -0.70 | 13.081 | 1.98 |
| 14 | 10.111 | 10.120 | 0.009 | -44.09 | -44.79 | -0.70 | 13.130 | 0.07 |
| 15 | 10.589 | 10.642 | 0.053 | -23.63 | -24.26 | -0.63 | 13.081 | -1.91 |

| figure | model | core |
|---|---|---|
| largest gain difference | 0.057 dB | |
| largest phase difference | 0.74 deg | |
| gain law deviation, peak-to-peak | 0.343 dB | 0.381 dB |
| RMS phase error | 1.38 deg | 1.46 deg |

The model follows the core within 0.06 dB and 0.74 degrees at every code. Its phase error is
the quantisation of the slice counts alone, because the held currents follow the ideal law
exactly. The core adds about 0.7 degrees at the codes between the axes, which the model does
not carry, and its law spread is 0.04 dB wider.

## Misses

The first block run used a 4 mV probe and fitted the held currents directly. The held nodes
pass the mixers' switching current at the LO and its harmonics, and the fit over 50 ns leaked
enough of it to give Y_A(0) = -0.49 mS, a model gain of 18.65 dB and a difference of 5.9 dB
from the core. Averaging the currents over three LO periods (2.5 ns, 50 samples) before the
fit brought Y_A(0) to about 2.0 mS, but it still moved by 10% as the window moved by a few ns.
With the probe at 20 mV it moves by about 2%, and Y_A(0) is 2.28 mS. Both changes are in the
bench now.
