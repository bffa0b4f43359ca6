* Temra baseband response: tones at +10 and +40 MHz in y, for the one-pole fit

* The trim search in bandwidth.tcl sets the word (.param trim) after this deck. The two readings
* hold code 0 for 80 ns at 27 C and 1.8 V. The run at the corner steps code 0 then code 2
* (t_step=80n, code_step=2, t_run=160n). Each code has 30 ns to settle and a 50 ns window,
* 5 ns more than the law bench because word 15 at fast_hot puts the pole at 28 MHz.

.include element.inc

.param f_lo=1.2e9 v_inc=0.01 f_off=10e6 v_inc2=0.01 f_off2=40e6 t_run=80n
.csparam t_stop={t_run}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
tran 50p $&t_stop
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
wrdata bandwidth.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
rusage tranpoints trantime
.endc

.end
