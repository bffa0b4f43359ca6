# Crossed corners

The locked corners move process, supply, temperature and the passives together: slow_cold
is ss at 1.62 V and -40 C with resistors and capacitors low, and fast_hot is ff at 1.98 V and
125 C with them high. The specification's ranges also allow the mixed cases, and some of them
are harder on one block than either locked corner. A fast or slow process at 125 C on the
lowest supply leaves the self-biased inverter and the switches with the least drive. A fast
process at -40 C on the highest supply gives the most current and loop gain. Slow devices at
-40 C with high resistors and capacitors put the passives' spread against the trim, and the
skewed sf and fs processes move the inverter's self-bias point. We run each block's shortest
bench once at six of these crossings before the corners are closed. These runs are outside
CI, and every result is kept here, failures included.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_rc_high | ss | 1.62 V | -40 C | high |
| ss_low_hot | ss | 1.62 V | 125 C | typical |
| ff_low_hot | ff | 1.62 V | 125 C | typical |
| ff_high_cold | ff | 1.98 V | -40 C | typical |
| sf | sf | 1.80 V | 27 C | typical |
| fs | fs | 1.80 V | 27 C | typical |

## Running them

`make crossings` runs the sweep. Its configuration, crossings/temra_crossings.toml, includes
the element's own configuration (and through it the locked limits), so the cells, benches and
rows are exactly those of CI, and it adds the six corners. Each bench runs as its own
`signoff sim` at one corner with mismatch left out, three at a time, and writes its output to
build/crossings/CORNER/BENCH.log with the run folder beside it. S11 runs at 1.5 GHz only,
where the input capacitance costs the most. tcl/temra_crossings.tcl then reads the logs and
prints one table. The verdicts in it are signoff's, each row judged at the crossing against
the specification's limit. The specification sets power at typical only, so power is
recorded here and not judged. Figures that no row holds are printed without a limit.

| bench | blocks | row |
|---|---|---|
| conv | slices, mixers, rotators and LO driver | conv_gain (power recorded) |
| s11 | input match | s11 |
| bandwidth | baseband load and trim | bandwidth |
| stability | self-bias loop | stability |
| startup | self-bias loop | startup |

The table script reads a log as signoff prints it. It stops with an error on a missing log, a
line that it cannot read, a run that did not reach signoff's closing line, or a row whose
value disagrees with its figure. A bench that failed shows as "run failed" and its rows count
as failed.

## Results

The run is `make crossings` at commit 9fdfe05 on the schematic (no block is drawn yet),
started 2026-12-21 02:03 UTC by the machine's clock, on an Intel Xeon Processor at 2.00 GHz
with 8 cores shared with other users' runs. It took 6 601 s of wall time and 18 670
CPU-seconds of user time plus 139 s of system time (313 CPU-minutes). Every row was met at
every crossing, and no bench failed. The table is the script's output as printed.

