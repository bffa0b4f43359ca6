# Temra

Temra is a hard macro for one element of a four-element phased-array receiver at 1.0 to 1.5 GHz
in SKY130. It takes the antenna signal from a 50 ohm port and delivers zero-IF I and Q,
rotated by a 4-bit phase code in 22.5 degree steps. The rotation comes from a constant-Gm
vector modulator: sixteen equal inverter slices stay on at every code, and each one turns its
whole current by 0, 90, 180 or 270 degrees at baseband, so input match, supply current and
bandwidth do not move with the code while the gain follows the ideal vector law.

```
                   temra_array (16 slices)
 rf_in --Cin--+--[inverter gm, Rf]--Cac--[25% mixer]--m0..m3--[rotator 4x4]--+==> bb_ip bb_qp bb_in bb_qn
  50 ohm      |          x16, one shared gate bus and one Rf return bus       |          |
              +---------------------------------------------------------------+    temra_bb_load
 lo_0 lo_90 lo_180 lo_270 --> temra_lo_driver --> lod_0..lod_3 (16 mixer gates each)   R || trimmed C
 clk rst_n code[3:0] --> temra_decoder (registered) --> rot[63:0] (one-hot, 4 a slice)   trim[3:0]
 en mute -----------------^   en also to the footer under the inverters and to the LO driver
```

Two inputs of the decoder set the mode. Mute (mute high) splits the slices into two groups at
opposite rotations, so the output is nulled while every slice stays on and the supply current
does not move, and power-down (en low) turns every rotation line off, opens a footer under the
inverters and holds the LO lines low. The datasheet, doc/datasheet.md, gives the ports, the
modes, the electrical characteristics over the corners, the phase code and the trim procedure
for an integrator.

The circuit is hand-written SPICE on the kit's devices, one block a file in `spice/`. The
decoder is synthesisable SystemVerilog in `rtl/`, and the benches run it inside ngspice
through XSPICE d_cosim on Icarus, so the code steps during a transient as the chip would step
it. The baseband capacitor trim is a Tcl procedure, `tcl/temra_trim.tcl`, and the figures are
taken from the ngspice waveforms by `tcl/temra_measure.tcl` and its parts in `tcl/measure/`.

The timed real-number model, `rtl/temra_model.sv`, describes the element at baseband as a
current I_y(m) into the array's own admittance Y_A(m) and the trimmed load, one pole in the
wanted mode of the four outputs. Its parameters come from block runs at each corner
(`benches/model.tcl`), and the model bench compares its gain and its bandwidth at code 0 with
the core on transistors. Its complex RF input is the conjugate of the usual envelope, because
the wanted tone lies below the LO (the datasheet's section on the model). The decoder's own bench drives the model in Icarus, and `flow/run.tcl` takes the
decoder through the kit's stock OpenROAD flow.

## Results

Every figure below is from the sign-off run (`make test`, which runs signoff/temra.toml and
signoff/temra_array.toml) of commit 24c93ce on a clean clone. In every bench temra_array is
the netlist extracted from its layout (capacitance only), while the LO driver, the baseband
load and the wiring between the three blocks are schematic. signoff's own table labels such
rows "met on the schematic", because two of the three blocks are not drawn. The corners are
tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors low) and fast_hot
(ff, 1.98 V, 125 C, resistors and capacitors high). The run ended in SIGNOFF PASS for the
element and for the drawn array.

