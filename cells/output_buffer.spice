* Two inverters from vc to rst_n.
.subckt output_buffer vrail vc rst_n vss

* FIRST INVERTER
xp1 mid vc vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; lvt holds mid at a 0.25 V rail
xn1 mid vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SECOND INVERTER
* At fs the lvt PMOS leaks about as much at V_SG = 0 as the lvt NMOS carries at V_GS = 0.25 V
* for equal squares, so the PMOS has 0.1 square against the NMOS's 4. A standard PMOS leaks
* less but took 21 us to lift rst_n at a 0.7 V rail at sf and 0 C.
xp2 rst_n mid vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn2 rst_n mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* WIRE LOADS
cw_mid mid vss 2f
.ends output_buffer