| Figure | Limit | ss_cold_rc_high | ss_low_hot | ff_low_hot | ff_high_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| s11.s11_db (f_rf=1500000000.0) | at most -7 | -11.838 met | -13.75 met | -10.375 met | -10.38 met | -11.415 met | -12.304 met |
| s11.s11_db_0 (f_rf=1500000000.0) | none | -12.622 | -14.283 | -10.694 | -10.671 | -11.828 | -12.525 |
| s11.s11_db_1 (f_rf=1500000000.0) | none | -11.954 | -13.841 | -10.418 | -10.442 | -11.484 | -12.354 |
| s11.s11_db_2 (f_rf=1500000000.0) | none | -11.838 | -13.75 | -10.375 | -10.38 | -11.415 | -12.306 |
| s11.s11_db_3 (f_rf=1500000000.0) | none | -11.955 | -13.843 | -10.42 | -10.443 | -11.485 | -12.35 |
| s11.s11_db_4 (f_rf=1500000000.0) | none | -12.622 | -14.283 | -10.694 | -10.671 | -11.827 | -12.526 |
| s11.s11_db_5 (f_rf=1500000000.0) | none | -11.954 | -13.845 | -10.418 | -10.442 | -11.484 | -12.351 |
| s11.s11_db_6 (f_rf=1500000000.0) | none | -11.838 | -13.759 | -10.375 | -10.38 | -11.417 | -12.314 |
| s11.s11_db_7 (f_rf=1500000000.0) | none | -11.955 | -13.82 | -10.42 | -10.443 | -11.488 | -12.357 |
| s11.s11_db_8 (f_rf=1500000000.0) | none | -12.622 | -14.275 | -10.694 | -10.671 | -11.825 | -12.524 |
| s11.s11_db_9 (f_rf=1500000000.0) | none | -11.954 | -13.841 | -10.418 | -10.442 | -11.485 | -12.348 |
| s11.s11_db_10 (f_rf=1500000000.0) | none | -11.838 | -13.76 | -10.375 | -10.38 | -11.416 | -12.304 |
| s11.s11_db_11 (f_rf=1500000000.0) | none | -11.955 | -13.844 | -10.42 | -10.443 | -11.49 | -12.351 |
| s11.s11_db_12 (f_rf=1500000000.0) | none | -12.622 | -14.28 | -10.694 | -10.671 | -11.829 | -12.527 |
| s11.s11_db_13 (f_rf=1500000000.0) | none | -11.954 | -13.835 | -10.418 | -10.442 | -11.488 | -12.349 |
| s11.s11_db_14 (f_rf=1500000000.0) | none | -11.838 | -13.756 | -10.375 | -10.38 | -11.424 | -12.305 |
| s11.s11_db_15 (f_rf=1500000000.0) | none | -11.955 | -13.84 | -10.42 | -10.443 | -11.488 | -12.348 |
| startup.settle_ns | at most 1000 | 27.331 met | 22.628 met | 19.451 met | 16.809 met | 17.493 met | 19.968 met |
| bandwidth.bw_mhz | at least 32, at most 48 | 39.599 met | 32.773 met | 32.451 met | 47.133 met | 39.523 met | 39.791 met |
| bandwidth.bw_word0_mhz | none | 42.662 | 51.992 | 61.69 | 61.69 | 57.194 | 55.163 |
| bandwidth.bw_word15_mhz | none | 23.368 | 28.612 | 33.472 | 33.472 | 31.207 | 30.267 |
| bandwidth.trim_code | none | 1 | 6 | 10 | 10 | 8 | 7 |
| bandwidth.trim_clamped | none | 0 | 0 | 0 | 0 | 0 | 0 |
| conv.gain_db | at least 8 | 12.334 met | 9.8058 met | 11.027 met | 14.239 met | 12.909 met | 12.592 met |
| conv.power_mw | at most 30, at tt only | 8.3021 recorded | 12.245 recorded | 19.219 recorded | 39.03 recorded | 19.056 recorded | 22.943 recorded |
| stability.phase_margin_deg | at least 45 | 95.971 met | 104.3 met | 109.43 met | 112.16 met | 105.86 met | 108.85 met |
| stability.pm_gap_deg | none | 127.15 | 131.88 | 138.87 | 144.93 | 129.7 | 131.53 |
| stability.unity_gap_mhz | none | 1048.6 | 835.75 | 281.27 | 883.52 | 1316.4 | 1236.3 |
| stability.pm_held_deg | none | 95.971 | 104.3 | 109.43 | 112.16 | 105.86 | 108.85 |
| stability.unity_held_mhz | none | 139.91 | 154.13 | 144.79 | 210.77 | 190.06 | 194.57 |

Verdicts: 30 met, 0 missed, 0 failed, 6 recorded.

Bandwidth is the row with the least room. The held word gives 32.45 MHz at ff_low_hot and
32.77 MHz at ss_low_hot against the 32 MHz floor, and 47.13 MHz at ff_high_cold against 48
MHz. Gain is lowest at ss_low_hot (9.81 dB), S11 is worst at the two ff crossings (-10.4 dB),
and the loop keeps at least 96 degrees of margin. Power reaches 39.0 mW at ff_high_cold, which
the specification does not limit because it sets power at typical only.

## Bandwidth at code 2