| Figure | Limit | tt | Worst over the corners | Netlist |
|---|---|---|---|---|
| Conversion gain, code 0, 1.2 GHz LO, trim word 7 | at least 8 dB | 12.77 dB | 9.39 dB (slow_cold) | array extracted |
| Conversion gain at slow_cold's process, resistors and capacitors, 125 C and 1.62 V, trim word 11 from the trim procedure (own row) | at least 8 dB | | 8.58 dB | array extracted |
| Gain law deviation p-p, codes 0 to 3 | at most 1.0 dB | 0.360 dB | 0.360 dB (tt) | array extracted |
| Gain law deviation p-p, all 16 codes | at most 1.0 dB | 0.360 dB | tt only | array extracted |
| RMS phase error, codes 0 to 3, mean error removed | at most 4 deg | 1.51 deg | 1.55 deg (slow_cold) | array extracted |
| Codes in step, codes 0 to 3 | 4 of 4 | 4 | 4 (every corner) | array extracted |
| Codes in step, all 16 codes | 16 of 16 | 16 | tt only | array extracted |
| Gain law p-p under mismatch, 10 samples | at most 1.0 dB | 0.337 to 0.380 dB | 0.380 dB (samples 7 and 10) | array extracted |
| RMS phase error under mismatch, 10 samples, mean error removed | at most 4 deg | 1.48 to 1.58 deg | 1.58 deg (sample 6) | array extracted |
| S11, worst of 16 codes, 1.0 / 1.25 / 1.5 GHz | at most -7 dB | -11.9 / -11.6 / -11.2 dB | -8.17 dB (fast_hot, 1.5 GHz) | array extracted |
| Baseband bandwidth, trim chosen at 27 C, codes 0 and 2 | 32 to 48 MHz | 39.6 MHz (word 7) | 36.7 MHz (fast_hot, word 4) | array extracted |
| The same at fast_hot's process and temperature on 1.62 V | 32 to 48 MHz | | 33.4 MHz (word 4) | array extracted |
| Total power, LO drivers included | at most 30 mW | 21.7 mW | tt only | array extracted |
| Phase margin of the Rf loop, worst LO state | at least 45 deg | 105.6 deg | 98.0 deg (slow_cold) | array extracted |
| Start-up settling, LO running | at most 1000 ns | 21.0 ns | 27.0 ns (fast_hot) | array extracted |
| Noise figure, estimate from .noise, source at 290 K, baseband part included (stretch) | at most 8 dB | 5.38 dB | 6.47 dB (slow_cold) | array extracted |
| Out-of-band IIP3 (stretch) | at least -3 dBm | +4.56 dBm | tt only | array extracted |
| Conversion gain, the drawn array's own row, trim word 7 | at least 8 dB | 12.77 dB | 9.39 dB (slow_cold) | array extracted |
| Model gain less core gain, code 0 | at most 0.5 dB | 0.030 dB | 0.067 dB (slow_cold) | array extracted, model from its block runs |
| Model bandwidth against the core's, code 0, trim word 7 (own row) | within 4% | +1.48% | +1.62% (fast_hot) | array extracted, model from its block runs |
| Image rejection, worst of codes 0 to 3 (own row) | at least 30 dB | 53.8 dB | 49.3 dB (slow_cold) | array extracted |
| Image rejection under mismatch, 10 samples (own row) | at least 30 dB | 45.9 to 60.0 dB | 45.9 dB (sample 4) | array extracted |
| RMS phase error, all 16 codes, mean error removed (own row) | at most 4 deg | 1.51 deg | tt only | array extracted |
| Gap between adjacent LO phases at the array, 0.45 V (own row) | at least 0 ps | 13.5 ps | 6.5 ps (fast_hot) | array extracted, LO driver schematic |
| The same at fast_hot's process and supply at -40 C (own row) | at least 0 ps | | 6.3 ps | array extracted, LO driver schematic |
| Mute depth, +10 MHz term over code 0's (own row) | at most -30 dB | -60.4 dB | -58.2 dB (fast_hot) | array extracted |
| Mute depth under mismatch, 10 samples (own row) | at most -30 dB | -54.4 to -61.0 dB | -54.4 dB (sample 8) | array extracted |
| S11 in mute, 1.0 / 1.25 / 1.5 GHz (own row) | at most -7 dB | -11.1 / -10.6 / -10.2 dB | -7.60 dB (fast_hot, 1.5 GHz) | array extracted |
| Supply current in power-down, LO, clock and tone running (own row) | at most 100 uA | 2.0 uA | 24.1 uA (fast_hot) | array extracted, LO driver schematic |
| Isolation in power-down, +10 MHz term over the running element's (own row) | at most -40 dB | -66.4 dB | -60.2 dB (fast_hot) | array extracted |
| Wake-up, en rising to the gate bus and outputs within 10 mV (own row) | at most 100 ns | 19.1 ns | 19.1 ns (tt) | array extracted |
| Decoder bench around the model, failed checks | 0 | 0 | no corners | RTL and model |
| Decoder outputs unknown after reset | 0 | 0 | no corners | RTL |
| Decoder outputs known but not code 0's at reset (own row) | 0 | 0 | no corners | RTL |
| Decoder setup slack, worst of the three libraries, 10 ns clock, 5% derate | at least 0 ns | | 5.143 ns (ss, -40 C) | routed sky130hd |
| Decoder hold slack, worst of the three libraries, 5% derate | at least 0 ns | | 0.905 ns (ss, -40 C) | routed sky130hd |
| Decoder route and antenna violations | 0 | | 0 | routed sky130hd |

