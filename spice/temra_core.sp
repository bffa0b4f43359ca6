* Temra receiver element core: array, LO drivers and baseband load with the wires between them

* The three leaves are listed blocks of their own, so the benches load their netlists and this
* file holds only the level above them.

.subckt temra_core rf_in lo_0 lo_90 lo_180 lo_270
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ trim_0 trim_1 trim_2 trim_3 en bb_ip bb_qp bb_in bb_qn vdd vss

* array
* Gate bus and feedback return bus are joined here as one net, rf_bus.
xarray rf_in rf_bus rf_bus lod_0 lod_1 lod_2 lod_3
+ rot_0 rot_1 rot_2 rot_3 rot_4 rot_5 rot_6 rot_7 rot_8 rot_9 rot_10 rot_11 rot_12 rot_13 rot_14 rot_15
+ rot_16 rot_17 rot_18 rot_19 rot_20 rot_21 rot_22 rot_23 rot_24 rot_25 rot_26 rot_27 rot_28 rot_29 rot_30 rot_31
+ rot_32 rot_33 rot_34 rot_35 rot_36 rot_37 rot_38 rot_39 rot_40 rot_41 rot_42 rot_43 rot_44 rot_45 rot_46 rot_47
+ rot_48 rot_49 rot_50 rot_51 rot_52 rot_53 rot_54 rot_55 rot_56 rot_57 rot_58 rot_59 rot_60 rot_61 rot_62 rot_63
+ bb_ip bb_qp bb_in bb_qn en vdd vss temra_array

* LO drivers
xlo lo_0 lo_90 lo_180 lo_270 en lod_0 lod_1 lod_2 lod_3 vdd vss temra_lo_driver

* baseband load
xbb bb_ip bb_qp bb_in bb_qn trim_0 trim_1 trim_2 trim_3 vss temra_bb_load

* wire estimates outside the array
* The drawn array's extraction carries the LO lines along the row, their exit to the array's
* bottom edge and the baseband buses. The LO driver sits just below the exit, so each LO line
* gets at most 20 um more of the exit's metal4 strip, 0.4 um wide and 0.35 um from a vss strip
* and from its anti-phase strip. From Magic's values in sky130A.tech that is 102 aF/um to each
* neighbour (sidewall 94 aF/um over the spacing plus 0.57 um) and 3.4 aF/um of area, about
* 4 fF. The anti-phase line is still while this one switches, so it counts as vss. The baseband
* run is about 100 um from the row's end to the load.
cw_lod_0 lod_0 vss 4f
cw_lod_1 lod_1 vss 4f
cw_lod_2 lod_2 vss 4f
cw_lod_3 lod_3 vss 4f
cw_bb_ip bb_ip vss 15f
cw_bb_qp bb_qp vss 15f
cw_bb_in bb_in vss 15f
cw_bb_qn bb_qn vss 15f

.ends temra_core
