* Temra block run: the array and its LO drivers with the baseband nodes held at 0 V

* Driven as the element's benches drive the core, with code 0 then code 2 (125 ns each). The
* hold sources carry two small probes at +20 and +40 MHz in the wanted mode, so their currents
* give the array's Norton current at +10 MHz and its admittance at +20 and +40 MHz. bb_in and
* bb_qn are driven in antiphase with bb_ip and bb_qp, so the probes see the same mode as the
* signal. Each probe is 20 mV in y, 10 mV a node, which together stay under the nodes' swing in
* the core at code 0. With 4 mV, Y_A moved by 10% as the window moved by a few ns.

.include cosim/temra_decoder.inc

* KLU as in the element's benches
.options klu

.param vdd=1.8 f_lo=1.2e9 v_inc=0.01 f_off=10e6 v_probe=20m f_probe=20e6 f_probe2=40e6
.param t_step=125n code_step=2 t_run=251n
.csparam t_stop={t_run}

* supply
vvdd vdd 0 {vdd}

* RF port, 50 ohm, EMF 2 V_inc
vrf src 0 dc 0 sin(0 {2*v_inc} {f_lo-f_off})
rsrc src rf_in 50

* LO phases, 50 ohm, 25% at half supply, 40 ps edges
vlo0 lo_0_s 0 pulse(0 {vdd} {0.00/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
vlo1 lo_90_s 0 pulse(0 {vdd} {0.25/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
vlo2 lo_180_s 0 pulse(0 {vdd} {0.50/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
vlo3 lo_270_s 0 pulse(0 {vdd} {0.75/f_lo} 40p 40p {0.25/f_lo-40p} {1/f_lo})
rlo0 lo_0_s lo_0 50
rlo1 lo_90_s lo_90 50
rlo2 lo_180_s lo_180 50
rlo3 lo_270_s lo_270 50

* phase code 0, then 2 from t_step
vcode0 code_0 0 pulse(0 {vdd*(2-code_step)} {1*t_step/code_step} 100p 100p {1*t_step/code_step-100p} {2*t_step/code_step})
vcode1 code_1 0 pulse(0 {vdd} {2*t_step/code_step} 100p 100p {2*t_step/code_step-100p} {4*t_step/code_step})
vcode2 code_2 0 pulse(0 {vdd} {4*t_step/code_step} 100p 100p {4*t_step/code_step-100p} {8*t_step/code_step})
vcode3 code_3 0 pulse(0 {vdd} {8*t_step/code_step} 100p 100p {8*t_step/code_step-100p} {16*t_step/code_step})

* decoder clock and reset, en high and mute low
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
xdec clk rst_n vdd 0 code_0 code_1 code_2 code_3
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ temra_decoder

* array and LO drivers as the core joins them, en tied high
xarray rf_in rf_bus rf_bus lod_0 lod_1 lod_2 lod_3
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ bb_ip bb_qp bb_in bb_qn vdd vdd 0 temra_array
xlo lo_0 lo_90 lo_180 lo_270 vdd lod_0 lod_1 lod_2 lod_3 vdd 0 temra_lo_driver

* LO wire estimates of the core
cw_lod_0 lod_0 0 4f
cw_lod_1 lod_1 0 4f
cw_lod_2 lod_2 0 4f
cw_lod_3 lod_3 0 4f

* held baseband nodes with the probes
* y = (ip - in) + j (qp - qn) = v_probe (exp(+j 2 pi f_probe t) + exp(+j 2 pi f_probe2 t))
vhold_ip bb_ip probe_ip dc 0 sin(0 {v_probe/2} {f_probe} 0 0 90)
vhold_in bb_in probe_in dc 0 sin(0 {v_probe/2} {f_probe} 0 0 270)
vhold_qp bb_qp probe_qp dc 0 sin(0 {v_probe/2} {f_probe} 0 0 0)
vhold_qn bb_qn probe_qn dc 0 sin(0 {v_probe/2} {f_probe} 0 0 180)
vprobe_ip probe_ip 0 dc 0 sin(0 {v_probe/2} {f_probe2} 0 0 90)
vprobe_in probe_in 0 dc 0 sin(0 {v_probe/2} {f_probe2} 0 0 270)
vprobe_qp probe_qp 0 dc 0 sin(0 {v_probe/2} {f_probe2} 0 0 0)
vprobe_qn probe_qn 0 dc 0 sin(0 {v_probe/2} {f_probe2} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
tran 50p $&t_stop
linearize i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
wrdata model_held.txt i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)
rusage tranpoints trantime
.endc

.end
