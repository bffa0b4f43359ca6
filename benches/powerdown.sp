* Temra power-down and wake-up at code 0, with the LO, the clock and the RF tone running

.include element.inc

* en is low for the first 75 ns, 25 ns to settle and a 50 ns window for the off current and
* isolation, then high for 225 ns. The script takes each node's final value from the last 100 ns,
* and a node that settles exponentially must be within a few mV of it by then, so the run is long
* enough to read a wake-up of 100 ns. On a 250 ns run a settle of tau 16 ns from 0.8 V (70 ns to
* 10 mV) would still drift there and fail. The step is a twentieth of an LO period, so the script
* can average over whole LO periods.
.param f_lo=1.2e9 trim=7 en_start=0 t_en=75n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus) v(en) i(vvdd) v(vdd)
tran 41.66667p 300n

* supply charge
* Integrated at the simulator's own points, ahead of linearize, so the LO driver's current spikes
* at the LO edges count in full.
let q_vvdd = integ(i(vvdd))

linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus) v(en) q_vvdd v(vdd)
wrdata powerdown.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus) v(en) q_vvdd v(vdd)
rusage tranpoints trantime
.endc

.end
