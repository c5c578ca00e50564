* detector_core, extracted by Magic
.subckt detector_core vrail va vss
X0 va vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=30.5 ps=0.1k w=2 l=0.5
X1 vss vss vss va sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=17.0 ps=50.5 w=2.9 l=0.5
X2 va va vrail vrail sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.5
C0 va vss 1.5f
.ends detector_core
