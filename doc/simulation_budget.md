# Simulation budget

Almost all of the sign-off run is ngspice transients of the whole element: the extracted array
with the LO drivers and the baseband load (about 400 MOSFETs), the kit's resistor and MIM
models, and the decoder co-simulated in Icarus. The LO edges set the time step, so the cost
grows with the simulated time, at about 100 time points a nanosecond. Every ngspice run uses one
thread, and signoff runs the benches side by side on the machine's cores.

The decks run at ngspice's default tolerances. The start-up file sets xtrtol=7, because the
decoder's XSPICE devices would otherwise cut trtol to 1 for the whole circuit and double the
time points. Every transient deck that includes benches/element.inc, and the model's block run,
uses KLU as the sparse solver. The noise bench and the iip3 bench stay on Sparse 1.3, for the
reasons given under the trials below.

## Aim

CI aims at 30 minutes of wall time on 8 cores. We also hold the whole run (both configurations
with their planted faults) to 400 CPU-minutes on the slowest machine measured, an 8-core Intel
Xeon at 2.00 GHz. A time point costs about four times as much there as on the 8-core AMD EPYC
machine of earlier runs (the conv bench at tt took 160.2 CPU-seconds there on an idle machine
and 40.0 on the AMD EPYC machine, for the same 7 559 time points), so the CPU aim is about 100
CPU-minutes on the AMD EPYC machine. The runs before the modes used 103, 93 and 91 there, and the
run with the modes 114. The run of commit 24c93ce, on the Intel Xeon, used 457. The drawing of the LO driver and the baseband load will add two
configurations, each with a conv run at three corners.

## Last sign-off run

`.ci/run` on a clean clone of commit 24c93ce, with an empty HOME, on an 8-core Intel Xeon at
2.00 GHz with nothing else running, passed in 77.7 minutes of wall time and 457 CPU-minutes
(27 216 CPU-seconds of user time and 174 of system time). That misses the 30-minute aim, as the
runs on this kind of machine have before, and is 14% over the 400 CPU-minutes held for it. The
element's spec check took 3 432 s of wall time, its three planted faults 886 s, and the drawn
array's configuration 331 s (DRC 68, LVS 38, extraction 33, its conv runs 157 and its layout
fault 34). The ngspice transients of the element's spec check, from the runs' own logs, are
below, longest first.

| bench | ngspice runs | transient each | time points | transient CPU-seconds | minutes set |
|---|---|---|---|---|---|
| s11 | 9 (three corners, three frequencies) | 595 ns (16 codes and mute, 35 ns each) | 555 178 | 9 722 | 60 |
| law | 13 (three corners, ten mismatch samples at tt) | 375 ns (4 codes and mute, 75 ns each) | 456 954 | 6 838 | 30 |
| bandwidth | 12 (three corners and fast_hot at 1.62 V, three runs each) | 80, 80 and 160 ns | 126 575 | 2 061 | 30 |
| sixteen | 1 | 1 200 ns (16 codes of 75 ns) | 112 024 | 1 984 | 90 |
| model | 6 (three corners, block run and core) | 251 and 80 ns | 96 066 | 1 567 | 45 |
| powerdown | 3 | 300 ns (75 ns with en low, then 225 ns) | 80 346 | 1 180 | 10 |
| conv | 4 (three corners and fast_hot at -40 C) | 75 ns | 29 434 | 448 | 10 |
| startup | 3 | 100 ns | 27 715 | 435 | 10 |
| noise | 3 | 75 ns after the .noise points | 20 767 | 397 | 10 |
| conv_trim | 3 (slow_cold at 125 C: two readings and the conv deck) | 80, 80 and 75 ns | 24 655 | 387 | 20 |
| iip3 | 1 | 130 ns | 12 466 | 280 | 15 |
| all | 58 | 15.8 us in all | 1 542 180 | 25 299 | |

The conv_trim bench, new in this run, added 235 ns of transient and 1.6% of the time points.
The other benches ran within 0.2% of the time points of the run of commit 2c49532, whose
transients took 6 012 CPU-seconds on the AMD EPYC machine against 24 912 here for the same
benches, so a time point cost 4.1 times as much here.

