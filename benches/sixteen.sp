* Temra gain law and phase over all sixteen codes, stepped by the decoder in one transient

.include element.inc

* Each code lasts 75 ns, 25 ns to settle and a 50 ns window, as in the law bench.
.param f_lo=1.2e9 trim=7 t_step=75n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
tran 50p 1200n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
wrdata sixteen.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
rusage tranpoints trantime
.endc

.end
