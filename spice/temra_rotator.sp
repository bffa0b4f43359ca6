* Temra rotation switch matrix of one slice

.subckt temra_rotator m0 m1 m2 m3 rot_0 rot_1 rot_2 rot_3 bb_ip bb_qp bb_in bb_qn vss

* rotation r sends m_k to node (k + r) mod 4
* 130 ohm each. They pass only baseband current, so their junctions add to the baseband
* capacitance rather than to the RF node.

* rotation 0, 0 degrees
xr0m0 m0 rot_0 bb_ip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr0m1 m1 rot_0 bb_qp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr0m2 m2 rot_0 bb_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr0m3 m3 rot_0 bb_qn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rotation 1, 90 degrees
xr1m0 m0 rot_1 bb_qp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1m1 m1 rot_1 bb_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1m2 m2 rot_1 bb_qn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1m3 m3 rot_1 bb_ip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rotation 2, 180 degrees
xr2m0 m0 rot_2 bb_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2m1 m1 rot_2 bb_qn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2m2 m2 rot_2 bb_ip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2m3 m3 rot_2 bb_qp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rotation 3, 270 degrees
xr3m0 m0 rot_3 bb_qn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr3m1 m1 rot_3 bb_ip vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr3m2 m2 rot_3 bb_qp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr3m3 m3 rot_3 bb_in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends temra_rotator