The bandwidth bench at 9fdfe05 measures the held word at code 0 only. At code 2 (45 degrees)
the array's own load on the baseband is smallest and the bandwidth is lower, and the bench is
to take both codes and keep whichever is farther from 40 MHz. To see what that will show, we
ran copies of the bench's held-word deck from this run with the phase code held static, and
took the one-pole fit of the measurement script on that code's window (scratch runs in build/,
not in the repository). The decks are the schematic with the ff models and trim word 10, the
word chosen at ff_low_hot and at ff_high_cold, and with the ss models and word 6 at ss_low_hot.

| condition | code 0 | code 2 |
|---|---|---|
| ff, 27 C, 1.8 V, word 10 | 39.22 MHz | 37.51 MHz |
| ff, 125 C, 1.8 V, word 10 | 34.23 MHz | not run |
| ff_low_hot (125 C, 1.62 V), word 10 | 32.45 MHz (the bench) | 31.44 MHz |
| ff_high_cold (-40 C, 1.98 V), word 10 | 47.13 MHz (the bench) | not run |
| ss_low_hot (125 C, 1.62 V), word 6 | 32.77 MHz (the bench) | 32.22 MHz |

At ff_low_hot, code 2 gives 31.44 MHz, so the row will be missed there once the bench measures
code 2. ss_low_hot keeps 0.22 MHz. A different trim target cannot mend this. At ff the held
word moves the bandwidth from 0.80 times its room value (code 2, 125 C, 1.62 V) to 1.20 times
(code 0, -40 C, 1.98 V), a ratio of 1.50, and the window of 32 to 48 MHz is a ratio of 1.50
too, which leaves nothing for the trim's step of about 3.6%.

The cause is the array's share of the baseband load. Each node sees R_BB in parallel with about
4.5 (R_out + R_s/16), and by a nodal estimate with the values below the array's part is about
as large as R_BB's at ff, so the pole follows the switches' on-resistance and the inverter's
transconductance. A scratch operating point of one mixer switch and one rotator switch (gate at
the supply, source at 0 V, 1 mV across) and of one self-biased inverter slice, with the ff
models, gives these values.

| ff | 27 C, 1.8 V | 125 C, 1.8 V | 125 C, 1.62 V | -40 C, 1.98 V |
|---|---|---|---|---|
| mixer switch (1.5 um) on-resistance | 469 ohm | 611 ohm | 673 ohm | 350 ohm |
| rotator switch (3 um) on-resistance | 231 ohm | 300 ohm | 330 ohm | 172 ohm |
| R_s of a slice | 700 ohm | 911 ohm | 1003 ohm | 523 ohm |
| inverter gm of a slice | 5.80 mS | 4.92 mS | 4.48 mS | 7.09 mS |

R_s rises by 43% from room to 125 C and 1.62 V and falls by 25% at -40 C and 1.98 V. In the
same estimate, R_s carries about 70% of the change in the array's part, and the
transconductance the rest. R_BB adds about 5% at 125 C through the kit's
temperature coefficient of res_high_po (tc1 of 0.514e-3 per kelvin on the body).

What would mend it is a series resistance that moves less with temperature and supply. R_s
can be part switch and part res_high_po between Cac and the mixer. In the same estimate,
moving half of R_s (350 ohm at ff and room) from the switches into res_high_po narrows the
ratio from 1.50 to about 1.38, which leaves room for the trim step. Moving only the rotator's
part is not enough. Rotator switches of 9 um (their gates are static, so they cost no LO
power) with about 150 ohm of res_high_po reach only about 1.44, so the mixer switches must
grow too (3 um halves their resistance), and the LO driver must then be checked against its
8 mW budget. None of this has been simulated, and the gain, the gain law (which R_s holds)
and S11 must be run again after such a change.

## The fix, and the crossings run again

Commit 240b27d makes that change. Each slice now has a 400 ohm res_high_po between Cac and
the mixer, 3 um mixer switches and 6 um rotator switches, so R_s stays near 0.8 kohm and half
of it is poly. The LO driver's weak first-stage nfet went from 4.5 to 4.2 um, because the
heavier mixer gates had cut the gap between adjacent phases at ff to 2.7 ps. The bandwidth
bench, which now takes codes 0 and 2, was run again at the four crossings where the bandwidth
moves most, each with `signoff sim crossings/temra_crossings.toml bandwidth --corner C
--schematic` at commit 240b27d on the schematic. The row's figure is the value farther from
40 MHz.

