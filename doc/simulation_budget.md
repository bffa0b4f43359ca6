# Simulation budget

Almost all of the sign-off run is ngspice transients of the whole element: about 400 MOSFETs
(sixteen slices of two inverter devices, four mixer switches and sixteen rotator switches, the
LO drivers and the trim switches), the kit's resistor and MIM models, and the decoder
co-simulated in Icarus. The LO edges set the step, so the cost grows with simulated time, at
104 to 130 time points a nanosecond in the transient benches.

## Transient of the sign-off run

The benches of signoff/temra.toml simulate 12.30 us of transient over their rows' corners and
samples, against 21.8 us in the first sign-off run (commit 72c80bf). The totals below are
computed from the decks. The cut windows gave 11.98 us. The row bandwidth_hot_low_supply,
which the crossed corners added afterwards, runs the bandwidth bench once more (320 ns), and
that takes the run 0.30 us past the 12 us aimed at. No further window was cut for it, because
the tone windows already sit at the floor of the step response below, and the iip3 window
would need every blocker product in its fit.

| bench | runs | transient each | total | before |
|---|---|---|---|---|
| s11 | 9 (three corners, three frequencies) | 560 ns (16 codes of 35 ns) | 5 040 ns | 10 080 ns |
| law | 13 (three corners, ten mismatch samples at tt) | 300 ns (4 codes of 75 ns) | 3 900 ns | 6 760 ns |
| sixteen | 1 | 1 200 ns (16 codes of 75 ns) | 1 200 ns | 2 080 ns |
| bandwidth | 3 corners and fast_hot at 1.62 V, three ngspice runs each | 80 + 80 + 160 ns | 1 280 ns | 1 170 ns |
| startup | 3 | 100 ns | 300 ns | 1 200 ns |
| conv | 3 | 75 ns | 225 ns | 390 ns |
| noise | 3 | 75 ns (new baseband part) | 225 ns | none |
| iip3 | 1 | 130 ns | 130 ns | 130 ns |
| all | | | 12 300 ns | 21 810 ns |

The planted circuit fault reruns conv at the three corners (225 ns), and
signoff/temra_array.toml adds conv at the three corners (225 ns). Its layout fault needs LVS
only.

## What was cut, and why

