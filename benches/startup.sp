* Temra start-up: supply ramp from 0 V with the LO running, code 0

.include element.inc

* 20 ns ramp, no RF tone
* 100 ns is enough because every node settles 35 to 43 ns into the run at the corners. The
* script takes each node's final value from the last LO period, and cutting 400 ns runs to
* 100 ns moved settle_ns by under 0.1 ns.
.param f_lo=1.2e9 trim=7 v_inc=0 v_start=0 t_ramp=20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xcore.rf_bus) v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
tran 41.66667p 100n
linearize v(vdd) v(xcore.rf_bus) v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
wrdata startup.txt v(vdd) v(xcore.rf_bus) v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
rusage tranpoints trantime
.endc

.end