| crossing | trim word | code 0 | code 2 | bw_mhz | row |
|---|---|---|---|---|---|
| ff_low_hot | 9 | 34.82 MHz | 33.76 MHz | 33.76 MHz | met |
| ss_low_hot | 6 | 34.59 MHz | 33.84 MHz | 33.84 MHz | met |
| ff_high_cold | 9 | 46.83 MHz | 44.00 MHz | 46.83 MHz | met |

At ff the held word now spans 33.76 to 46.83 MHz, a ratio of 1.39 in place of 1.50. The
fast, hot, low-supply case is kept as the row bandwidth_hot_low_supply of the element's
configuration (fast_hot's process, temperature, resistors and capacitors at 1.62 V), which
every sign-off run holds on the extracted array. The other benches were not run again at
the crossings after the change.

## The trim word at a crossing with res and cap high

The row asks for the trim word chosen at 27 C and 1.8 V for the corner's process, then held.
At ss_cold_rc_high the bench did the following. The header of each of its decks holds the ss
models and the kit's res_high and cap_high corner files, and each reading deck ends with
`.temp 27` and `.param vdd=1.8` after the bench's own defaults, so the two readings ran at
27 C and 1.8 V on the crossing's process, resistors and capacitors. They gave 42.66 MHz at
word 0 and 23.37 MHz at word 15, against 51.99 and 28.61 MHz at ss_low_hot (the same process
with typical resistors and capacitors), which is about 18% lower, as high resistors and
capacitors should make them. The procedure chose word 1, not clamped, and the held word gave
39.60 MHz at -40 C and 1.62 V.

The same look found that the held-word deck did not get the corner's supply. The element's
bench defaults set vdd=1.8 after the corner's header, and the held-word deck set nothing after
them, so before commit 9fdfe05 the held word ran at 1.8 V at every corner. A run of the
bandwidth bench at ss_cold_rc_high at commit d5d734f read 1.800 V on v(vdd) and gave
43.93 MHz, against 39.60 MHz at 1.62 V. Commit 9fdfe05 ends the held-word deck with the
corner's temperature and supply and fails any run whose v(vdd) is not the intended supply.
With it, the locked corners give 39.16 MHz at slow_cold (word 12) and 36.12 MHz at fast_hot
(word 5), from `signoff sim signoff/temra.toml bandwidth` at 9fdfe05 on the schematic, in
place of the 43.0 and 34.4 MHz of the sign-off run of 72c80bf.

## On the extracted array

After the array was redrawn with its supply straps, wide RF buses and new LO lines, the sweep
was run again on the extracted design: `make crossings` at commit 6c024b8, with the array
extracted and the LO driver and baseband load schematic, started 2026-12-21 22:17 UTC by the
machine's clock on an AMD EPYC with 8 cores, shared with one other worker's runs. The runs
took 1 579 s of wall time and 4 665 CPU-seconds of user time plus 52 s of system time (79
CPU-minutes). Every bench finished. The table step then stopped, because the bandwidth bench
now prints a second figure line for the row bandwidth_hot_low_supply, which sits at its own
supply (at = {vdd = 1.62}), and the table script took any second line for a corrupt log. The
script now keeps such a line as the row's own point and tabulates it (tests/crossings.test,
cases point-1 to point-8), and the table below is its output on the same logs. That row is
held at fast_hot only, so here it is recorded, not judged.