The tone figures (conv, law, sixteen, bandwidth and the noise bench's gain) used to take the
+10 MHz Fourier term over one whole 100 ns period after 30 ns of settling. They now fit DC and
the terms at +10 and -10 MHz by least squares to a 50 ns window, half a period, after 25 ns
of settling. DC and the image must be in the fit, because over half a period they are not
orthogonal to the wanted term. The outputs carry a DC offset of their own, and in the tests
5 mV of it moves the plain +10 MHz term by 0.7 dB and 17 degrees.

The 25 ns come from the step response. The agreement check of commit 219a9fa
(`temra_measure.tcl agreement`) was run on the law waveforms of commit a0f50d9 (130 ns a
code) with the window placed at different settling times after each code step. The error
falls by a factor of 2 to 4 for every 5 ns, a time constant of 4 to 7 ns that is longest at
fast_hot, until it meets a floor of about 0.01 dB and 0.07 degree near 25 ns, where more
settling no longer helps. Worst of codes 0 to 3, gain and phase:

| settling | tt | slow_cold | fast_hot |
|---|---|---|---|
| 10 ns | 0.105 dB, 0.48 deg | 0.072 dB, 0.31 deg | 0.202 dB, 0.77 deg |
| 15 ns | 0.030 dB, 0.17 deg | 0.019 dB, 0.16 deg | 0.082 dB, 0.32 deg |
| 20 ns | 0.004 dB, 0.06 deg | 0.010 dB, 0.08 deg | 0.028 dB, 0.11 deg |
| 25 ns | 0.009 dB, 0.07 deg | 0.003 dB, 0.05 deg | 0.007 dB, 0.05 deg |
| 30 ns | 0.008 dB, 0.07 deg | 0.003 dB, 0.05 deg | 0.001 dB, 0.03 deg |

The bandwidth bench keeps 30 ns of settling, 80 ns a code. Its reading at word 15 and 27 C
puts the pole at 28 MHz at fast_hot (a 5.7 ns time constant), where 25 ns left the +10 MHz
term 0.032 dB off and 30 ns left 0.008 dB.

S11 used the Fourier terms of v(rf_in) and the source current over 40 ns, which hold whole
periods of the tone and the LO 25 MHz above it. It now fits a 20 ns window after 15 ns of
settling. A 20 ns window holds only half a period of the 25 MHz between tone and LO, and the
port carries the mixer's products, so the fit holds DC, the tone, the LO and the three largest
products. At 1.5 GHz and slow_cold these are, against the tone's 5.4 mV:

| term | voltage at the port |
|---|---|
| 3 f_lo + 25 MHz, the signal on the LO's third harmonic | 0.34 mV |
| 4 f_lo, the kick of the switching | 0.84 mV |
| 5 f_lo - 25 MHz, the signal on the LO's fifth harmonic | 0.25 mV |
| f_lo, 2 f_lo and 3 f_lo | under 3 nV, cancelled by the four phases |

A fit with the LO's first three harmonics in place of these products agreed with the 40 ns
term within 0.055 dB. With the products it agrees within 0.024 dB at every corner and
settling from 15 to 30 ns.

The start-up run is cut from 400 to 100 ns. The supply reaches 90% at 18 ns and every node
settles 35 to 43 ns into the run at the corners, and settle_ns takes each node's final value
from the end of the run. Cutting the
400 ns waveforms of commit a0f50d9 to 100 ns moves settle_ns by at most 0.07 ns.

The iip3 bench keeps its 130 ns run and 100 ns Fourier window, because its two blockers, the
reference tone and their many products would all have to be in a fit. The decoder's clock
went from 10 to 5 ns, so that code steps on the 75 ns and 35 ns marks are registered 1 ns
after they are applied. It cost no measurable time points (116.9 a nanosecond in the law bench
at tt, against 116.0 with the 10 ns clock). The simulator options stay at the defaults with xtrtol=7.

## Agreement on the same waveforms

Each figure was taken both ways from one waveform of the benches of commit a0f50d9 (signoff
sim, schematic, one run per corner): the Fourier term over the last 100 ns (40 ns for S11) of
each code, and the least-squares fit over the window that a short run would have. The
required agreement was 0.02 dB and 0.1 degree for the tone terms and 0.1 dB for S11.

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| law, codes 0 to 3 | worst gain difference | -0.0092 dB | 0.0032 dB | -0.0074 dB |
| law, codes 0 to 3 | worst phase difference | 0.068 deg | 0.050 deg | -0.050 deg |
| law | law_pp_db, Fourier / fit | 0.4829 / 0.4836 | 0.3924 / 0.3935 | 0.3809 / 0.3852 |
| law | phase_rms_deg, Fourier / fit | 1.4266 / 1.4331 | 1.4471 / 1.4184 | 1.4287 / 1.4210 |
| s11, 1.5 GHz, 16 codes | worst s11_db difference | -0.0174 dB | 0.0095 dB | -0.0240 dB |
| s11, 1.5 GHz | s11_db, Fourier / fit | -11.956 / -11.954 | -14.754 / -14.747 | -8.860 / -8.859 |
| bandwidth, trimmed word | +10 / +40 MHz term difference | 0.003 / 0.000 dB | 0.002 / 0.003 dB | 0.002 / -0.001 dB |
| bandwidth, word 15 at 27 C | +10 / +40 MHz term difference | 0.003 / -0.003 dB | 0.003 / 0.000 dB | -0.008 / -0.001 dB |
| conv | power_mw, Fourier / fit | 21.185 / 21.188 | | |

The S11 rows are for 15 ns of settling, and 20 to 30 ns gave no larger difference. The
bandwidth rows are for 30 ns of settling. The bandwidth figures themselves moved by at most
0.08% at the trimmed word and 0.14% at word 15, and by up to 0.6% at word 0 (55.99 against
55.67 MHz at tt), because a reading above 50 MHz hangs on a small ratio of the two terms.

The short decks of commit f28c3f4 were then run once at each corner (schematic). They
give law_pp_db of 0.4765, 0.3918 and 0.3897 dB and phase_rms_deg of 1.406, 1.429 and 1.413
degrees at tt, slow_cold and fast_hot, sixteen gives 0.4807 dB and 16 codes in step at tt, and
S11 at fast_hot and 1.5 GHz gives -8.857 dB against -8.860 dB from the 40 ns term.

## Rate and minutes

The law bench at tt was first run alone on the machine (signoff sim, schematic, commit
72c80bf): 520 ns took 352.8 CPU-seconds in 60 321 time points, 68 CPU-seconds per 100 ns. The
short decks were measured with the machine shared by four users (a load of 6 to 8 on 8
cores), where the same work takes about 2.5 times the CPU time:

| bench | slowest measured run | wall time | minutes set |
|---|---|---|---|
| sixteen | tt, 140 047 time points | 33 min | 70 |
| s11 | fast_hot, 1.5 GHz, 72 925 time points | 17 min | 45 |
| law | slow_cold, 35 307 time points | 8.1 min | 20 |
| bandwidth | slow_cold, three runs, 35 473 time points | 8.8 min | 20 |
| iip3 | tt, 15 091 time points | 3.4 min | 10 |
| startup | fast_hot, 10 105 time points | 2.5 min | 5 |
| conv | tt, 8 752 time points | 2.0 min | 5 |
| noise | slow_cold, 8 503 time points and the .noise runs | 1.8 min | 5 |

Minutes are twice the measured wall time, rounded up, for a machine twice as slow. The S11
runs at tt were the slowest of the long runs (1.18 times fast_hot), so S11 gets 45 minutes.
The first sign-off run (commit 72c80bf) took 29.0 minutes of wall time on 8 cores for 21.8 us
in 218 CPU-minutes. The minutes set today are those of the configuration, raised once the array
was simulated extracted (sixteen 90, s11 60, law and bandwidth 30, iip3 15, conv, startup and
noise 10, stability 5).

Things tried on the conv bench, each against the defaults (14 259 time points, 11.469 dB, an
earlier sizing of the element):

| change | time points | gain | kept |
|---|---|---|---|
| abstol=1e-9, vntol=1e-4, chgtol=1e-12 | 7 691 | 11.601 dB | no, 0.13 dB bias |
| abstol=1e-9, vntol=1e-4, chgtol=1e-13 | 10 858 | 11.524 dB | no, 0.06 dB bias |
| reltol=2e-3 | 11 913 | 11.543 dB | no, 0.07 dB bias |
| reltol=1e-4 (reference) | 34 316 | 11.454 dB | no, 2.4 times the steps |
| decoder replaced by static sources | 14 270 | 11.470 dB | no, the decoder must act; it costs 14% of CPU |
| bypass=1 (an earlier deck of the core alone) | about 1% fewer | 0.004 dB | no, 8% of CPU |

XSPICE would otherwise cut trtol to 1 for the whole circuit and double the steps, so the
configuration sets xtrtol=7.

## Rate on the extracted array

Once LVS passed, the conv bench at tt was run alone on an idle machine (`signoff sim
signoff/temra.toml conv --corner tt --samples 0 -j 1`, commit e589eaa, Intel Xeon Processor at
2.00 GHz, 8 cores): 75 ns took 160.2 CPU-seconds of ngspice in 7 559 time points, 214
CPU-seconds per 100 ns and 21.2 ms a point. The schematic rate of the first run was 68
CPU-seconds per 100 ns. The rise is in the cost of a time point, 21.2 ms against 5.9 ms in
that first run (352.8 CPU-seconds for 60 321 points), while the points a nanosecond fell from
116 to 101. doc/layout.md measured 12.4 ms a point on the extracted array against 9.2 ms on
the schematic of the same design, two runs at a time on a shared machine, so the extraction
accounts for a factor of about 1.35. The rest was not separated, because the present design's
wider switches and series resistor were not timed on the schematic alone on an idle machine.
Under the full load of the sign-off run the same run took 201.4 CPU-seconds (268 a 100 ns).

## Sign-off run on the extracted array

`.ci/run` on a clean clone of commit e589eaa, with an empty HOME, on an Intel Xeon Processor at
2.00 GHz with 8 cores and nothing else running, passed in 70.4 minutes of wall time and 26 963
CPU-seconds of user time plus 128 of system time (451 CPU-minutes, 641% of one core). The
element's configuration ended in SIGNOFF OPEN with only the parts not built yet open (its spec
check took 3 800 s, its planted fault 188 s), and the drawn array's in SIGNOFF PASS (DRC,
LVS, extraction, its conv row in 181 s and its layout fault in 16 s). The ngspice analysis
time of the element's spec check, from the runs' own logs:

