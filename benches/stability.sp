* Temra stability of the self-bias loop through the feedback resistors, by Tian's method

* The core is wired here as in temra_core, but with the gate bus and the feedback return bus
* apart, so that the probe can sit between them. Every return path of the loop crosses it.

.param vdd=1.8 lo_state=0 vinj=1 iinj=0

* supply
vvdd vdd 0 {vdd}

* RF port, quiet 50 ohm source
rsrc rf_in 0 50

* LO held: lo_state 0 is the gap with every phase low, 1 holds phase 0 high
vlo0 lo_0 0 {vdd*lo_state}
vlo1 lo_90 0 0
vlo2 lo_180 0 0
vlo3 lo_270 0 0

* code 0 and trim word 7, static, en tied high
xarray rf_in rf_g rf_fb lod_0 lod_1 lod_2 lod_3
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0
+ bb_ip bb_qp bb_in bb_qn vdd vdd 0 temra_array
xlo lo_0 lo_90 lo_180 lo_270 vdd lod_0 lod_1 lod_2 lod_3 vdd 0 temra_lo_driver
xbb bb_ip bb_qp bb_in bb_qn vdd vdd vdd 0 0 temra_bb_load

* wire estimates of temra_core and the next stage
cw_lod_0 lod_0 0 4f
cw_lod_1 lod_1 0 4f
cw_lod_2 lod_2 0 4f
cw_lod_3 lod_3 0 4f
cw_bb_ip bb_ip 0 15f
cw_bb_qp bb_qp 0 15f
cw_bb_in bb_in 0 15f
cw_bb_qn bb_qn 0 15f
cload_ip bb_ip 0 0.5p
cload_qp bb_qp 0 0.5p
cload_in bb_in 0 0.5p
cload_qn bb_qn 0 0.5p

* loop probe, feedback side first
vprobe rf_fb rf_g dc 0 ac {vinj}
iprobe 0 rf_fb dc 0 ac {iinj}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gap: voltage then current injection
ac dec 20 1k 100g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1k 100g

* phase 0 held
alterparam lo_state=1
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 1k 100g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1k 100g

* return ratio, Wiedmann's form of Tian's double injection
let gap = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(rf_fb)-ac1.v(rf_fb)*ac2.i(vprobe))+ac1.v(rf_fb)+ac2.i(vprobe)))
let held = -1/(1-1/(2*(ac3.i(vprobe)*ac4.v(rf_fb)-ac3.v(rf_fb)*ac4.i(vprobe))+ac3.v(rf_fb)+ac4.i(vprobe)))
let gap_re = real(gap)
let gap_im = imag(gap)
let held_re = real(held)
let held_im = imag(held)
wrdata stability.txt gap_re gap_im held_re held_im
.endc

.end
