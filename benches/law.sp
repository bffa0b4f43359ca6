* Temra gain law and phase over codes 0 to 3, stepped by the decoder in one transient

.include element.inc

* Each code lasts 75 ns, 25 ns to settle and a 50 ns window. The window is half a period of the
* 10 MHz output, so the script fits DC and the terms at +10 and -10 MHz to it. A fifth window
* with mute high follows code 3, and the code bits step on to 4 under it.
.param f_lo=1.2e9 trim=7 t_step=75n t_mute_on=300n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(mute) v(vdd)
tran 50p 375n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(mute) v(vdd)
wrdata law.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(mute) v(vdd)
rusage tranpoints trantime
.endc

.end