| bench | ngspice runs | time points | analysis CPU-seconds |
|---|---|---|---|
| s11 | 9 | 509 376 | 10 503 |
| law | 13 | 391 548 | 8 637 |
| sixteen | 1 | 120 167 | 2 590 |
| bandwidth | 12 | 125 282 | 2 570 |
| startup | 3 | 28 566 | 609 |
| conv | 3 | 22 333 | 600 |
| noise | 3 | 21 658 | 400 |
| iip3 | 1 | 13 131 | 270 |
| all | | 1 232 061 | 26 180 |

CI aims at 30 minutes on 8 cores. This run took 70 minutes, so the aim is missed, and it
stays. The simulated time was cut from 21.8 to 12.3 us, but every 100 ns of the extracted
element costs about three times the first schematic's, so the CPU time rose from 218 to 451
CPU-minutes. On a machine twice as slow with 2 cores the same run would need about 7.5 hours,
far past CI's 120 minutes. The wall time also has a tail that the CPU total does not show: the
bandwidth bench at fast_hot and 1.62 V runs its three ngspice runs one after another and
started last, so the spec check ended with about ten minutes on one core.

## Sign-off run with the model, the decoder and the flow

`.ci/run` on a clean clone of commit 6a46232, with an empty HOME, on the same machine (Intel
Xeon Processor at 2.00 GHz, 8 cores, nothing else running), passed in 91.8 minutes of wall
time and 29 626 CPU-seconds of user time plus 180 of system time (497 CPU-minutes, 541% of one
core). Both configurations ended in SIGNOFF PASS. The element's spec check took 4 333 s and
its three planted faults 916 s, and the drawn array's checks took the same as before (spec
186 s, fault 14 s). The figures of every bench that ran before are the same to the last
printed digit. The ngspice analysis time of the element's spec check:

