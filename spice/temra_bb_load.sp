* Temra baseband load: res_high_po and a trimmed cap_mim_m3_1 bank on each node

.subckt temra_bb_load bb_ip bb_qp bb_in bb_qn trim_0 trim_1 trim_2 trim_3 vss
xip bb_ip trim_0 trim_1 trim_2 trim_3 vss temra_bb_load_node
xqp bb_qp trim_0 trim_1 trim_2 trim_3 vss temra_bb_load_node
xin bb_in trim_0 trim_1 trim_2 trim_3 vss temra_bb_load_node
xqn bb_qn trim_0 trim_1 trim_2 trim_3 vss temra_bb_load_node
.ends temra_bb_load

.subckt temra_bb_load_node bb trim_0 trim_1 trim_2 trim_3 vss

* R_BB = 390 ohm from four 1.56 kohm sections. The kit adds a head of about
* 115 ohm to each w=2.85 section, so the body is 12.43 um rather than the
* 13.7 um that the sheet resistance alone would give. At slow_cold's process,
* 125 C and 1.62 V the inverters' G is least and this resistor reads 0.90 of
* nominal, and 350 ohm left the trimmed gain there under 8 dB.
.param res_w = 2.85
.param res_l = 12.43

* Step Cu = 0.72 pF, 4% of the 18 pF centre that puts 40 MHz on 219 ohm.
* The model grows each side by 0.15 um at 2 fF/um^2, and an off unit keeps
* about 5.5 fF through its switch junction (0.7185 pF a unit in an ac run
* at tt, from words 0 and 15).
.param unit_side = 18.88

* Own fixed part, 9 squares. C(0) = 0.75 of the centre is 13.5 pF, of
* which about 1 pF is the next stage, the bus and the rotator junctions,
* and 0.09 pF is the resistor's poly and the residue of the off units.
.param fixed_side = 26.16

* 6 um of switch per unit gives 127 ohm at tt and 160 ohm at fast_hot, so
* R_on Cu 2 pi 40 MHz is 0.023 and 0.033. Every bit keeps that ratio.
.param switch_w = 6

* load resistor
xr0 bb vss vss sky130_fd_pr__res_high_po w={res_w} l={res_l}
xr1 bb vss vss sky130_fd_pr__res_high_po w={res_w} l={res_l}
xr2 bb vss vss sky130_fd_pr__res_high_po w={res_w} l={res_l}
xr3 bb vss vss sky130_fd_pr__res_high_po w={res_w} l={res_l}

* fixed capacitor
* The met3 plate (c1) sits on vss here, so its substrate capacitance is shorted.
xcf0 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf1 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf2 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf3 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf4 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf5 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf6 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf7 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}
xcf8 bb vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side}

* trim units
* The met3 plate (c1) goes on bb and the top plate on the switch, so the
* node left floating by an off switch carries only the top plate and the
* junction. That node follows bb, and from about -0.3 V at fast_hot the off
* switch conducts and pumps it, so the swing on bb must stay within 0.25 V.
xcu0_0 bot_0 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

xcu1_0 bot_1 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu1_1 bot_1 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

xcu2_0 bot_2 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu2_1 bot_2 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu2_2 bot_2 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu2_3 bot_2 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

xcu3_0 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_1 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_2 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_3 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_4 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_5 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_6 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}
xcu3_7 bot_3 bb sky130_fd_pr__cap_mim_m3_1 w={unit_side} l={unit_side}

* trim switches
xsw0 bot_0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15
+ ad={switch_w*0.29} as={switch_w*0.29} pd={2*(switch_w+0.29)} ps={2*(switch_w+0.29)}
xsw1 bot_1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w={2*switch_w} l=0.15
+ ad={2*switch_w*0.29} as={2*switch_w*0.29} pd={2*(2*switch_w+0.29)} ps={2*(2*switch_w+0.29)}
xsw2 bot_2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w={4*switch_w} l=0.15
+ ad={4*switch_w*0.29} as={4*switch_w*0.29} pd={2*(4*switch_w+0.29)} ps={2*(4*switch_w+0.29)}
xsw3 bot_3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w={8*switch_w} l=0.15
+ ad={8*switch_w*0.29} as={8*switch_w*0.29} pd={2*(8*switch_w+0.29)} ps={2*(8*switch_w+0.29)}
.ends temra_bb_load_node