`.ci/run` on a clean clone of commit e2fbc5d, whose command benches write their decks through
one procedure (the decks are byte-identical), ran on the same machine in 74.5 minutes of wall
time and 470 CPU-minutes (28 008 CPU-seconds of user time and 177 of system time). Every row
figure and the 1 542 180 time points were exactly those of the run of 24c93ce, and the
transients took 26 173 CPU-seconds, 3.5% more, which is within the spread of identical runs.

The planted faults rerun conv and model at the three corners, and signoff/temra_array.toml runs
conv at the three corners, which adds 1.44 us of transient. The tone figures take 25 ns of
settling and a 50 ns window after each code step (30 ns in the bandwidth bench, whose slowest
pole is 28 MHz), and S11 takes 15 ns and a 20 ns window. Those settling times were set from the
step response, where the fit agreed with a whole-period Fourier term within 0.01 dB (0.024 dB
for S11).

| run | machine | wall time | CPU-minutes | transient CPU-seconds of the spec check |
|---|---|---|---|---|
| bedc5eb, Sparse 1.3 | AMD EPYC, 8 cores | 23.9 min | 138 | 7 373 |
| 76297c5, KLU | AMD EPYC, 8 cores | 16.8 min | 95 | 4 993 |
| ca1f89b, KLU, strapped baseband buses and 0.8 um LO lines | AMD EPYC, 8 cores | 18.2 min | 103 | 5 343 |
| 11fbf33, the same circuit and benches | AMD EPYC, 8 cores | 16.8 min | 93 | 4 856 |
| c52e372, wider rf_in bar and rf_g riser | AMD EPYC, 8 cores | 16.1 min | 91 | 4 749 |
| 2c49532, footer, Rf 4.2 kohm, mute and power-down benches | AMD EPYC, 8 cores | 20.0 min | 114 | 6 012 |
| 24c93ce, R_BB 390 ohm, conv_trim bench | Intel Xeon 2.00 GHz, 8 cores | 77.7 min | 457 | 25 299 |
| e2fbc5d, the same circuit and benches | Intel Xeon 2.00 GHz, 8 cores | 74.5 min | 470 | 26 173 |

Between bedc5eb and 76297c5 the transients fell by 32% for about the same number of time points
in all (the law and sixteen-code benches took 7 to 9% fewer with the redrawn array and the LO
driver's weaker first stage, S11 2% more, and the new row lo_gap_fast_cold added one conv run
of 75 ns). The side-by-side runs at tt below put KLU's share at about 18%. The runs of bedc5eb
and 76297c5 were on machines of the same kind, each with nothing else running, but not on the
same machine, and identical runs have varied by 10 to 25% here, so only KLU's 18% is a measured
saving. The runs of 76297c5, ca1f89b and 11fbf33 were on the same machine. ca1f89b and 11fbf33
simulate the same circuit with the same benches and ran exactly the same time points with the
same figures, yet 11fbf33 took 9% less transient CPU, so even on one machine two runs differ by
about that much.

## Options tried

Each option was first tried on the conv bench at tt with the array extracted (`signoff sim
signoff/temra.toml conv --corner tt --samples 0 -j 1`, commit 3f0104b, with the change made in
copies of the decks and the configuration), side by side with a run at the defaults started at
the same moment, so that both saw the same load. The machine was the AMD EPYC of the last run
(family 25, model 1, 8 cores at 2.45 GHz), shared with other work at a load of 0.3 to 5.
CPU-seconds are ngspice's own transient analysis time (`rusage trantime`), which varied by up to
25% between pairs of identical runs, so only a change inside one pair counts.