| bench | ngspice runs | time points | analysis CPU-seconds |
|---|---|---|---|
| s11 | 9 | 509 376 | 11 947 |
| law | 13 | 391 548 | 9 174 |
| bandwidth | 12 | 125 282 | 3 088 |
| sixteen | 1 | 120 167 | 2 855 |
| model | 6 | 67 253 | 1 412 |
| startup | 3 | 28 566 | 650 |
| conv | 3 | 22 333 | 495 |
| noise | 3 | 21 658 | 410 |
| iip3 | 1 | 13 131 | 319 |
| all | | 1 299 314 | 30 350 |

The model bench adds 226 ns of transient a corner (the 151 ns block run and the 75 ns core at
code 0), 0.68 us in the spec check and as much again in its planted fault, which ngspice ran
in 1 376 CPU-seconds. The whole run now simulates 13.66 us of transient. The decoder bench
runs in Icarus in a few seconds, and the flow took 165 s of one core when it was run alone.
For the same time points, the benches that ran before took between 18% less (conv) and 20%
more (bandwidth) CPU than in the run of e589eaa. Their circuit and decks are unchanged, so we
put the spread down to the load on the machine while each one ran.

The wall time grew by 21 minutes, more than the CPU (46 CPU-minutes), because the model bench
is listed last and the faults start only after the spec check: the model's planted fault ran
its three corners after every bench had finished. The 30-minute aim stays missed. On a machine
twice as slow with 2 cores this run would need about 8.3 hours, far past CI's 120 minutes.

## Sign-off run of 392968d

`.ci/run` on a clean clone of commit 392968d, which moved the command benches' shared
procedures into one file and changed no deck or circuit, passed on the same machine (Intel
Xeon Processor at 2.00 GHz, 8 cores, nothing else running) in 74.3 minutes of wall time and
27 923 CPU-seconds of user time plus 155 of system time (468 CPU-minutes, 629% of one core).
Both configurations ended in SIGNOFF PASS, with the element's spec check in 3 678 s and its
faults in 602 s. It simulated the same 13.66 us of transient, and every figure equals the run
of 6a46232. The same 1 299 314 time points took 26 320 CPU-seconds of ngspice analysis against
30 350 in that run (s11 10 542, law 8 011, bandwidth 2 627, sixteen 2 635, model 1 030), so
the 17 minutes of wall time between the two runs are the machine's load, not the design.

## Sign-off run with the review's repairs

`.ci/run` on a clean clone of commit bedc5eb, with an empty HOME, on an AMD EPYC machine with
8 cores and nothing else running, passed in 23.9 minutes of wall time and 8 192 CPU-seconds of
user time plus 83 of system time (138 CPU-minutes, 577% of one core). Both configurations
ended in SIGNOFF PASS. The element's spec check took 1 042 s and its three planted faults
308 s, and the drawn array's spec check 54 s. The ngspice transient time of the element's spec
check, from the runs' own logs:

| bench | ngspice runs | time points | transient CPU-seconds |
|---|---|---|---|
| s11 | 9 | 509 376 | 2 918 |
| law | 13 | 391 548 | 2 198 |
| bandwidth | 12 | 125 282 | 682 |
| sixteen | 1 | 120 167 | 677 |
| model | 6 | 98 488 | 475 |
| startup | 3 | 28 566 | 141 |
| conv | 3 | 22 333 | 121 |
| noise | 3 | 21 658 | 89 |
| iip3 | 1 | 13 131 | 72 |
| all | | 1 330 549 | 7 373 |

Every bench but the model ran the same time points as in the run of 392968d. The model
bench's block run grew from 151 to 251 ns and its core run from 75 to 80 ns, because Y_A is now
read over 100 ns at each code and the core carries the 40 MHz tone with the bandwidth bench's
30 ns of settling. That is 0.32 us more in the spec check and as much again in its planted
fault, so the whole run simulates 14.29 us. The conv deck also writes the four LO lines at the
simulator's own time points, which adds no time point.

This machine is about four times as fast a time point as the Intel Xeon machine of the runs
above: the conv run at tt took 40.0 CPU-seconds for its 7 559 points, against 160.2 there on
an idle machine and 179.6 on another AMD EPYC machine of this kind under the load of a whole
sign-off run. The 30-minute aim is therefore met on this machine and missed on the others,
and the run's CPU has not fallen. The run of e1e7aac took 535 CPU-minutes on the slowest
machine measured, and at that rate 2 cores would need about 4.5 hours, past CI's 120 minutes.
