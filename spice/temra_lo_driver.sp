* Temra LO driver, four chains of a NAND with en and an inverter

* Stage 1 is skewed on purpose. Its output falls slowly and rises fast, which delays the output
* rise and advances the output fall, so the time above the 0.45 V switch threshold stays just
* under a quarter period at every corner and adjacent phases never conduct together. The
* narrowest gap is at ff, 1.98 V and -40 C, a crossing outside the locked corners, where a
* 4.2 um first nfet let adjacent phases overlap.
* Stage 1 is a NAND of the LO phase and en, so every lod line stays low in power-down. The en
* nfet sits at the vss end and is 60 um wide, so the stack pulls down like the single 3.8 um
* nfet of the inverter it replaced at every corner (within 1.3 ps at the 0.45 V crossing in a
* block run with sixteen mixer gates and 126 fF on each line). Two nfets of equal width shifted
* the crossing by up to 16 ps, differently at each corner, because the lower one's resistance
* moves with temperature. The en pfet is the smallest the kit draws, because its drain on the
* middle node delays the output's rise, and at 1 um it cost 0.04 dB of gain at slow_cold.

.subckt temra_lo_driver lo_0 lo_90 lo_180 lo_270 en lod_0 lod_1 lod_2 lod_3 vdd vss

* phase 0
xn1_0 mid_0 lo_0 foot_0 vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ weak, slow fall of mid_0 delays the output rise
xe1_0 foot_0 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 um, a small series resistance under the LO nfet
xp1_0 mid_0 lo_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 m=5 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 22 um, fast rise of mid_0 advances the output fall
xq1_0 mid_0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the smallest, since its drain loads mid_0; holds it high in power-down
xn2_0 lod_0 mid_0 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 24 um, short tail through 0.45 V into about 0.15 pF
xp2_0 lod_0 mid_0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 m=10 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 48 um, twice the nfet, rise under 80 ps at ss

* phase 90, sized as phase 0
xn1_1 mid_1 lo_90 foot_1 vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xe1_1 foot_1 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1_1 mid_1 lo_90 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 m=5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xq1_1 mid_1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2_1 lod_1 mid_1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xp2_1 lod_1 mid_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 m=10 ad=1.392 as=1.392 pd=10.18 ps=10.18

* phase 180, sized as phase 0
xn1_2 mid_2 lo_180 foot_2 vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xe1_2 foot_2 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1_2 mid_2 lo_180 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 m=5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xq1_2 mid_2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2_2 lod_2 mid_2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xp2_2 lod_2 mid_2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 m=10 ad=1.392 as=1.392 pd=10.18 ps=10.18

* phase 270, sized as phase 0
xn1_3 mid_3 lo_270 foot_3 vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
xe1_3 foot_3 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1_3 mid_3 lo_270 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 m=5 ad=1.276 as=1.276 pd=9.38 ps=9.38
xq1_3 mid_3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2_3 lod_3 mid_3 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 m=5 ad=1.392 as=1.392 pd=10.18 ps=10.18
xp2_3 lod_3 mid_3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 m=10 ad=1.392 as=1.392 pd=10.18 ps=10.18

.ends temra_lo_driver
