# Layout of the array

temra_array is drawn by layout/temra_array.tcl, a Magic script that places the kit's device generators (magic::gencell on the sky130 procedures) and draws straight wires. `make layout` runs it in batch mode and writes build/layout/temra_array.gds. Every device keeps the schematic's size and is drawn as one finger, and the footer as its sixteen.

## Floorplan

The array is one row of 18 slice sites at a pitch of 25.4 um, from x = 96 um to x = 553.2 um, and 131 um high. Site 0 and site 17 hold dummy slices, and slice s sits at site s + 1, so slice 0 is next to the input end. The nine Cin plates fill the space left of site 0, below the supply straps, with their metal3 sheet from y = -1 to 87.3 um and the 4 um rf_in bar under it. The slice is drawn once as the cell temra_slice and placed sixteen times in the same orientation. The dummy, temra_dummy, holds the same devices with every terminal of every device tied to vss, so LVS drops them as shorted dummies.

The pitch is set by the Cac plate. The generator draws a 22.2 um MIM as a 24.06 um wide metal3 plate, and Magic's rule capm.11 keeps the capm of one slice 1.34 um from the metal3 of the next, which gives at least 25.2 um. Every switch is a single finger standing upright, so the 3 um mixer switches and the 6 um rotator switches made the slice taller and left the pitch as it was. The series resistor (res_high_po, 2.85 um wide and 2.25 um long, as the generator draws it) fits between the second and third mixer switches. The slice is stacked from the RF side at the top to the baseband side at the bottom:

| y (um) | contents |
|---|---|
| 127 to 131 | rf_fb, metal4 |
| 121.4 to 126.4 | rf_g, metal3 |
| 119.7 to 121.1 | Rf, lying along the row, its head in the next site down the row with a metal4 tab over rf_g to rf_fb |
| 105.8 to 120.8 | vss strap, metal5 |
| 107.3 to 118.0 | the footer: eight rows of two 200 um nfet fingers along the row, with their S and D stripes between them and a substrate tap along the top |
| 89.2 to 104.2 | vdd strap, metal5 |
| 88.2 to 106.2 | inverter (pfet in its nwell ring, nfet in its substrate ring), with a supply pad on each source (metal1 to metal4); the pfet's reaches up under the vdd strap, and the nfet's, the slice's virtual ground, rises into the footer's D stripes |
| 86.4 to 88.8 | a vss line that ties the dummies, and the out strip that joins both drains and the foot of Rf |
| 63.2 to 85.8 | Cac, top plate on out, metal3 plate on the slice RF node (rf_s) |
| 57 to 63.9 | series resistor at x = 11.55 um, standing upright, its head joined by two via stacks and a metal3 tab to the Cac plate |
| 54.5 to 58.8 | the four mixer switches, and the rf_m strip that joins their drains and the foot of the resistor |
| 45.0 to 54.0 | the LO group: vss, lod_0, lod_2, vss, lod_1, lod_3, vss |
| 1 to 44.6 | four rows of four rotator switches, 11 um apart, each row under its baseband bus |
| 0 | the four rotation pins of the slice |

The rotator rows are 11 um apart, where they were 8 um with 3 um switches. The resistor and the taller mixer switches take 5 um more, so the array grew by 17 um in height, from 94.2 um to 111.2 um, and the supply straps, the wider RF buses and the wider LO lines took it to 131 um. Two fingers of 3 um would have kept the rows at 8 um, but their gate contacts alternate between the top and bottom ends at l = 0.15 um, and the top one would have needed its own path round the device to the rotation lines.

The rotator is arranged by output. Row n holds the four switches that drive baseband node n, and their sources rise straight onto bus n above the row. Column k holds the four switches fed by mixer output m_k, and m_k runs down the column on metal3 over their drains. The gate of the switch in row n and column k takes rotation (n - k) mod 4, so each row has its four gates on four short metal2 stubs, one level per column, that cross to the four vertical rotation lines. No wire of a slice reaches into the next one, but each slice's m_0 line runs 3.1 um from the last rotation line of the slice to its left, and the extraction puts 0.735 fF between them in every slice from 1 to 15. The rotation lines are static, so this only loads m_0. The decoder's interleaved order keeps each rotation group's centroid at the middle of the row.

