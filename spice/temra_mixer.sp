* Temra 25% passive current mixer of one slice

.subckt temra_mixer rf_s m0 m1 m2 m3 lod_0 lod_1 lod_2 lod_3 vss

* series resistor, 400 ohm
* Half of the slice's non-rotating series resistance is poly rather than switch channel. The
* channel's resistance rises by half from 27 C at 1.8 V to 125 C at 1.62 V, while the poly's
* rises by 5%, so the baseband pole, which the series resistance sets in part, moves less over
* temperature and supply than the trim at 27 C can allow for. Head 115 ohm, body 285 ohm.
xrs rf_s rf_m vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* switches, 265 ohm each
* Kept small: with the rotator switch and the series resistor they form the slice's series
* resistance of about 0.8 kohm, which holds the gain law.
xsw0 rf_m lod_0 m0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw1 rf_m lod_1 m1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw2 rf_m lod_2 m2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw3 rf_m lod_3 m3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends temra_mixer
