* Temra out-of-band IIP3 at code 0: two tones at +80 and +150 MHz in y, IM3 at +10 MHz

.include element.inc

* Two -20 dBm tones (31.6 mV of incident wave each) below the LO, and a -30 dBm reference tone
* 10 MHz above it, at -10 MHz in y, for the in-band gain. The reference takes the wanted tone's
* path, and no third-order product of the three tones lands on +10 or -10 MHz. One transient
* only, because the decoder's Icarus runs once per ngspice process.
.param f_lo=1.2e9 trim=7
.param v_inc=0.0316228 f_off=80e6 v_inc2=0.0316228 f_off2=150e6 v_inc3=0.01 f_off3=-10e6

* Sparse 1.3 in place of the element's KLU. The IM3 term lies near the simulator's own error at
* the default tolerances, and KLU alone moved the IIP3 by 0.035 dB.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
tran 50p 130n
linearize v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
wrdata iip3.txt v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
rusage tranpoints trantime
.endc

.end
