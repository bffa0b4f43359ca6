* Phase-code decoder run by Icarus inside the transient

.subckt temra_decoder clk rst_n en mute code_0 code_1 code_2 code_3 rot_0 rot_1 rot_2
+ rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14
+ rot_15 rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25
+ rot_26 rot_27 rot_28 rot_29 rot_30 rot_31 rot_32 rot_33 rot_34 rot_35 rot_36
+ rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58
+ rot_59 rot_60 rot_61 rot_62 rot_63

* Inputs
aadc [clk rst_n en mute code_3 code_2 code_1 code_0]
+ [d_clk d_rst_n d_en d_mute d_code_3 d_code_2 d_code_1 d_code_0] decoder_in
.model decoder_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Decoder
* Icarus can run once per ngspice process, so a deck that holds this decoder
* must run exactly one analysis (no op ahead of the tran). Note also that any
* A device makes ngspice cut trtol from 7 to 1 for the whole circuit unless
* the deck does "set xtrtol=7".
* Each Verilog port maps onto the vectors from its most significant bit down,
* so the outputs are listed from rot_63 to rot_0. The lines of code 0 are
* inverted here to undo the inversion in temra_decoder_cosim.
* Icarus runs on 100 ps ticks and can lag ngspice's time by up to one, so the outputs leave
* 150 ps after the tick of the clock edge, which keeps that delay positive.
adecoder [d_clk d_rst_n d_en d_mute d_code_3 d_code_2 d_code_1 d_code_0] [d_raw_63
+ d_raw_62 d_raw_61 ~d_raw_60 d_raw_59 d_raw_58 d_raw_57 ~d_raw_56 d_raw_55
+ d_raw_54 d_raw_53 ~d_raw_52 d_raw_51 d_raw_50 d_raw_49 ~d_raw_48 d_raw_47
+ d_raw_46 d_raw_45 ~d_raw_44 d_raw_43 d_raw_42 d_raw_41 ~d_raw_40 d_raw_39
+ d_raw_38 d_raw_37 ~d_raw_36 d_raw_35 d_raw_34 d_raw_33 ~d_raw_32 d_raw_31
+ d_raw_30 d_raw_29 ~d_raw_28 d_raw_27 d_raw_26 d_raw_25 ~d_raw_24 d_raw_23
+ d_raw_22 d_raw_21 ~d_raw_20 d_raw_19 d_raw_18 d_raw_17 ~d_raw_16 d_raw_15
+ d_raw_14 d_raw_13 ~d_raw_12 d_raw_11 d_raw_10 d_raw_9 ~d_raw_8 d_raw_7
+ d_raw_6 d_raw_5 ~d_raw_4 d_raw_3 d_raw_2 d_raw_1 ~d_raw_0 d_alive]
+ decoder_vvp
.model decoder_vvp d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/rtl/temra_decoder_cosim.vvp"]

* Start-up check
* d_healthy starts high and samples d_alive at the first rising clock edge.
* If Icarus never started, every line then goes low, which cuts off every
* slice and collapses the conversion gain.
ahealth d_alive d_clk null null d_healthy null decoder_health
.model decoder_health d_dff ic=1 clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p

