* Temra conversion gain and supply power at code 0, 1.2 GHz LO

.include element.inc

* Trim word 7 is the middle of the bank. The 10 MHz tone sits well inside the 40 MHz pole, so
* the word moves the gain by less than 0.3 dB over the corners.
.param f_lo=1.2e9 trim=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)
tran 50p 75n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)
wrdata conv.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)
rusage tranpoints trantime
.endc

.end
