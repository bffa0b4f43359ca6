* Temra vector-modulator array: input coupling and sixteen slices with their mixers and rotators

.include temra_gm_slice.sp
.include temra_mixer.sp
.include temra_rotator.sp

.subckt temra_array rf_in rf_g rf_fb lod_0 lod_1 lod_2 lod_3
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ bb_ip bb_qp bb_in bb_qn en vdd vss

* input DC block, 15 pF as nine 1.67 pF plates
* 7 ohm in series at 1.5 GHz, which S11 at fast_hot needs. The kit's MIM generator draws no
* side over 30 um, so the plates are 28.71 um. rf_g is the gate bus and rf_fb the return bus
* of the sixteen feedback resistors. The core joins them, and the stability bench breaks the
* loop there.
xcin0 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin1 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin2 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin3 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin4 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin5 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin6 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin7 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71
xcin8 rf_in rf_g sky130_fd_pr__cap_mim_m3_1 w=28.71 l=28.71

* footer, 3.2 mm as sixteen 200 um fingers
* It opens the inverters' path to vss when en is low. Its resistance sits in the sources of all
* sixteen nfets, and in the extracted array half this width cost 0.09 dB of gain at slow_cold,
* so the width is twice the first estimate of about 95 um a slice, for 0.07 dB there. Eight
* rows of two fingers lie along the row under the vss strap, so each slice's current reaches vss
* beside its own inverter, and few fingers keep the extracted array's device count down.
xfoot vgnd en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 m=16 ad=58 as=58 pd=400.58 ps=400.58

* The drawn array's extraction carries its own wiring.

* slice 0
xgm0 rf_g rf_fb rf_s0 vdd vgnd vss temra_gm_slice
xmix0 rf_s0 m0_0 m0_1 m0_2 m0_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot0 m0_0 m0_1 m0_2 m0_3 rot_0 rot_1 rot_2 rot_3 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 1
xgm1 rf_g rf_fb rf_s1 vdd vgnd vss temra_gm_slice
xmix1 rf_s1 m1_0 m1_1 m1_2 m1_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot1 m1_0 m1_1 m1_2 m1_3 rot_4 rot_5 rot_6 rot_7 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 2
xgm2 rf_g rf_fb rf_s2 vdd vgnd vss temra_gm_slice
xmix2 rf_s2 m2_0 m2_1 m2_2 m2_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot2 m2_0 m2_1 m2_2 m2_3 rot_8 rot_9 rot_10 rot_11 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 3
xgm3 rf_g rf_fb rf_s3 vdd vgnd vss temra_gm_slice
xmix3 rf_s3 m3_0 m3_1 m3_2 m3_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot3 m3_0 m3_1 m3_2 m3_3 rot_12 rot_13 rot_14 rot_15 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 4
xgm4 rf_g rf_fb rf_s4 vdd vgnd vss temra_gm_slice
xmix4 rf_s4 m4_0 m4_1 m4_2 m4_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot4 m4_0 m4_1 m4_2 m4_3 rot_16 rot_17 rot_18 rot_19 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 5
xgm5 rf_g rf_fb rf_s5 vdd vgnd vss temra_gm_slice
xmix5 rf_s5 m5_0 m5_1 m5_2 m5_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot5 m5_0 m5_1 m5_2 m5_3 rot_20 rot_21 rot_22 rot_23 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 6
xgm6 rf_g rf_fb rf_s6 vdd vgnd vss temra_gm_slice
xmix6 rf_s6 m6_0 m6_1 m6_2 m6_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot6 m6_0 m6_1 m6_2 m6_3 rot_24 rot_25 rot_26 rot_27 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 7
xgm7 rf_g rf_fb rf_s7 vdd vgnd vss temra_gm_slice
xmix7 rf_s7 m7_0 m7_1 m7_2 m7_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot7 m7_0 m7_1 m7_2 m7_3 rot_28 rot_29 rot_30 rot_31 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 8
xgm8 rf_g rf_fb rf_s8 vdd vgnd vss temra_gm_slice
xmix8 rf_s8 m8_0 m8_1 m8_2 m8_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot8 m8_0 m8_1 m8_2 m8_3 rot_32 rot_33 rot_34 rot_35 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 9
xgm9 rf_g rf_fb rf_s9 vdd vgnd vss temra_gm_slice
xmix9 rf_s9 m9_0 m9_1 m9_2 m9_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot9 m9_0 m9_1 m9_2 m9_3 rot_36 rot_37 rot_38 rot_39 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 10
xgm10 rf_g rf_fb rf_s10 vdd vgnd vss temra_gm_slice
xmix10 rf_s10 m10_0 m10_1 m10_2 m10_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot10 m10_0 m10_1 m10_2 m10_3 rot_40 rot_41 rot_42 rot_43 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 11
xgm11 rf_g rf_fb rf_s11 vdd vgnd vss temra_gm_slice
xmix11 rf_s11 m11_0 m11_1 m11_2 m11_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot11 m11_0 m11_1 m11_2 m11_3 rot_44 rot_45 rot_46 rot_47 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 12
xgm12 rf_g rf_fb rf_s12 vdd vgnd vss temra_gm_slice
xmix12 rf_s12 m12_0 m12_1 m12_2 m12_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot12 m12_0 m12_1 m12_2 m12_3 rot_48 rot_49 rot_50 rot_51 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 13
xgm13 rf_g rf_fb rf_s13 vdd vgnd vss temra_gm_slice
xmix13 rf_s13 m13_0 m13_1 m13_2 m13_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot13 m13_0 m13_1 m13_2 m13_3 rot_52 rot_53 rot_54 rot_55 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 14
xgm14 rf_g rf_fb rf_s14 vdd vgnd vss temra_gm_slice
xmix14 rf_s14 m14_0 m14_1 m14_2 m14_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot14 m14_0 m14_1 m14_2 m14_3 rot_56 rot_57 rot_58 rot_59 bb_ip bb_qp bb_in bb_qn vss temra_rotator

* slice 15
xgm15 rf_g rf_fb rf_s15 vdd vgnd vss temra_gm_slice
xmix15 rf_s15 m15_0 m15_1 m15_2 m15_3 lod_0 lod_1 lod_2 lod_3 vss temra_mixer
xrot15 m15_0 m15_1 m15_2 m15_3 rot_60 rot_61 rot_62 rot_63 bb_ip bb_qp bb_in bb_qn vss temra_rotator

.ends temra_array