| Figure | Limit | ss_cold_rc_high | ss_low_hot | ff_low_hot | ff_high_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| s11.s11_db (f_rf=1500000000.0) | at most -7 | -9.7461 met | -10.528 met | -8.7262 met | -9.6244 met | -10.13 met | -10.572 met |
| s11.s11_db_0 (f_rf=1500000000.0) | none | -10.849 | -11.294 | -9.3009 | -10.159 | -10.998 | -11.402 |
| s11.s11_db_1 (f_rf=1500000000.0) | none | -9.901 | -10.636 | -8.8042 | -9.7071 | -10.244 | -10.704 |
| s11.s11_db_2 (f_rf=1500000000.0) | none | -9.7678 | -10.528 | -8.7262 | -9.6254 | -10.13 | -10.581 |
| s11.s11_db_3 (f_rf=1500000000.0) | none | -9.9167 | -10.633 | -8.8064 | -9.7109 | -10.271 | -10.73 |
| s11.s11_db_4 (f_rf=1500000000.0) | none | -10.794 | -11.267 | -9.3023 | -10.152 | -11.002 | -11.391 |
| s11.s11_db_5 (f_rf=1500000000.0) | none | -9.8921 | -10.638 | -8.8026 | -9.7068 | -10.245 | -10.721 |
| s11.s11_db_6 (f_rf=1500000000.0) | none | -9.7604 | -10.532 | -8.7275 | -9.6244 | -10.134 | -10.59 |
| s11.s11_db_7 (f_rf=1500000000.0) | none | -9.9106 | -10.648 | -8.8069 | -9.7112 | -10.273 | -10.709 |
| s11.s11_db_8 (f_rf=1500000000.0) | none | -10.8 | -11.276 | -9.2865 | -10.153 | -10.999 | -11.387 |
| s11.s11_db_9 (f_rf=1500000000.0) | none | -9.8977 | -10.635 | -8.8009 | -9.7072 | -10.253 | -10.704 |
| s11.s11_db_10 (f_rf=1500000000.0) | none | -9.7461 | -10.528 | -8.7262 | -9.6253 | -10.13 | -10.582 |
| s11.s11_db_11 (f_rf=1500000000.0) | none | -9.8948 | -10.632 | -8.805 | -9.7108 | -10.272 | -10.729 |
| s11.s11_db_12 (f_rf=1500000000.0) | none | -10.767 | -11.266 | -9.3006 | -10.152 | -10.998 | -11.39 |
| s11.s11_db_13 (f_rf=1500000000.0) | none | -9.8978 | -10.639 | -8.8034 | -9.7072 | -10.246 | -10.715 |
| s11.s11_db_14 (f_rf=1500000000.0) | none | -9.7504 | -10.532 | -8.7354 | -9.6246 | -10.148 | -10.572 |
| s11.s11_db_15 (f_rf=1500000000.0) | none | -9.8855 | -10.647 | -8.8068 | -9.7113 | -10.277 | -10.711 |
| startup.settle_ns | at most 1000 | 26.566 met | 21.18 met | 18.507 met | 16.932 met | 17.195 met | 19.179 met |
| bandwidth.bw_mhz | at least 32, at most 48 | 38.448 met | 34.679 met | 34.606 met | 45.617 met | 39.126 met | 40.29 met |
| bandwidth.bw_word0_mhz | none | 43.817 | 53.153 | 59.741 | 59.741 | 56.708 | 55.355 |
| bandwidth.bw_word15_mhz | none | 24.025 | 29.611 | 33.106 | 33.106 | 31.336 | 30.929 |
| bandwidth.trim_code | none | 2 | 6 | 9 | 9 | 8 | 7 |
| bandwidth.trim_clamped | none | 0 | 0 | 0 | 0 | 0 | 0 |
| bandwidth.bw_code0_mhz | none | 38.448 | 34.679 | 34.606 | 45.617 | 39.491 | 40.29 |
| bandwidth.bw_code2_mhz | none | 39.073 | 35.141 | 34.62 | 44.434 | 39.126 | 40.128 |
| bandwidth.bw_mhz (vdd=1.62) | at least 32, at most 48, at fast_hot only | 38.448 recorded | 34.679 recorded | 34.606 recorded | 41.439 recorded | 36.975 recorded | 37.658 recorded |
| conv.gain_db | at least 8 | 12.046 met | 10.435 met | 11.184 met | 13.596 met | 12.658 met | 12.587 met |
| conv.power_mw | at most 30, at tt only | 8.5506 recorded | 12.488 recorded | 19.529 recorded | 39.563 recorded | 19.435 recorded | 23.323 recorded |
| conv.lo_gap_ps | at least 0 | 9.5376 met | 20.857 met | 8.6988 met | -0.3314 missed | 4.4688 met | 9.1303 met |
| conv.lo_gap_01_ps | none | 9.5376 | 20.867 | 9.1408 | -0.1869 | 5.1001 | 9.2486 |
| conv.lo_gap_12_ps | none | 11.214 | 21.343 | 9.665 | -0.0753 | 4.5472 | 9.2096 |
| conv.lo_gap_23_ps | none | 11.359 | 20.938 | 9.4359 | -0.1524 | 4.7703 | 9.3395 |
| conv.lo_gap_30_ps | none | 10.351 | 20.857 | 8.6988 | -0.3314 | 4.4688 | 9.1303 |
| stability.phase_margin_deg | at least 45 | 94.914 met | 98.592 met | 107.05 met | 112.07 met | 104.09 met | 106.3 met |
| stability.pm_gap_deg | none | 121.83 | 124.21 | 133.47 | 138.24 | 125.16 | 126.76 |
| stability.unity_gap_mhz | none | 616.47 | 530.28 | 253.4 | 620.24 | 804.64 | 766.67 |
| stability.pm_held_deg | none | 94.914 | 98.592 | 107.05 | 112.07 | 104.09 | 106.3 |
| stability.unity_held_mhz | none | 132.1 | 142.73 | 136.38 | 196.02 | 178.17 | 182.01 |

