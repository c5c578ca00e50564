* Two inverters from vc to rst_n.
.subckt output_buffer vrail vc rst_n vss
* lvt PMOS, so the output pulls up at a 0.6 V rail; L = 1 keeps leakage to pA
xp1 mid vc vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 mid vc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp2 rst_n mid vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 rst_n mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS
cw_mid mid vss 2f
.ends output_buffer