| option | run | time points, default / option | CPU-seconds, default / option | figures against the default | kept |
|---|---|---|---|---|---|
| KLU (`.options klu`) | conv tt, two pairs | 7 559 / 7 559 | 34.8 / 31.7 and 34.1 / 28.6 | equal to the last digit, outputs within 8 nV | yes, except iip3 |
| bypass=1 | conv tt | 7 559 / 7 575 | 40.3 / 35.4 | gain -0.013 dB, LO gap -0.73 ps | no |
| LO sources with no breakpoints | conv tt | 7 559 / 5 051 | 42.1 / 32.1 | gain -0.006 dB, power -0.29%, LO gap 0.61 against 7.12 ps | no |
| the same | law tt | 30 058 / 20 125 | 184.9 / 136.6 | gain law +0.026 dB, gain at code 1 -0.036 dB | no |
| S11 with 10 ns of settling | s11, three corners, three frequencies | 509 376 / 436 430 | 2 673 / 2 292 | S11 up to +0.076 dB, one code +0.108 dB | no |

### KLU

ngspice 45 uses Sparse 1.3 unless a deck asks for KLU. With KLU the conv bench took the same
29 505 Newton iterations and 7 559 time points, and the matrix factor and solve time fell from
8.7 to 5.1 CPU-seconds in the second pair. Device evaluation, about two thirds of the time, is
unchanged. KLU refuses .noise (see the design note on it), so `.options klu` sits in
benches/element.inc and in the model's block run, and never in the start-up file that every deck
reads.

We then ran every bench at tt with KLU (commits ff4952e and 03e0f46), each side by side with the
same bench on Sparse 1.3. The time points are the same or within 0.1%, but the rounding differs,
so a few figures moved where the simulator's step sequence changed.

| bench | ngspice runs | time points, Sparse / KLU | CPU-seconds, Sparse / KLU | change | row figures |
|---|---|---|---|---|---|
| sixteen | 1 | 120 167 / 120 167 | 599.5 / 488.2 | -18.6% | phase error 1.4570 to 1.4566 deg, the rest equal |
| s11 | 3 | 179 412 / 179 337 | 921.6 / 762.1 | -17.3% | -11.4624 to -11.4570 dB at 1.5 GHz, the rest equal |
| law | 1 | 30 058 / 30 058 | 145.9 / 117.8 | -19.3% | equal |
| bandwidth | 6 (27 C readings and tt, at 1.8 and 1.62 V) | 64 562 / 64 566 | 316.4 / 265.8 | -16.0% | equal, trim word 8 in both |
| model | 2 | 33 140 / 33 139 | 139.8 / 115.7 | -17.2% | bandwidth agreement 0.9482 to 0.9481% |
| startup | 1 | 9 567 / 9 567 | 43.2 / 34.2 | -20.8% | equal |
| conv | 1 | 7 559 / 7 559 | 33.6 / 28.0 | -16.7% | equal |
| iip3 | 1 | 13 131 / 13 125 | 62.9 / 51.2 | -18.6% | IIP3 6.4025 to 6.3675 dBm |

With the iip3 bench back on Sparse 1.3 (below), every row figure at tt equals the last sign-off
run's, apart from the three small moves in the table, and the noise, stability, decoder and flow
benches, which KLU does not touch, also gave their earlier figures. The bandwidth bench's
reading at word 0 moved from 55.875 to 55.746 MHz, which changes no trim word.

The IIP3 moved by 0.035 dB, over the 0.01 dB we allow a change of options, so the iip3 bench
sets `.options sparse` after the include and keeps its earlier figure. Its IM3 term lies close
to the simulator's own error. At reltol=1e-4 the bench reads 4.89 dBm on Sparse 1.3 and 4.64 dBm
on KLU, and at reltol=1e-5 it reads 4.79 dBm on Sparse 1.3 (59 520 time points), against 6.40
dBm at the defaults. The figure at the defaults is therefore about 1.6 dB high, though still far
above the -3 dBm of the stretch row. The iip3 bench is 1% of the run, so keeping it on Sparse
1.3 costs little.

### Device bypass

bypass=1 skips the evaluation of devices whose terminal voltages have not moved. It saved 12% of
the conv bench's CPU, but moved the gain by -0.013 dB and the LO gap by -0.73 ps, so it is not
used.

### LO sources with no breakpoints