* Line gating
agate0 [d_raw_0 d_healthy] d_rot_0 decoder_gate
agate1 [d_raw_1 d_healthy] d_rot_1 decoder_gate
agate2 [d_raw_2 d_healthy] d_rot_2 decoder_gate
agate3 [d_raw_3 d_healthy] d_rot_3 decoder_gate
agate4 [d_raw_4 d_healthy] d_rot_4 decoder_gate
agate5 [d_raw_5 d_healthy] d_rot_5 decoder_gate
agate6 [d_raw_6 d_healthy] d_rot_6 decoder_gate
agate7 [d_raw_7 d_healthy] d_rot_7 decoder_gate
agate8 [d_raw_8 d_healthy] d_rot_8 decoder_gate
agate9 [d_raw_9 d_healthy] d_rot_9 decoder_gate
agate10 [d_raw_10 d_healthy] d_rot_10 decoder_gate
agate11 [d_raw_11 d_healthy] d_rot_11 decoder_gate
agate12 [d_raw_12 d_healthy] d_rot_12 decoder_gate
agate13 [d_raw_13 d_healthy] d_rot_13 decoder_gate
agate14 [d_raw_14 d_healthy] d_rot_14 decoder_gate
agate15 [d_raw_15 d_healthy] d_rot_15 decoder_gate
agate16 [d_raw_16 d_healthy] d_rot_16 decoder_gate
agate17 [d_raw_17 d_healthy] d_rot_17 decoder_gate
agate18 [d_raw_18 d_healthy] d_rot_18 decoder_gate
agate19 [d_raw_19 d_healthy] d_rot_19 decoder_gate
agate20 [d_raw_20 d_healthy] d_rot_20 decoder_gate
agate21 [d_raw_21 d_healthy] d_rot_21 decoder_gate
agate22 [d_raw_22 d_healthy] d_rot_22 decoder_gate
agate23 [d_raw_23 d_healthy] d_rot_23 decoder_gate
agate24 [d_raw_24 d_healthy] d_rot_24 decoder_gate
agate25 [d_raw_25 d_healthy] d_rot_25 decoder_gate
agate26 [d_raw_26 d_healthy] d_rot_26 decoder_gate
agate27 [d_raw_27 d_healthy] d_rot_27 decoder_gate
agate28 [d_raw_28 d_healthy] d_rot_28 decoder_gate
agate29 [d_raw_29 d_healthy] d_rot_29 decoder_gate
agate30 [d_raw_30 d_healthy] d_rot_30 decoder_gate
agate31 [d_raw_31 d_healthy] d_rot_31 decoder_gate
agate32 [d_raw_32 d_healthy] d_rot_32 decoder_gate
agate33 [d_raw_33 d_healthy] d_rot_33 decoder_gate
agate34 [d_raw_34 d_healthy] d_rot_34 decoder_gate
agate35 [d_raw_35 d_healthy] d_rot_35 decoder_gate
agate36 [d_raw_36 d_healthy] d_rot_36 decoder_gate
agate37 [d_raw_37 d_healthy] d_rot_37 decoder_gate
agate38 [d_raw_38 d_healthy] d_rot_38 decoder_gate
agate39 [d_raw_39 d_healthy] d_rot_39 decoder_gate
agate40 [d_raw_40 d_healthy] d_rot_40 decoder_gate
agate41 [d_raw_41 d_healthy] d_rot_41 decoder_gate
agate42 [d_raw_42 d_healthy] d_rot_42 decoder_gate
agate43 [d_raw_43 d_healthy] d_rot_43 decoder_gate
agate44 [d_raw_44 d_healthy] d_rot_44 decoder_gate
agate45 [d_raw_45 d_healthy] d_rot_45 decoder_gate
agate46 [d_raw_46 d_healthy] d_rot_46 decoder_gate
agate47 [d_raw_47 d_healthy] d_rot_47 decoder_gate
agate48 [d_raw_48 d_healthy] d_rot_48 decoder_gate
agate49 [d_raw_49 d_healthy] d_rot_49 decoder_gate
agate50 [d_raw_50 d_healthy] d_rot_50 decoder_gate
agate51 [d_raw_51 d_healthy] d_rot_51 decoder_gate
agate52 [d_raw_52 d_healthy] d_rot_52 decoder_gate
agate53 [d_raw_53 d_healthy] d_rot_53 decoder_gate
agate54 [d_raw_54 d_healthy] d_rot_54 decoder_gate
agate55 [d_raw_55 d_healthy] d_rot_55 decoder_gate
agate56 [d_raw_56 d_healthy] d_rot_56 decoder_gate
agate57 [d_raw_57 d_healthy] d_rot_57 decoder_gate
agate58 [d_raw_58 d_healthy] d_rot_58 decoder_gate
agate59 [d_raw_59 d_healthy] d_rot_59 decoder_gate
agate60 [d_raw_60 d_healthy] d_rot_60 decoder_gate
agate61 [d_raw_61 d_healthy] d_rot_61 decoder_gate
agate62 [d_raw_62 d_healthy] d_rot_62 decoder_gate
agate63 [d_raw_63 d_healthy] d_rot_63 decoder_gate
.model decoder_gate d_and rise_delay=1p fall_delay=1p

* Outputs
* An unknown line sits at vdd/2, between the rails, where a bench that checks
* the levels will catch it.
adac [d_rot_63 d_rot_62 d_rot_61 d_rot_60 d_rot_59 d_rot_58 d_rot_57 d_rot_56
+ d_rot_55 d_rot_54 d_rot_53 d_rot_52 d_rot_51 d_rot_50 d_rot_49 d_rot_48
+ d_rot_47 d_rot_46 d_rot_45 d_rot_44 d_rot_43 d_rot_42 d_rot_41 d_rot_40
+ d_rot_39 d_rot_38 d_rot_37 d_rot_36 d_rot_35 d_rot_34 d_rot_33 d_rot_32
+ d_rot_31 d_rot_30 d_rot_29 d_rot_28 d_rot_27 d_rot_26 d_rot_25 d_rot_24
+ d_rot_23 d_rot_22 d_rot_21 d_rot_20 d_rot_19 d_rot_18 d_rot_17 d_rot_16
+ d_rot_15 d_rot_14 d_rot_13 d_rot_12 d_rot_11 d_rot_10 d_rot_9 d_rot_8
+ d_rot_7 d_rot_6 d_rot_5 d_rot_4 d_rot_3 d_rot_2 d_rot_1 d_rot_0]
+ [rot_63 rot_62 rot_61 rot_60 rot_59 rot_58 rot_57 rot_56 rot_55 rot_54
+ rot_53 rot_52 rot_51 rot_50 rot_49 rot_48 rot_47 rot_46 rot_45 rot_44 rot_43
+ rot_42 rot_41 rot_40 rot_39 rot_38 rot_37 rot_36 rot_35 rot_34 rot_33 rot_32
+ rot_31 rot_30 rot_29 rot_28 rot_27 rot_26 rot_25 rot_24 rot_23 rot_22 rot_21
+ rot_20 rot_19 rot_18 rot_17 rot_16 rot_15 rot_14 rot_13 rot_12 rot_11 rot_10
+ rot_9 rot_8 rot_7 rot_6 rot_5 rot_4 rot_3 rot_2 rot_1 rot_0]
+ decoder_out
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

.ends temra_decoder
