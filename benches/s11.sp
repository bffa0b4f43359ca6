* Temra input match over the sixteen codes at one RF frequency

.include element.inc

* The tone sits 25 MHz below the LO. Each code lasts 35 ns, 15 ns to settle and a 20 ns window,
* to which the script fits DC, the tone, the LO and the mixer's products. A seventeenth window
* with mute high follows code 15. f_rf is set by the row.
.param f_rf=1.25e9 f_off=25e6 f_lo={f_rf+25e6} trim=7 t_step=35n t_mute_on=560n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) i(vrf) v(vdd) v(code_0) v(code_1) v(code_2) v(code_3) v(mute)
tran 25p 595n
linearize v(rf_in) i(vrf) v(vdd) v(code_0) v(code_1) v(code_2) v(code_3) v(mute)
wrdata s11.txt v(rf_in) i(vrf) v(vdd) v(code_0) v(code_1) v(code_2) v(code_3) v(mute)
rusage tranpoints trantime
.endc

.end