- conv.lo_gap_ps missed at ff_high_cold: -0.3314 against at least 0
Verdicts: 35 met, 1 missed, 0 failed, 12 recorded

Bandwidth keeps its room on the extracted array. At ff_high_cold the held word gives 45.62 MHz
against 48 MHz (46.83 MHz on the schematic), and the low ends are 34.61 MHz at ff_low_hot and
34.68 MHz at ss_low_hot against 32 MHz (33.76 and 33.84 MHz on the schematic at code 2). S11
is worst at ff_low_hot (-8.73 dB), gain is lowest at ss_low_hot (10.44 dB), and the loop keeps
at least 94.9 degrees of margin.

One row missed. At ff_high_cold the LO gap, a row of the element's own added after the
schematic sweep, read -0.33 ps, so adjacent phases overlapped: fast devices on the highest
supply at -40 C make the driver's first stage fall fast enough to undo its skew. The fix is a
weaker first-stage nfet in the LO driver, 3.8 um in place of 4.2 um. Trial runs of the conv
bench at ff_high_cold with 3.4 and 2.8 um gave gaps of 14.6 and 27.1 ps and gains of 13.33 and
13.09 dB (13.60 dB with 4.2 um), so the smallest step that leaves a clear gap was taken. With
3.8 um, `signoff sim crossings/temra_crossings.toml conv --corner ff_high_cold` and the same
command on the element's configuration at slow_cold and fast_hot gave:

| point | gain | LO gap |
|---|---|---|
| ff_high_cold | 13.44 dB | 7.84 ps |
| slow_cold | 9.21 dB | 20.71 ps |
| fast_hot | 12.99 dB | 6.45 ps |

The crossing is kept as the row lo_gap_fast_cold of the element's configuration, the conv
bench at fast_hot's process and supply at -40 C, with fast_hot's resistors and capacitors
high where the crossing had them typical. The other benches were not run again at the
crossings after this change.

### Again after the baseband straps and the wider LO lines

The baseband buses then got metal5 straps and the LO lines grew to 0.8 um (the layout note), which
loads the baseband nodes and the LO lines a little more, so the sweep was run once more: `make
crossings` at commit ca1f89b on a clean clone, started 2026-12-22 00:39 UTC by the machine's
clock on the same AMD EPYC machine, which ran one `make typical-params` of about two minutes
beside it. The runs took 1 317 s of wall time and 3 884 CPU-seconds of user time plus 50 s of
system time (66 CPU-minutes). Every row was met at every crossing, and no bench failed. The table
is the script's output as printed. The row lo_gap_fast_cold now runs at each crossing as its own
point (temp=-40) and is recorded there, because it is held at fast_hot only.

