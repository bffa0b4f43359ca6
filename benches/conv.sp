* Temra conversion gain and supply power at code 0, 1.2 GHz LO

.include element.inc

* Trim word 7 is the middle of the bank. The 10 MHz tone sits well inside the 40 MHz pole, so
* the word moves the gain by less than 0.3 dB over the corners.
.param f_lo=1.2e9 trim=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd) v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2) v(xcore.lod_3)
tran 50p 75n

* The LO lines are written at the simulator's own time points before linearize, because their
* edges last tens of ps and a 50 ps grid would blur the gap between phases. These points still
* read the gap low: a 30 ns run at tt with a 2 ps maximum step gave 10.4 ps where they give 6
* to 7 ps, and it took five times the time points a nanosecond.
wrdata conv_lo.txt v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2) v(xcore.lod_3)

linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)
wrdata conv.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)
rusage tranpoints trantime
.endc

.end
