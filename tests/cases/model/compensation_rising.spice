* detector_core with the rising mirror only: no falling MIM, limiter, mirror, pull-down or gate drag
.subckt detector_core vrail trim2 trim1 trim0 vc vss
X1 vss va va va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X2 va va vss va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X3 vss va va va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5 m=2
X4 va va va va sky130_fd_pr__pfet_01v8_lvt ad=1.044 pd=6.52 as=0 ps=0 w=2.9 l=0.5
X5 xa_m xa_m va xa_m sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X6 va xa_m xa_m xa_m sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X7 xa_m xa_m xa_m xa_m sky130_fd_pr__pfet_01v8_lvt ad=1.044 pd=6.52 as=0 ps=0 w=2.9 l=0.5
X10 xa_m xa_r vrail vrail sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=1
X11 xa_r xa_r vrail vrail sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=2 l=1
X12 xa_r vss sky130_fd_pr__cap_mim_m3_1 l=14.1 w=14.1
Cw0 xa_r vss 3e-14
Cw2 va vrail 1e-14
.ends
