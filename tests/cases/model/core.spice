* detector_core, extracted by Magic
.subckt detector_core vrail trim2 trim1 trim0 vc vss
X0 xa_g1 xa_g2a xa_g2a xa_g1 sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=3.26 as=0.522 ps=3.26 w=2.9 l=0.7
X1 va vrail sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
X2 xa_held vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw0 va vrail 9e-14
Cw1 vrail va 2f
Cw2 va vss 5.6e-14
Cw3 vb vss 5.19e-15
.ends
.subckt output_buffer vrail vc rst_n vss
Cw0 va vrail 1p
X0 va vrail sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
