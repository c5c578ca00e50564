* Two inverters from vc to rst_n.
.subckt output_buffer vrail vc rst_n vss

* FIRST INVERTER
xp1 mid vc vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lvt holds mid at a 0.25 V rail
xn1 mid vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND INVERTER
* At a 0.25 V rail the lvt NMOS with V_GS = rail must beat the PMOS at V_SG = 0 by 20 times
* at ff 70 C, so the PMOS is long and narrow. It still pulls rst_n up in microseconds at the trigger.
xp2 rst_n mid vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 rst_n mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS
cw_mid mid vss 2f
.ends output_buffer
