# Gain budget

The conversion gain is budgeted from a nodal solution of the matched stage, because matching
makes the transconductor's output resistance as low as the mixer's own load, and only part of
its current reaches the baseband.

## Model

The sixteen slices act as one inverter of transconductance G and output conductance g_ds,
with the feedback resistance Rf = Rf_slice/16 from output to input, driven by a 50 ohm source
of EMF 2 V_inc. Seen from the mixer, the stage is a Norton source

    I_sc  = (G - 1/Rf) * 2 V_inc * Rf / (Rf + 50)
    R_out = 1 / (g_ds + (1 + 50 G) / (Rf + 50))

The series resistor, the mixer switch and the rotator switch of each slice are in series, so the sixteen slices add
R_s/16 with R_s = R_poly + R_on(mixer) + R_on(rotator). Each baseband node is connected through one
closed switch for a quarter of the LO period, so it sees the Thevenin voltage I_sc R_out
averaged over its window (sin(pi/4)/pi = 0.2251 of the amplitude for each node) through R_T =
R_out + R_s/16 for a quarter of the time:

    v_node = 0.2251 * I_sc R_out / R_T * R_eff,    R_eff = Z_BB || 4 R_T

where Z_BB is R_BB in parallel with the node's capacitance at 10 MHz. The I output is the
difference of two nodes in antiphase, and for outputs in quadrature abs(Y) is that amplitude,
so the gain is 20 log10(2 v_node / V_inc).

## Figures

G, g_ds and the switch resistances are from operating-point runs of one slice's devices at
each corner (kit models, the corner's supply and temperature), R_BB from an ac run of the
baseband load, and C is trim word 7. The simulated gain is the conv bench in the sign-off run
of commit 72c80bf, on the schematic. That design had R_s as switch channel alone (530 plus
260 ohm at tt). Commit 240b27d moved half of it into a 400 ohm poly resistor with the same
total at tt, and its conv bench on the schematic gave 13.15 dB at tt. R_BB has since risen
from 350 to 390 ohm (0.90 of that at slow_cold's process and 125 C, in an ac run of the load's
schematic), for the gain where the process is slow, the die hot and the supply low.

| quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| G (mS) | 82.6 | 56.3 | 84.3 |
| 1/g_ds (ohm) | 141 | 288 | 90 |
| Rf (ohm) | 275 | 226 | 333 |
| R_out (ohm) | 43.6 | 57.9 | 40.5 |
| I_sc (mA) | 1.34 | 0.85 | 1.41 |
| R_s/16 (ohm) | 49.3 | 49.3 | 53.3 |
| R_BB (ohm) | 350 | 290 | 422 |
| R_eff at DC (ohm) | 180 | 173 | 199 |
| model gain (dB) | 13.9 | 10.9 | 14.4 |
| simulated gain (dB) | 12.8 | 9.3 | 13.4 |

The model reads 1.0 to 1.6 dB high. It takes the LO as ideal 25% windows, while the LO driver
is skewed to keep the phases apart at the switch threshold, so a switch is fully on for about
21% of the period (less at slow_cold, where the edges are slowest), and it ignores the charge
that the RF node's capacitance carries from one baseband node to the next.

## What moves the gain

slow_cold is the budget corner. There the inverter keeps 68% of its tt transconductance,
both resistors are at 0.83 of nominal, and the LO edges are slowest. Raising G helps at every
corner but adds input capacitance, which S11 at fast_hot and 1.5 GHz cannot afford. Lowering
R_s raises the current into the mixer but also the gain-law deviation and Zin, so R_s stays
near 0.8 kohm a slice. Raising R_BB raises R_eff but also the law deviation, and the bandwidth
then needs less capacitance for the same pole.