| Figure | Limit | ss_cold_rc_high | ss_low_hot | ff_low_hot | ff_high_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| s11.s11_db (f_rf=1500000000.0) | at most -7 | -10.689 met | -11.661 met | -8.9728 met | -9.9077 met | -10.442 met | -11.068 met |
| s11.s11_db_0 (f_rf=1500000000.0) | none | -11.691 | -12.244 | -9.5257 | -10.426 | -11.315 | -11.896 |
| s11.s11_db_1 (f_rf=1500000000.0) | none | -10.815 | -11.736 | -9.0499 | -9.9943 | -10.57 | -11.199 |
| s11.s11_db_2 (f_rf=1500000000.0) | none | -10.732 | -11.661 | -8.9758 | -9.9078 | -10.442 | -11.096 |
| s11.s11_db_3 (f_rf=1500000000.0) | none | -10.84 | -11.743 | -9.0507 | -9.9935 | -10.569 | -11.191 |
| s11.s11_db_4 (f_rf=1500000000.0) | none | -11.661 | -12.224 | -9.5132 | -10.414 | -11.297 | -11.875 |
| s11.s11_db_5 (f_rf=1500000000.0) | none | -10.825 | -11.727 | -9.0503 | -10.001 | -10.567 | -11.2 |
| s11.s11_db_6 (f_rf=1500000000.0) | none | -10.689 | -11.669 | -8.9728 | -9.9089 | -10.447 | -11.068 |
| s11.s11_db_7 (f_rf=1500000000.0) | none | -10.823 | -11.751 | -9.0544 | -9.9923 | -10.576 | -11.218 |
| s11.s11_db_8 (f_rf=1500000000.0) | none | -11.629 | -12.233 | -9.5133 | -10.42 | -11.299 | -11.864 |
| s11.s11_db_9 (f_rf=1500000000.0) | none | -10.838 | -11.735 | -9.0492 | -9.9974 | -10.57 | -11.183 |
| s11.s11_db_10 (f_rf=1500000000.0) | none | -10.754 | -11.663 | -8.9757 | -9.9077 | -10.442 | -11.081 |
| s11.s11_db_11 (f_rf=1500000000.0) | none | -10.863 | -11.746 | -9.0505 | -9.9939 | -10.568 | -11.231 |
| s11.s11_db_12 (f_rf=1500000000.0) | none | -11.662 | -12.223 | -9.5126 | -10.413 | -11.297 | -11.833 |
| s11.s11_db_13 (f_rf=1500000000.0) | none | -10.815 | -11.739 | -9.0509 | -10.001 | -10.568 | -11.196 |
| s11.s11_db_14 (f_rf=1500000000.0) | none | -10.697 | -11.667 | -8.9788 | -9.9092 | -10.447 | -11.069 |
| s11.s11_db_15 (f_rf=1500000000.0) | none | -10.829 | -11.745 | -9.0543 | -9.9926 | -10.576 | -11.2 |
| startup.settle_ns | at most 1000 | 27.8 met | 22.499 met | 19.09 met | 17.393 met | 17.881 met | 19.82 met |
| bandwidth.bw_mhz | at least 32, at most 48 | 38.936 met | 34.523 met | 34.831 met | 45.703 met | 40.287 met | 39.068 met |
| bandwidth.bw_word0_mhz | none | 41.532 | 50.473 | 57.887 | 57.887 | 54.655 | 53.357 |
| bandwidth.bw_word15_mhz | none | 23.27 | 28.525 | 32.19 | 32.19 | 30.632 | 30.197 |
| bandwidth.trim_code | none | 1 | 5 | 8 | 8 | 7 | 7 |
| bandwidth.trim_clamped | none | 0 | 0 | 0 | 0 | 0 | 0 |
| bandwidth.bw_code0_mhz | none | 38.936 | 34.523 | 34.831 | 45.703 | 40.287 | 39.068 |
| bandwidth.bw_code2_mhz | none | 39.499 | 35.043 | 34.96 | 44.982 | 39.789 | 39.159 |
| bandwidth.bw_mhz (vdd=1.62) | at least 32, at most 48, at fast_hot only | 38.936 recorded | 34.523 recorded | 34.831 recorded | 41.031 recorded | 37.193 recorded | 36.447 recorded |
| conv.gain_db | at least 8 | 11.792 met | 9.9967 met | 11.003 met | 13.441 met | 12.523 met | 12.461 met |
| conv.power_mw | at most 30, at tt only | 8.6466 recorded | 12.533 recorded | 19.692 recorded | 39.857 recorded | 19.672 recorded | 23.55 recorded |
| conv.lo_gap_ps | at least 0 | 22.786 met | 34.293 met | 15.024 met | 7.2881 met | 10.779 met | 14.541 met |
| conv.lo_gap_01_ps | none | 22.786 | 34.529 | 15.024 | 7.2953 | 11.69 | 14.541 |
| conv.lo_gap_12_ps | none | 22.963 | 35.174 | 15.685 | 7.6813 | 12.138 | 14.877 |
| conv.lo_gap_23_ps | none | 24.386 | 34.293 | 15.386 | 7.3969 | 11.016 | 14.73 |
| conv.lo_gap_30_ps | none | 24.068 | 34.416 | 15.237 | 7.2881 | 10.779 | 14.55 |
| conv.lo_gap_ps (temp=-40) | at least 0, at fast_hot only | 22.786 recorded | 22.793 recorded | 15.614 recorded | 7.2881 recorded | 8.0375 recorded | 13.845 recorded |
| stability.phase_margin_deg | at least 45 | 94.891 met | 98.543 met | 107.01 met | 112.04 met | 104.06 met | 106.28 met |
| stability.pm_gap_deg | none | 121.84 | 124.22 | 133.48 | 138.27 | 125.18 | 126.78 |
| stability.unity_gap_mhz | none | 616.37 | 529.91 | 253.38 | 620.29 | 804.65 | 766.9 |
| stability.pm_held_deg | none | 94.891 | 98.543 | 107.01 | 112.04 | 104.06 | 106.28 |
| stability.unity_held_mhz | none | 132 | 142.53 | 136.28 | 195.86 | 178.01 | 181.88 |