A substrate tap runs up the left edge of every site, from the rotation pins to the mixer switches, and ties to the three vss lines of the LO group. One more tap stands right of site 17, because Magic's rule LU.2 allows no n-diffusion farther than 15 um from a tap.

## Buses

| bus | layer | width (um) | runs |
|---|---|---|---|
| rf_g | metal3 | 5.0 | from a 4 um riser at the right edge of the Cin sheet to the end of the row, above the straps |
| rf_fb | metal4 | 4.0 | along the row, above rf_g and 0.6 um clear of it |
| vdd | metal5 | 15.0 | the full width of the array, over the Cin block and the row, with a pin at each end |
| vss | metal5 | 15.0 | the same, above the vdd strap |
| vss tie line | metal1 | 1.0 | along the row under the inverters, joining the dummies, and at the output end the three LO-group lines |
| footer S and D stripes | metal1 to metal3 | about 1.3 | along the row between the footer's rows, S0 to S4 on vss with via stacks to the vss strap in every site, D1 to D4 the shared virtual ground |
| en | metal4 | 0.4 | over D1 from the footer's three poly-contact columns to the pin at the right edge |
| lod_0 to lod_3 | metal2 | 0.8 | along the row, 0.6 um apart, in the order vss, lod_0, lod_2, vss, lod_1, lod_3, vss, with vss lines of 0.8 um outside and 0.6 um in the middle |
| LO exit | metal4 | 0.4 | down from the LO group to the bottom edge at the middle of the row, seven strips at a pitch of 0.75 um in the same order |
| bb_ip, bb_qp, bb_in, bb_qn | metal2 | 0.8 | along the row, one above each rotator row |
| baseband straps | metal5 | 4.0 | one under each baseband bus's centre line, from x = 96 um to the pins, joined to the bus in every slice by a via stack between m_0 and rot_0 |
| rf_m | metal2 | 0.6 | across one slice, over the mixer drains and the foot of the resistor |
| m_k, rotation lines | metal3 | 0.5, 0.4 | up and down inside one slice |

rf_g and rf_fb are kept apart. temra_core joins them, and the stability bench breaks all sixteen Rf loops between them. Cin's nine plates form one metal3 sheet on rf_g, with their metal4 top plates joined by a metal4 bar under the lowest row of plates to the rf_in pin. The two gates of each inverter are joined over the top of the devices and reach rf_g by one metal1 riser beside the pfet, and each Rf head reaches rf_fb by a metal2 riser that crosses under rf_g.

## Ports

| port | layer | place |
|---|---|---|
| rf_in | metal4 | left end of the 4 um bar under the Cin plates |
| rf_g, rf_fb | metal3, metal4 | left end of each bus, at x = 96 um |
| lod_0, lod_2, lod_1, lod_3 | metal4 | bottom edge, x = 322.35, 323.1, 324.6 and 325.35 um |
| vss | metal4 | bottom edge between the LO pins, x = 323.85 um |
| rot_(4s + r) | metal3 | bottom edge, four in the pitch of slice s |
| bb_ip, bb_qp, bb_in, bb_qn | metal2 | right end of each bus |
| vdd, vss | metal5 | both ends of each strap, x = 0 and x = 555 um (vss on the left edge from y = 105.8 to 131 um, where the strap widens over Cin) |
| en | metal4 | right edge, x = 554.4 to 555 um, y = 107.85 to 108.25 um |

## Footer

Power-down opens the inverters' path to vss with a footer nfet of 3.2 mm (sixteen fingers of 200 um, l = 0.15 um) under the vss strap. Its fingers lie along the row in eight rows of two, with the gap between the two at the middle of the row, and the stripes between the rows alternate between vss (S0 to S4, each joined to the vss strap by a via stack in every site) and the shared virtual ground (D1 to D4). Each slice's nfet source pad rises on metal2 and metal3 across the S stripes into the D stripes, so the sixteen inverters share one virtual ground and the RF current of each slice takes the shortest way down. Magic extracts each finger as its own device, so the footer adds sixteen MOSFETs to the extracted array (412 with the dummies, 4% more than 396). The footer costs 0.07 dB of gain at slow_cold (design notes). en runs on metal4 over D1 from the three poly-contact columns to its pin at the right edge, and a substrate tap runs along the top of the footer for the latch-up rule. en carries no current but the footer's gate charge (about 4 pF, with the extraction's 0.15 pF of wiring), and its 0.4 um line of about 430 um is about 76 ohm when hot, so even with the whole gate at the far column its RC stays under 0.4 ns by hand, against a wake-up of 17 ns. It is not in the wiring table for that reason. Rf lies along the row above the footer, its foot over the nfet's side of the site and its head in the next site down the row, where a metal4 tab rises over rf_g to rf_fb. The dummies keep Rf upright.