A pulse source puts a breakpoint at each of its corners, sixteen an LO period for the four
phases. We replaced the four pulses by behavioural sources of the same period and phase, with
tanh edges that have the 40 ps ramp's slope at half supply (a 20 ps time constant, 44 ps from
10% to 90%) and cross half supply when the ramp did. A run of the sources alone with a 0.1 ps
step gave a high time at half supply of exactly 25.0000000% of the period at 1.0 and 1.2 GHz
(24.9999991% at 1.525 GHz, 6 fs short) and phases exactly 0.25000000 period apart. The conv
bench then took a third fewer time points.

We judged the smooth sources by their agreement with themselves at reltol=1e-4, since the edge
shape may move a figure by itself. Both sources at both tolerances, at tt:

| figure | pulse, default | pulse, reltol=1e-4 | tanh, default | tanh, reltol=1e-4 |
|---|---|---|---|---|
| conv gain | 12.7408 dB | 12.7200 dB | 12.7353 dB | 12.7361 dB |
| conv power | 21.668 mW | 21.664 mW | 21.604 mW | 21.635 mW |
| LO gap | 7.12 ps | 9.88 ps | 0.61 ps | 9.12 ps |
| law, gain at code 1 | 10.6443 dB | 10.6404 dB | 10.6084 dB | 10.6527 dB |
| law, gain at code 2 | 10.1081 dB | 10.1018 dB | 10.1284 dB | 10.1142 dB |
| law, gain at code 3 | 10.5875 dB | 10.5968 dB | 10.5938 dB | 10.6105 dB |
| gain law peak-to-peak | 0.3776 dB | 0.3921 dB | 0.4034 dB | 0.3884 dB |
| RMS phase error | 1.448 deg | 1.508 deg | 1.358 deg | 1.494 deg |
| image rejection | 39.45 dB | 46.35 dB | 39.16 dB | 46.14 dB |
| conv time points | 7 559 | 16 777 | 5 051 | 14 020 |

The tanh edges hold the conv gain within 0.001 dB of their own reltol=1e-4 figure, where the
pulses are 0.021 dB off. The LO gap, however, reads 0.61 ps against 9.12 ps, because with no
breakpoints the simulator's points fall further apart on the LO edges at the array, and the law
bench's gains lie up to 0.044 dB from their reltol=1e-4 values (code 1), where the pulses' lie
within 0.021 dB (code 0). The pulses were kept. At reltol=1e-4 the edge shape itself moves every
gain by +0.012 to +0.016 dB.

The image rejection reads about 7 dB low at the default tolerances with either source. It is
limited by the simulator's error there, on the safe side of its 30 dB minimum.

### S11 with 10 ns of settling

Cutting the S11 bench's settling from 15 to 10 ns takes each code from 35 to 30 ns and the run
from 560 to 480 ns. We ran the bench both ways at each corner on Sparse 1.3 (`signoff sim ...
s11 --corner CORNER --samples 0 -j 1`, which runs the row's three frequencies, with the deck and
the measurement script's settling changed in copies), one corner at a time.

| corner | 1.0 GHz, 15 / 10 ns | 1.25 GHz, 15 / 10 ns | 1.5 GHz, 15 / 10 ns | CPU-seconds, 15 / 10 ns |
|---|---|---|---|---|
| tt | -12.027 / -11.999 dB | -11.755 / -11.681 dB | -11.462 / -11.419 dB | 964 / 808 |
| slow_cold | -12.881 / -12.805 dB | -13.046 / -13.026 dB | -13.484 / -13.419 dB | 897 / 777 |
| fast_hot | -9.159 / -9.142 dB | -8.803 / -8.776 dB | -8.416 / -8.402 dB | 813 / 706 |

Every row figure agrees within 0.076 dB, inside the 0.1 dB allowed, but one code moved by
0.108 dB (code 3 at slow_cold and 1.5 GHz), over it, and every figure reads higher with the
shorter settling, so 10 ns leaves part of the step in the window. The change would save 14% of
the S11 bench, about 5% of the whole run. It was not applied, and the bench keeps 15 ns, which
tcl/temra_measure.tcl also holds as the settling that every code must last.
