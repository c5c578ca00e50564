* detector_core with the ramp compensation, extracted by Magic
.subckt detector_core vrail trim2 trim1 trim0 vc vss
X1 vss va va va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X2 va va vss va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X3 vss va va va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5 m=2
X4 va va va va sky130_fd_pr__pfet_01v8_lvt ad=1.044 pd=6.52 as=0 ps=0 w=2.9 l=0.5
X5 xa_m xa_m va xa_m sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X6 va xa_m xa_m xa_m sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
X7 xa_m xa_m xa_m xa_m sky130_fd_pr__pfet_01v8_lvt ad=1.044 pd=6.52 as=0 ps=0 w=2.9 l=0.5
X8 xa_n va va va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5 m=6
X9 va va xa_n va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5 m=2
X10 xa_m xa_r vrail vrail sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=1
X11 xa_r xa_r vrail vrail sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=2 l=1
X12 xa_r vss sky130_fd_pr__cap_mim_m3_1 l=14.1 w=14.1
X13 f vrail sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X14 xa_n vss f vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=1
X15 vss vss f vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=1
X16 f f vss vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=1
X17 xb_g vss f vss sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.56 as=0.1512 ps=1.56 w=0.42 l=4
X18 xa_held xa_held vrail vrail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X19 xa_held vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 xa_r vss 3e-14
Cw1 f vrail 4e-14
Cw2 va vrail 1e-14
.ends
