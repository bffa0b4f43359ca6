* Temra core at code 0 with tones at +10 and +40 MHz in y, for the model bench

.include ../element.inc

* The conv bench's run at trim word 7 with the bandwidth bench's second tone, 5 ns longer so
* that the bandwidth has its own 30 ns of settling ahead of a 50 ns window.
.param f_lo=1.2e9 trim=7 v_inc=0.01 v_inc2=0.01 f_off2=40e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
tran 50p 80n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
wrdata model_core.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
rusage tranpoints trantime
.endc

.end
