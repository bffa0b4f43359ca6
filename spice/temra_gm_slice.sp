* Temra transconductor slice: self-biased inverter with its feedback and output coupling

.subckt temra_gm_slice rf_g rf_fb rf_s vdd vgnd vss

* inverter, 5.2 mS and 0.56 mA at tt
* Low-threshold devices are used because at slow_cold VDD less both standard thresholds leaves
* about 0.2 V, and a standard-threshold inverter there loses nine tenths of its G. These keep
* 68% of it, which the conversion gain row at slow_cold needs. The nfet's source is the
* array's virtual ground, which the footer opens in power-down.
xmn out rf_g vgnd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp out rf_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feedback bias resistor, 4.2 kohm
* Sized at fast_hot and 1.5 GHz in mute, where it is 1.21 times nominal and the input's
* parallel resistance is highest. 4.4 kohm left S11 in mute at -7.3 dB there, and every 5% less
* buys about 0.3 dB of it for about 0.3 dB of gain at slow_cold.
xrf out rf_fb vss sky130_fd_pr__res_high_po w=1.41 l=17.0

* output coupling, 1 pF
* 130 ohm at 1.2 GHz against about 1.7 kohm of mixer load; the mixer side sits at 0 V.
xcac out rf_s sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends temra_gm_slice
