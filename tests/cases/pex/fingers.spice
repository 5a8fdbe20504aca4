* three-finger pair, a shorted dummy and wiring, written like Magic's extraction
.subckt cell vdd vss out in
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0 ps=0 w=2 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=1.2k as=0.5 ps=3 w=2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15
X5 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X6 out n1 vss sky130_fd_pr__res_high_po_0p35 l=12
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.6 w=4.6
Cw0 out vss 1.5e-15
Cw1 in out 2.5e-17
.ends cell
