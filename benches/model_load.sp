* Temra block run: the baseband load at every trim word, one node driven at 10 MHz

* Word k is the load xload_k, whose bb_ip is driven and whose other nodes are grounded. The
* trim lines sit on the supply or on ground, as the static trim word does in the core.

.param vdd=1.8

vvdd vdd 0 {vdd}

vdrive_0 node_0 0 dc 0 ac 1
xload_0 node_0 0 0 0 0 0 0 0 0 temra_bb_load
vdrive_1 node_1 0 dc 0 ac 1
xload_1 node_1 0 0 0 vdd 0 0 0 0 temra_bb_load
vdrive_2 node_2 0 dc 0 ac 1
xload_2 node_2 0 0 0 0 vdd 0 0 0 temra_bb_load
vdrive_3 node_3 0 dc 0 ac 1
xload_3 node_3 0 0 0 vdd vdd 0 0 0 temra_bb_load
vdrive_4 node_4 0 dc 0 ac 1
xload_4 node_4 0 0 0 0 0 vdd 0 0 temra_bb_load
vdrive_5 node_5 0 dc 0 ac 1
xload_5 node_5 0 0 0 vdd 0 vdd 0 0 temra_bb_load
vdrive_6 node_6 0 dc 0 ac 1
xload_6 node_6 0 0 0 0 vdd vdd 0 0 temra_bb_load
vdrive_7 node_7 0 dc 0 ac 1
xload_7 node_7 0 0 0 vdd vdd vdd 0 0 temra_bb_load
vdrive_8 node_8 0 dc 0 ac 1
xload_8 node_8 0 0 0 0 0 0 vdd 0 temra_bb_load
vdrive_9 node_9 0 dc 0 ac 1
xload_9 node_9 0 0 0 vdd 0 0 vdd 0 temra_bb_load
vdrive_10 node_10 0 dc 0 ac 1
xload_10 node_10 0 0 0 0 vdd 0 vdd 0 temra_bb_load
vdrive_11 node_11 0 dc 0 ac 1
xload_11 node_11 0 0 0 vdd vdd 0 vdd 0 temra_bb_load
vdrive_12 node_12 0 dc 0 ac 1
xload_12 node_12 0 0 0 0 0 vdd vdd 0 temra_bb_load
vdrive_13 node_13 0 dc 0 ac 1
xload_13 node_13 0 0 0 vdd 0 vdd vdd 0 temra_bb_load
vdrive_14 node_14 0 dc 0 ac 1
xload_14 node_14 0 0 0 0 vdd vdd vdd 0 temra_bb_load
vdrive_15 node_15 0 dc 0 ac 1
xload_15 node_15 0 0 0 vdd vdd vdd vdd 0 temra_bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 10e6 10e6
let y_re_0 = -real(i(vdrive_0))
let y_im_0 = -imag(i(vdrive_0))
let y_re_1 = -real(i(vdrive_1))
let y_im_1 = -imag(i(vdrive_1))
let y_re_2 = -real(i(vdrive_2))
let y_im_2 = -imag(i(vdrive_2))
let y_re_3 = -real(i(vdrive_3))
let y_im_3 = -imag(i(vdrive_3))
let y_re_4 = -real(i(vdrive_4))
let y_im_4 = -imag(i(vdrive_4))
let y_re_5 = -real(i(vdrive_5))
let y_im_5 = -imag(i(vdrive_5))
let y_re_6 = -real(i(vdrive_6))
let y_im_6 = -imag(i(vdrive_6))
let y_re_7 = -real(i(vdrive_7))
let y_im_7 = -imag(i(vdrive_7))
let y_re_8 = -real(i(vdrive_8))
let y_im_8 = -imag(i(vdrive_8))
let y_re_9 = -real(i(vdrive_9))
let y_im_9 = -imag(i(vdrive_9))
let y_re_10 = -real(i(vdrive_10))
let y_im_10 = -imag(i(vdrive_10))
let y_re_11 = -real(i(vdrive_11))
let y_im_11 = -imag(i(vdrive_11))
let y_re_12 = -real(i(vdrive_12))
let y_im_12 = -imag(i(vdrive_12))
let y_re_13 = -real(i(vdrive_13))
let y_im_13 = -imag(i(vdrive_13))
let y_re_14 = -real(i(vdrive_14))
let y_im_14 = -imag(i(vdrive_14))
let y_re_15 = -real(i(vdrive_15))
let y_im_15 = -imag(i(vdrive_15))
wrdata model_load.txt y_re_0 y_im_0 y_re_1 y_im_1 y_re_2 y_im_2 y_re_3 y_im_3 y_re_4 y_im_4 y_re_5 y_im_5 y_re_6 y_im_6 y_re_7 y_im_7 y_re_8 y_im_8 y_re_9 y_im_9 y_re_10 y_im_10 y_re_11 y_im_11 y_re_12 y_im_12 y_re_13 y_im_13 y_re_14 y_im_14 y_re_15 y_im_15
.endc

.end