## Supply and RF wiring

The inverters draw their current from two metal5 straps of 15 um that run the full width of the array over the inverters, vdd from y = 89.2 to 104.2 um and vss from 105.8 to 120.8 um. Each strap has a pin at both ends (x = 0 and 555 um), so the middle of the row is fed from both sides, and the left feed crosses the Cin block. Each inverter source carries a pad of metal1 to metal4 (1.8 um wide) along its whole length, with via1 to via3 arrays all along it and via4 cuts where it lies under its own strap. The nfet's pad, 3 um wide, rises beside the gate riser into the footer's D stripes, and the footer's S stripes carry the current on to the vss strap. The device's own 0.23 um source strip therefore carries its current across, never along. The dummies have the vss pad only, which also ties the metal1 vss line under the row.

We kept metal5 off the RF buses and off Cin. Over a 5 um bus it would add about 45 fF (metal3) or 125 fF (metal4) to the input, and over the Cin plates about 120 fF to rf_in. Cin was therefore moved down, so that its top plates end 1.95 um below the vdd strap, and the RF buses run above the straps: rf_g on 5 um of metal3 and rf_fb on 4 um of metal4, side by side and 0.6 um apart, so their coupling stays at 24 fF and the stability bench still breaks all sixteen loops. The two gates of each inverter are joined over the devices and reach rf_g by one metal1 riser beside the pfet. Rf lies with its head under rf_fb, and its foot reaches the out strip by a metal2 riser, so the long riser is on out and not on the input. rf_g leaves the Cin sheet by a 4 um metal3 riser at the sheet's right edge.

The extraction carries capacitance only, so `make layout` ends by working the wiring budgets of the architecture out of the drawing's own dimensions and fails if one is missed. layout/temra_array.tcl writes a record of every budgeted wire (build/layout/temra_array.wiring) and layout/wiring.tcl works them out. Wires and vias take the kit's values at the fast_hot corner (rescap/res_high__cap_high.spice: sheet resistance, via resistance and width tolerance) at 125 C with the kit's temperature coefficients. The DC current limits of the kit's tech LEF hold at 90 C, so they are carried to 125 C by Black's equation with n = 2 and Ea = 0.9 eV, a factor of 0.282. Every slice draws 1.021 mA at fast_hot and loads rf_g with 54.1 fF at 1.5 GHz, the largest of the three corners. Both come from layout/slice_load.sp, which `make wiring` runs on one schematic slice with its mixer load at tt, slow_cold and fast_hot.

The drop along a strap is solved as a ladder of the sixteen taps between the two pins. The pad's drop assumes the whole slice current crosses every via array and runs on metal4 alone from the far end of the pad to its via4 cuts, and its density check puts the whole current on each layer's width, so both are upper bounds. The budget for a rail is 5 mV from the pins to the worst slice, strap and pad together, and on vss the footer's pad, D stripes and S stripe vias as well, the footer's own channel aside. The rf_g delay is the Elmore delay from the riser to each slice's gate riser, with the slice's gate load and the bus's own capacitance at every tap, and its budget is 3 ps between the first and the last slice. rf_fb must stay under 10 ohm end to end. The four LO exits must be the same length; the table gives the resistance from each pin to its line as well.