Verdicts: 36 met, 0 missed, 0 failed, 18 recorded

Bandwidth gives 45.70 MHz at ff_high_cold against 48 MHz, and 34.52 MHz at ss_low_hot and
34.83 MHz at ff_low_hot against 32 MHz. The LO gap is narrowest at ff_high_cold, 7.29 ps. S11
is worst at ff_low_hot (-8.97 dB), gain is lowest at ss_low_hot (10.00 dB), and the loop keeps
at least 94.9 degrees of margin.

## What was not run

Only the five shortest benches ran at the crossings. The law, sixteen, noise and iip3 benches
did not, S11 ran at 1.5 GHz only, and no mismatch sample was drawn. The first sweep ran on the
schematic, and after the change of commit 240b27d only the bandwidth bench was run again, at
three crossings. The second sweep ran on the extracted array, after the LO driver's change only
the conv bench was run again, at ff_high_cold, and the third sweep ran on the extracted array
of commit ca1f89b with every change of this round in it.

The footer, the LO driver's NAND stage and the lower Rf of commit 2c49532 move the baseband a
little (the conversion gain at tt fell from 12.58 to 12.27 dB, and the bandwidth at tt rose
from 39.6 to 39.9 MHz), and the crossings were not run on them. Nor was the baseband load of
commit e573cee, whose R_BB rose from 350 to 390 ohm with its capacitors scaled by 0.947. Its
two hardest crossings are rows of every sign-off run: the bandwidth at fast_hot's process and
125 C on 1.62 V (33.37 MHz in the sign-off run of commit 24c93ce, array extracted), and the
gain at slow_cold's process and passives at 125 C and 1.62 V at the trimmed word, which stands
in for ss_low_hot with the slow corner's own resistors (8.58 dB in the same run). The sweep is run next on the fully drawn
design, whose drawn load moves the bandwidth more.