Rows marked "own row" are the project's own configuration, held in signoff/temra.toml beside
the specification's locked rows. The bandwidth row takes whichever of codes 0 and 2 lies farther
from 40 MHz. The trim search picks word 7 at tt, 11 at slow_cold (39.3 MHz) and 4 at fast_hot.
The conv bench and every other bench but the bandwidth and conv_trim benches hold trim word 7,
the middle of the bank. The conv_trim bench takes the readings at 27 C and 1.8 V for the
corner's process, the word that the trim procedure returns for them, and then the conversion
gain at that word, as a trimmed die would run. The drawn array passes DRC (KLayout's deck and
Magic's full rules) and LVS, meets its wiring budgets, and covers 75 813 um^2. The IIP3 and the
image rejection sit near the simulator's own error at its default tolerances. At tighter
tolerances (reltol=1e-4 and 1e-5) the code of commit 3f0104b read IIP3 1.5 to 1.6 dB lower and
the image rejection about 7 dB higher (doc/simulation_budget.md).

## Running it

Two commands, from the repository's root:

```
make            # the element at tt: draws the array, runs every bench at typical, then its table
make test       # unit tests, then the whole sign-off run, then the list of open items
```

`make` prints each bench's figures as it finishes, and its table last. On a clean clone of
commit e589eaa it took 40 minutes of wall time and 140 CPU-minutes on 8 cores, most of it the
sixteen-code bench (1.2 us of transient), which finishes last. It has since gained the model
bench, the decoder bench and the flow, which run beside the sixteen-code bench, and it has
not been timed again.

`make typical-params` writes the model's parameter file at tt from the model bench's block
runs into tests/cases/, where the decoder bench reads it. `make model-sixteen` compares the
model with the sixteen-code bench at tt, outside CI, and its run is kept in doc/model_sixteen.md.

`make crossings` runs each block's shortest bench at six crossed corners, outside CI, and
prints their table. Its last run, on the extracted array of commit ca1f89b, took 66
CPU-minutes and 22 minutes of wall time on three cores of an AMD EPYC machine. The results are kept in the document Crossed
corners.

`make s11-sweep` runs the S11 bench at tt from 0.9 to 1.6 GHz, outside CI, and `make plots
SIGNOFF_RUN=... SIGNOFF_LABEL=...` draws the datasheet's plots from a sign-off run's folder,
that sweep and the model's parameter file at tt. The plots need matplotlib and numpy, which
the target installs into build/venv from PyPI, at the versions in doc/plots_requirements.txt.

`.ci/run` installs what is missing and calls `make test`. On a clean clone of commit 24c93ce
it passed in 77.7 minutes of wall time and 457 CPU-minutes on an 8-core Intel Xeon at 2.00 GHz,
and on commit e2fbc5d, with the same figures, in 74.5 minutes and 470 CPU-minutes.
The run of commit 2c49532 took 20.0 minutes and 114 CPU-minutes on an 8-core AMD EPYC machine,
where a time point costs about a quarter as much (doc/simulation_budget.md), so the 30-minute
aim is met only on the faster kind of machine, and on a slow 2-core machine the run would not
fit CI's 120 minutes.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE and its Icarus bridge (ivlng), Icarus Verilog 13, tclsh 8.6 with tcltest, GNU make
and patch, Magic, netgen and KLayout for the layout, Yosys and OpenROAD with the OpenROAD
flow scripts under `$FLOW_HOME` for the decoder's flow, and the sky130A PDK under `$PDK_ROOT`.
The sign-off is `signoff run
signoff/temra.toml` for the element and `signoff run signoff/temra_array.toml` for the drawn
array, and each one's last line is its verdict. Only SIGNOFF PASS is signed off. Any item
that is not met or not built stands in `signoff/pending` with its reason. Today it holds no
row of the specification. It lists the LO driver and the baseband load, which are not drawn
yet.

## Core ports

| port | direction | description |
|---|---|---|
| rf_in | in | 50 ohm RF input, DC-blocked on chip |
| lo_0, lo_90, lo_180, lo_270 | in | 25% non-overlapping LO phases, 0 to VDD |
| rot_0 .. rot_63 | in | one-hot rotation lines, slice s at rotation r on rot_(4s+r), from the decoder |
| trim_0 .. trim_3 | in | capacitor trim word, static, trim_0 the LSB |
| en | in | high: the element runs; low: the footer opens the inverters' path to vss and the LO driver holds lod_0 to lod_3 low |
| bb_ip, bb_qp, bb_in, bb_qn | out | baseband outputs, 0 V common mode |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout

temra_array, the sixteen slices with their Cin, is drawn by `make layout` (layout/temra_array.tcl,
Magic and the kit's device generators) and passes DRC, LVS and extraction. The extraction
carries capacitance only, so `make layout` ends by working out the wiring budgets (supply drop
and current density at fast_hot, the feedback bus's resistance, the gate bus's delay and the LO
exits' lengths, the baseband buses' resistance and the LO lines' delay) from the drawing's own dimensions, and fails if one is missed. The picture is
generated by `make layout-png` from the layout of commit 2c49532, without the metal5 supply
straps so that the slices show. doc/layout.md describes the floorplan, the buses, the wiring
budgets and the extracted wiring.

![temra_array, drawn](doc/temra_array.png)

## Repository

| path | contents |
|---|---|
| spice/ | the blocks: temra_gm_slice, temra_mixer, temra_rotator, temra_array, temra_lo_driver, temra_bb_load, temra_core |
| rtl/ | temra_decoder.sv, and temra_model.sv, the real-number model |
| layout/ | the Magic script that draws temra_array, the wiring budgets worked from its records, the slice deck that gives them their current and load, and the script of its picture |
| tcl/ | the trim procedure, the measurement script (tcl/temra_measure.tcl, with its parts by concern in tcl/measure/), the table of the crossed corners, the model's parameter extraction and its runner, and the ngspice run that the command benches share |
| benches/ | ngspice decks, the trim-search, trimmed-gain and model commands, the decoder's co-simulation harness, the model's harness and the decoder's bench |
| flow/ | the decoder's ORFS configuration, constraints and the script that runs and reads the flow |
| signoff/ | the configuration, the locked limits and the list of open items |
| crossings/ | the configuration of the crossed corners, which includes signoff/temra.toml |
| tests/ | tcltest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet and its plot script, design review, design notes, gain budget, simulation budget, layout note, crossed corners and the model at sixteen codes |

The design is explained in `doc/`: the review of the plan and how each finding is covered in
`design_review.rst`, each failure met while designing in `design_notes.md`, the nodal gain
budget in `gain_budget.md`, the CPU cost of the benches in `simulation_budget.md`, and the
results at the crossed corners in `crossings.md`.