The signal wires are held to budgets of our own, because each one adds resistance that no bench sees. The baseband buses are 0.8 um of metal2 along the row, about 100 ohm when hot, in series between the slices and the 390 ohm R_BB of the load. Each has a 4 um metal5 strap hung below its centre line (so bb_qn's keeps 1.5 um from the LO group), joined to the bus in every slice by a via stack, and the budget is 10 ohm from the farthest slice to the pin, under 3% of R_BB. The m_k lines and the rf_m strip carry a slice's RF current in series with its 0.8 kohm of switches and resistor, and each is held under 8 ohm, 1% of it. Rf's foot riser on out is held under 40 ohm, 1% of Rf. The input's own wiring, the rf_in bar with the three Cin columns and the riser from the Cin sheet to rf_g, sits in series with the 50 ohm port, so it is held to 1 ohm, about 0.09 dB of noise figure. The bar splits the current among the columns and each column among its three plates, so each segment's resistance counts with the square of its share of the current, which is the series resistance that the port sees. The first drawing's 1.2 um bar gave about 2 ohm, so the bar and the riser are now 4 um wide. The LO lines along the row are fed at the middle by their exits, and their RC delay is held to the 3 ps between slices of rf_g. Their per-slice load is the mixer gate (4.60 fF in inversion, the largest of the three corners, from layout/slice_load.sp), the line's own area and fringe, its sidewall coupling to the vss line on one side and twice that to the anti-phase line on the other, which moves the other way, and the gate riser. The 0.5 um lines of the first LO group gave 3.3 to 3.7 ps, so the lines are now 0.8 um wide and the rows above the LO group sit 1.2 um higher.

The table is the output of `make wiring` on the layout of commit 2c49532, which its sign-off run drew. The cuts per pad come from Magic's cut rules applied to the drawn via areas, and a count of the cuts in the GDS of commit cdc0810, whose pads are the same, gave the same numbers.

| net | layer | width (um) | length (um) | squares | sheet at 125 C (mohm) | current at fast_hot (mA) | drop or delay | current density |
|---|---|---|---|---|---|---|---|---|
| vdd strap | metal5 | 15.0 | 555.0 | 37.0 | 44.6 | 9.39 | 4.21 mV to the worst tap | 0.63 of 2.87 mA/um |
| vdd pad, each slice | metal1 to metal4, 245 via1, 156 via2, 156 via3, 9 via4 | 1.80 | 16.0 |  |  | 1.02 | 0.30 mV in the pad, 4.51 mV from the pins | 72% of the limit at the worst layer or cut |
| vss strap, widened | metal5 | 25.2 | 87.1 | 3.5 | 44.6 |  | in the strap's lead from 0.0 to 87.1 um |  |
| vss strap | metal5 | 15.0 | 555.0 | 37.0 | 44.6 | 9.33 | 3.80 mV to the worst tap | 0.63 of 2.87 mA/um |
| vss footer path, each slice | pad metal1 to metal4, 4 D stripes on metal1 to metal3, S stripes' vias to metal5 | 2.98 | 10.1 |  |  | 1.02 | 0.34 mV in the pad, 0.19 mV along the D stripes, 0.12 mV up the S stripes, 4.45 mV from the pins | 43% of the limit at the worst layer or cut |
| rf_fb | metal4 | 4.0 | 457.2 | 114.3 | 70.3 | signal | 8.12 ohm end to end (budget 10) |  |
| rf_in | metal4 |  | 299.7 |  | 70.3 | signal | 0.76 ohm in series (budget 1.0) |  |
| rf_g_riser | metal3 |  | 36.6 |  | 70.3 | signal | 0.65 ohm in series (budget 1.0) |  |
| rf_foot_riser | metal2 | 0.3 | 32.2 | 107.3 | 179.8 | signal | 20.50 ohm end to end (budget 40) |  |
| lod_0 exit | metal4 | 0.4 | 52.60 | 131.5 | 70.3 | LO | 9.28 ohm from the pin to the line |  |
| lod_2 exit | metal4 | 0.4 | 52.60 | 131.5 | 70.3 | LO | 9.55 ohm from the pin to the line |  |
| lod_1 exit | metal4 | 0.4 | 52.60 | 131.5 | 70.3 | LO | 10.07 ohm from the pin to the line |  |
| lod_3 exit | metal4 | 0.4 | 52.60 | 131.5 | 70.3 | LO | 10.35 ohm from the pin to the line |  |
| baseband_buses | metal5 over the bus, 6 via2, 9 via3, 1 via4 a slice | 4.0 | 429.5 | 107.4 | 44.6 | signal | 7.88 ohm from the farthest slice to the pin (budget 10) |  |
| m_k | metal3 | 0.5 | 49.1 | 98.3 | 70.3 | signal | 7.60 ohm end to end (budget 8) |  |
| rf_m | metal2 | 0.6 | 9.7 | 16.2 | 179.8 | signal | 2.99 ohm end to end (budget 8) |  |
| lod_0 along the row | metal2 | 0.8 | 381.0 | 476.2 | 179.8 | LO | 2.29 ps between slices from the middle feed (11.8 fF a slice) |  |
| lod_2 along the row | metal2 | 0.8 | 381.0 | 476.2 | 179.8 | LO | 2.08 ps between slices from the middle feed (11.8 fF a slice) |  |
| lod_1 along the row | metal2 | 0.8 | 381.0 | 476.2 | 179.8 | LO | 2.12 ps between slices from the middle feed (11.8 fF a slice) |  |
| lod_3 along the row | metal2 | 0.8 | 381.0 | 476.2 | 179.8 | LO | 2.26 ps between slices from the middle feed (11.8 fF a slice) |  |
| rf_g | metal3 | 5.0 | 415.7 | 83.1 | 70.3 | RF only | 2.49 ps between slices (57.7 fF a slice) |  |

The first drawing (supply on 2 um and 1 um of metal1 fed from one end, rf_g and rf_fb on 0.6 um of metal2) works out at 141 ohm for rf_fb and 53 ps along rf_g under the same calculation, and a baseband bus of metal2 alone at over 80 ohm (tests/cases/wiring). Its supply was not put through the ladder, because its pads were not drawn, but its 1 um vss line alone carried about 9 mA, over three times metal1's limit at 90 C.

The wider buses, the risers and the Rf heads cost input capacitance. The input node (rf_g with rf_fb) carries 362 fF to vss and vdd in the extraction with the footer, 343 fF without it and 207 fF in the first drawing, and rf_g couples 37 fF to rf_fb (24 fF without the footer) where Rf's metal4 tab crosses rf_g. The baseband straps pass 2.5 fF at most from an LO line to bb_qn, which lies next to the LO group, and 9.9 fF between neighbouring baseband buses.

## LO lines and their exit

The four LO lines run along the row on metal2 in the order vss, lod_0, lod_2, vss, lod_1, lod_3, vss, counted from the rotator side up. Each line has a vss line on one side and its anti-phase line on the other (lod_0 with lod_2, lod_1 with lod_3). Adjacent phases switch at the same instant in opposite directions, so in the earlier order, with the four lines side by side, each adjacent pair had about 25 fF of Miller coupling between them. Anti-phase lines never switch together, so the coupling between them is a plain load. Every mixer gate riser runs down on metal1 to the lowest LO line, whichever line it lands on, so that the four phases carry the same riser metal and cross the same lines.

The lines leave the row at its middle, the boundary between site 8 and site 9 (slices 7 and 8), and run down on metal4 to the bottom edge, where the LO driver will face them beside the rotation pins. We chose metal4 over the row rather than metal5 or a channel. Metal5 needs 1.6 um of width and spacing, so seven strips would be about 21 um wide and would cover the m_k and rotation lines of both slices. A channel between the two sites would move nine slices and every bus of the row, and slices 7 and 8 would then have neighbours unlike the other slices. On metal4 the seven strips (0.4 um wide at a pitch of 0.75 um, 4.9 um in all) fit over the 6 um between slice 7's m_3 line and slice 8's m_0 line. The only metal3 there is slice 7's last rotation line (rot_31), which is static and lies under the middle vss strip. Under the strips run the baseband buses and slice 7's rotation stubs on metal2, and slice 8's substrate tap on metal1.

Each LO strip meets its own metal2 line through one via2 and via3 stack, and each vss strip meets all three vss lines. The four LO strips are 52.6 um long each, so every phase sees the same load. The via stacks sit at the heights of their own lines, so the path from a pin up to its line is 46.8 um for lod_0, 48.2 um for lod_2, 50.8 um for lod_1 and 52.2 um for lod_3. The difference of 5.4 um is about 1 ohm of metal4, well under 0.2 ps with the line's load. temra_core carries 4 fF on each line for the last 20 um of the same strip down to a driver placed below the exit.

Cin's plates sit inside a substrate tap ring (tap, li and 0.6 um of metal1) from x = 0.6 to 94.6 um and from y = -3.7 to 88.3 um, so the substrate under the bottom plates is held at vss instead of reaching vss only through the taps of the nearest sites. The three vss lines of the LO group run left past the row's start and drop onto the ring's right side.

The tables below are from build/extracted/temra_array.spice, written by `signoff extract signoff/temra_array.toml temra_array` from the layout of commit 84db89b, where the lines were 0.5 um wide. The figures in brackets come from the same command on the earlier order at commit 3f0104b. Totals include about 10 fF to the slices' nets and 0.2 fF to the baseband buses. The 0.8 um lines of commit ca1f89b carry 121.6 to 122.6 fF each, 61.3 to 63.4 fF of it to vss and 34.3 to 35.1 fF to the anti-phase line.

| line | to vss (fF) | to lod_0 | to lod_1 | to lod_2 | to lod_3 | total |
|---|---|---|---|---|---|---|
| lod_0 | 58.3 (49.1) | | 3.3 (25.0) | 33.2 (1.4) | 2.5 (1.5) | 107.7 (86.9) |
| lod_1 | 56.6 (23.2) | 3.3 (25.0) | | 3.8 (24.9) | 33.7 (1.5) | 107.9 (84.4) |
| lod_2 | 56.6 (21.6) | 33.2 (1.4) | 3.8 (24.9) | | 3.8 (24.8) | 107.9 (82.5) |
| lod_3 | 57.5 (43.2) | 2.5 (1.5) | 33.7 (1.5) | 3.8 (24.8) | | 107.8 (80.5) |

The four lines now carry the same load within 0.3 fF, where the earlier order spread them over 6.4 fF. What is left between adjacent phases (2.5 to 3.8 fF) is where the gate risers and the m_k lines cross the other lines. A copy of the script without the exit, extracted the same way, gives 96.1 fF on every line, so the exit adds 11.7 fF to each (5.3 fF to its anti-phase strip, 5.9 fF to vss and 0.5 fF to slices 7 and 8 and the baseband buses). That is 0.23 fF/um, against 0.21 fF/um from Magic's sidewall and area values.

The next table gives what each LO line couples onto all the nets of one slice (m_k, rf_m, the slice RF node and the rotation lines).

| line | slices 1 and 14 (fF) | slice 7 | of which rot_31 | slice 8 |
|---|---|---|---|---|
| lod_0 | 0.615 | 0.922 | 0.194 | 0.629 |
| lod_1 | 0.617 | 1.006 | 0.373 | 0.695 |
| lod_2 | 0.615 | 1.118 | 0.441 | 0.633 |
| lod_3 | 0.619 | 0.753 | 0.121 | 0.788 |

Slices 1 and 14 see what every slice saw before (0.60 to 0.62 fF), nearly all of it where their m_k lines cross the LO group. In slice 7 the exit adds 0.12 to 0.44 fF on rot_31 and at most 0.11 fF on m_3, and in slice 8 at most 0.16 fF on m_0 (from lod_3). The outer vss strips also add 0.9 fF to vss on slice 7's m_3 and 1.4 fF on slice 8's m_0, whose wiring comes to 14.1 and 14.8 fF against 13.1 and 13.2 fF in the other slices. The LO wiring table in the next section is that of the earlier order.

The conv and law benches were run once each at tt on this layout (`signoff sim signoff/temra.toml conv --corner tt --samples 0 -j 1`, and the same for law, at commit 84db89b, the array extracted and the LO driver and load schematic). The table sets them beside the sign-off run of commit bedc5eb. No other bench or corner was run.

| figure | bedc5eb | 84db89b |
|---|---|---|
| conversion gain, code 0 | 12.74 dB | 12.75 dB |
| total power | 21.67 mW | 21.58 mW |
| gap between adjacent LO phases at 0.45 V | 7.12 ps | 7.67 ps |
| gain law deviation p-p, codes 0 to 3 | 0.378 dB | 0.402 dB |
| RMS phase error, codes 0 to 3 | 1.45 deg | 1.51 deg |
| image rejection, worst of codes 0 to 3 | 39.5 dB | 64.2 dB |

Image rejection rises by about 25 dB because the four phases now carry equal loads and no longer couple into each other, so the LO's quadrature error falls. Power falls a little although each line carries about 8 fF more in all, wire estimate included, since adjacent phases no longer charge 25 fF against each other. At the same commit `signoff run signoff/temra_array.toml --only drc,lvs` found no DRC violation in either deck and matched 409 devices and 77 ports, and the drawn area stayed 61 683 um^2.

## Wiring capacitance

The estimate below was worked out from the planned geometry before the buses were drawn. The layer values are those of Magic's extraction rules in the kit's sky130A.tech (area to substrate in aF/um^2 and fringe in aF/um): metal1 25.78 and 40.57, metal2 17.5 and 37.76, metal3 12.37 and 40.99, metal4 8.42 and 36.68. Crossings use its overlap values (metal2 over metal1 133.86, metal3 over metal2 86.19 aF/um^2), and coupling between parallel wires its sidewall values, as Magic applies them (for metal2, 50 aF for each um of length divided by the spacing plus 0.3 um). A bus of 457 um is the row of 18 sites.

The estimate column is that of the first drawing, which had no series resistor and narrower switches. Before the resistor and the wider switches were drawn, their wiring was estimated from the same values. The slice RF node loses the tab and the rf_s strip (2 fF) and gains the resistor's head (poly of 2.85 by 2.08 um, with 106.13 aF/um^2 and 55.27 aF/um, 1.0 fF) and a metal3 tab (0.2 fF), which leaves about 12 fF to vss. The new node rf_m gets the 19.6 by 0.6 um metal2 strip (1.7 fF), the resistor's foot (1.0 fF) and four drain risers (0.3 fF), about 3 fF. The longer mixer gate risers add about 1 fF to each LO line and the longer m_k lines about 1 fF each, and the baseband buses keep their length.

The extracted column is from build/extracted/temra_array.spice, the capacitance-only netlist that `signoff extract signoff/temra_array.toml temra_array` wrote from the layout of commit ca1f89b, with the supply straps, the wide RF buses and the new LO order.

| node | what adds to it | estimate (fF) | extracted (fF) |
|---|---|---|---|
| rf_g | Cin metal3 sheet of 91.7 by 88.3 um (115 fF), metal2 bus (40 fF), 32 gate risers (5 fF) | 160 to vss, and 21 to rf_fb | 262.8 to vss, 22.5 to vdd, 24.4 to rf_fb |
| rf_fb | | | 57.2 to vss |
| rf_in | metal4 bar of 92 by 1.2 um | 8 to vss, and 13 to rf_g beside the plates | 12.7 to vss, 1.5 to vdd, and 681 to rf_g (see below) |
| each slice RF node | Cac metal3 plate of 24.06 by 22.6 um (10.6 fF), its tab and the rf_s strip (2 fF) | 13 to vss, and 1 to each neighbour | 10.7 to vss (11.8 and 12.6 in slices 0 and 15), 1.1 to each neighbour, 0.2 to rf_m, and 44.2 to out (see below) |
| each rf_m | metal2 strip of 19.6 by 0.6 um (1.7 fF), the resistor's foot (1.0 fF), four drain risers (0.3 fF) | 3 to vss | 3.5 to vss, and 2.7 to the four m_k lines of its slice |
| each LO line | metal2 line (39 fF), its neighbours at 0.7 um (46 fF), sixteen gate risers (4 to 9 fF) | 91 (lod_3) to 96 (lod_0) | 121.6 to 122.6 in all, 61.3 to 63.4 of it to vss (see the LO section) |
| each baseband bus | metal2 line (41 fF), 64 source risers (7 fF), metal3 crossings (3 to 5 fF) | 51 to 53 | 89 to 129 to vss, 111 to 152 to the rotation and m_k lines, and 9.9 to each neighbouring bus |

The drawn array puts 342 fF on the input node (rf_g and rf_fb to vss and vdd), where the first drawing put 207 fF and the schematic carried a 100 fF estimate. The section on the supply and RF wiring says where the difference comes from. Each slice RF node carries 10.7 fF to vss, close to the schematic's 10 fF estimate and 1.7 fF less than in the first drawing, because the long strip to the mixer drains is now on rf_m.

The estimate missed most of the baseband buses' coupling to the rotation and m_k nets. The gate stubs of the row above run parallel to each bus at 0.62 um for up to 19 um, and they add about 1 fF per stub. Each bus also couples 1.2 to 1.3 fF to every m_k line that crosses it, where it was 0.7 fF with 3 um rotator switches. Magic spreads the fringe of an edge over 8 um (sidehalo in sky130A.tech), which reaches the 6 um drain strips below each bus. The rotation lines are static in operation, the m_k lines reach the buses through the rotator switches anyway, and the baseband nodes carry 15 to 20 pF, so none of this matters.

Magic also puts its metal4-over-metal3 value (84.03 aF/um^2) between the two plates of every MIM over the capm area, in parallel with the MIM device. That is 681 fF across Cin and 44.2 fF across each Cac, about 4.5% of each capacitor. The capm layer lies between the top plate's metal4 and the bottom plate, so we read this as counted twice. The simulated netlist carries it, which makes Cac about 1.044 pF and Cin about 15.7 pF in every bench on the extracted array.

## Extracted netlist

Before the footer (commit ca1f89b) the netlist held 459 devices and 1973 capacitors (4787 fF in all, 380 of them under 0.1 fF, and 314 fF of it between vdd and vss). The footer adds its sixteen fingers, one port (en) and the capacitance given under Checks. The devices are the schematic's 409 and the 50 of the two dummy slices (25 each), which have every terminal on vss. LVS drops the dummies as shorted, and the simulated netlist keeps them. netgen then merges Cin's nine plates, which are in parallel, into one device, so its report counts 401 devices (and 77 pins, 478 in all) on each side. Each real transistor has the schematic's junction areas and perimeters. Magic gives one dummy nfet and one dummy pfet the junctions of the substrate taps (185 and 268 um^2), which join vss to vss and carry nothing.

Magic names each poly resistor by its width (res_high_po_2p85 for the series resistor, res_high_po_1p41 for Rf), and the kit's models of those names have their own head resistance. An ngspice operating point at tt and 27 C gives 425 ohm for the series resistor and 4.37 kohm for Rf in the extracted netlist, where the schematic's res_high_po gives 393 ohm and 4.30 kohm. The extracted array therefore carries about 30 ohm more series resistance in each slice than the schematic, about 4% of the slice's 0.8 kohm. LVS does not compare resistor bodies, so it does not see this.

## Simulation cost

The conv bench at tt was run on the extracted array and on the schematic with `signoff sim signoff/temra_array.toml conv --corner tt --samples 0` (with and without --schematic, layout of commit 55bc895). Copies of the two decks were then run by ngspice by hand with the configuration's xtrtol=7, two at a time on a machine shared with other runs, so these rates hold to about 10%.

| netlist of the array | ms per time point |
|---|---|
| schematic | 9.2 |
| extracted | 12.4 |
| extracted, the dummy devices taken out | 12.2 |
| extracted, all 1866 wiring capacitors taken out | 10.8 |

The extracted array costs about a third more per time point than the schematic. The dummies account for about 2% and the wiring capacitors for about 15%. These rates were not measured again on the layout of commit 87aefe8.

## Checks

In the sign-off run of commit 2c49532 (`.ci/run` on a clean clone), `signoff run signoff/temra_array.toml` passed every check. DRC found no violation in the kit's KLayout deck or in Magic's full rules (26 s), LVS matched 410 devices and 78 ports (15 s), the extraction wrote 6388 fF of wiring with no resistors (13 s), the conv row gave 12.27, 8.80 and 12.70 dB at tt, slow_cold and fast_hot (49 s), and LVS caught the layout fault (15 s). The extracted netlist holds 412 MOSFETs, the dummies included, where it held 396 before the footer. The footer's stripes account for most of the 1.6 pF of wiring added since commit c52e372 (4792 fF): the extraction puts 1.24 pF between the virtual ground and vss and 0.15 pF between en and vss. The drawn area is 75 813 um^2 (555.0 by 136.6 um), where the drawing before the supply straps took 61 683 um^2 and the first drawing 52 253 um^2.

The layout fault tests/faults/rotator_output_via_misplaced.patch moves the via that takes each rotator source onto its baseband bus to the drain side of the gate. DRC still passes on the patched layout, and LVS fails with every baseband port short of its 64 rotator sources.

## Picture

![temra_array](temra_array.png)

doc/temra_array.png is generated by `make layout-png` (layout/temra_array_png.py) from the layout drawn at commit 2c49532, and its PNG comment names that commit. It shows diffusion, poly, li, metal1 to metal4, capm and nwell, with the Cin plates on the left, the RF buses, Rf and the footer at the top, the inverters below them, the Cac plates below them, the LO group and its exit at the middle of the row, and the rotator rows at the bottom. The metal5 straps are left out, because they would hide the inverters.
