* Temra element as every transient bench drives it

.include ../spice/temra_core.sp
.include cosim/temra_decoder.inc

* KLU as the sparse solver. It is set in the decks, not in the start-up file, because ngspice
* refuses .noise under it.
.options klu

* bench defaults
* A deck sets its own values after this include, and the last .param wins.
.param vdd=1.8 f_lo=1.2e9 trim=7
.param v_inc=0.01 f_off=10e6 v_inc2=0 f_off2=40e6 v_inc3=0 f_off3=-10e6
.param t_step=1 code_step=1 v_start=1 t_ramp=1p

* supply
* The start-up bench ramps it from v_start*vdd, every other bench holds it.
vvdd vdd 0 pwl(0 {v_start*vdd} {t_ramp} {vdd})

* RF port, 50 ohm, EMF 2 V_inc a tone
* A tone f_off below the LO lands at +f_off in y = I + jQ.
vrf src src2 dc 0 sin(0 {2*v_inc} {f_lo-f_off})
vrf2 src2 src3 dc 0 sin(0 {2*v_inc2} {f_lo-f_off2})
vrf3 src3 0 dc 0 sin(0 {2*v_inc3} {f_lo-f_off3})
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

* phase code, one step every t_step
* Bit k toggles every 2^k steps, so the code counts up from 0. A t_step longer than the run holds code 0.
* With code_step=2 the code counts 0, 2, 4 and on, and bit 0 stays low.
vcode0 code_0 0 pulse(0 {vdd*(2-code_step)} {1*t_step/code_step} 100p 100p {1*t_step/code_step-100p} {2*t_step/code_step})
vcode1 code_1 0 pulse(0 {vdd} {2*t_step/code_step} 100p 100p {2*t_step/code_step-100p} {4*t_step/code_step})
vcode2 code_2 0 pulse(0 {vdd} {4*t_step/code_step} 100p 100p {4*t_step/code_step-100p} {8*t_step/code_step})
vcode3 code_3 0 pulse(0 {vdd} {8*t_step/code_step} 100p 100p {8*t_step/code_step-100p} {16*t_step/code_step})

* decoder clock and reset
* Rising edges 1 ns after each 5 ns mark, so a code step on a 5 ns mark (75 ns, 35 ns) is
* registered 1 ns after it is applied.
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
* power-down and mute, 50 ohm, 100 ps edges
* en starts at en_start and changes once at t_en, mute is high from t_mute_on to t_mute_off. The
* defaults lie past the end of every run, so en stays high and mute low.
.param en_start=1 t_en=1 t_mute_on=1 t_mute_off=2
ven en_s 0 pwl(0 {vdd*en_start} {t_en} {vdd*en_start} {t_en+100p} {vdd*(1-en_start)})
vmute mute_s 0 pwl(0 0 {t_mute_on} 0 {t_mute_on+100p} {vdd} {t_mute_off} {vdd} {t_mute_off+100p} 0)
ren en_s en 50
rmute mute_s mute 50

xdec clk rst_n en mute code_0 code_1 code_2 code_3
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ temra_decoder

* trim word, static
vtrim0 trim_0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim_1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim_2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim_3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}

* element
xcore rf_in lo_0 lo_90 lo_180 lo_270
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ trim_0 trim_1 trim_2 trim_3 en bb_ip bb_qp bb_in bb_qn vdd 0 temra_core

* next stage, the summing network
cload_ip bb_ip 0 0.5p
cload_qp bb_qp 0 0.5p
cload_in bb_in 0 0.5p
cload_qn bb_qn 0 0.5p
