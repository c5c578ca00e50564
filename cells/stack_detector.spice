.subckt stack_detector vrail trim2 trim1 trim0 va vss

* Units, fixed segment and MP1 are all made of one 2.9 x 0.7 um finger, so the drops follow
* the leaker over corners. Each is m separate narrow fingers, not nf, because the model bins
* on total width and nf would give one wide device with a fifth of the leakage. mult equals
* m, so each device keeps the mismatch of its whole gate area.

* TRIM GROUPS 1, 2, 4
* 26 fingers against MP1's 28 give 43.7 mV a unit; V_B rises with the rail, so each trigger step is about 48 mV
xu1a g1 g1 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu2a g2a g2a g1 g1 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu2b g2 g2 g2a g2a sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4a g4a g4a g2 g2 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4b g4b g4b g4a g4a sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4c g4c g4c g4b g4b sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4d g4 g4 g4c g4c sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=26 m=26 as=0.4205 ad=0.4528 ps=3.19 pd=3.435

* BYPASS SWITCHES
* under 0.1 mV on at I_A, off leakage near 1% of I_A at ff 70 C
xs1 g1 trim0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs2 g2 trim1 g1 g1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs4 g4 trim2 g2 g2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* FIXED SEGMENT
* centres the trigger; one finger less raises it about 4 mV
xf1 nf nf g4 g4 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=7 m=7 as=0.4806 ad=0.4806 ps=3.646 pd=3.646

* DETECTOR
xmp2 va vss nf nf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; only a switch once va follows
xmp1 vss va va va sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.7 mult=28 m=28 as=0.4205 ad=0.4505 ps=3.19 pd=3.418 ; 4 nA at 1.8 V, code 000

* WELL AND WIRE LOADS
* Each n-well hangs from its device's source. Unit about 10.4 x 10.2 um is 33 fF, switch
* 2.2 x 7.0 um is 12 fF, fixed segment 8.3 x 3.9 um is 17 fF, MP2 1.7 x 2.0 um is 5 fF and
* MP1 8.3 x 13.4 um is 35 fF, with 2 fF of wire a node and 5 fF on va.
cw_vrail vrail vss 45f
cw_g1 g1 vss 47f
cw_g2a g2a vss 35f
cw_g2 g2 vss 47f
cw_g4a g4a vss 35f
cw_g4b g4b vss 35f
cw_g4c g4c vss 35f
cw_g4 g4 vss 19f
cw_nf nf vss 7f
cw_va va vss 40f
.ends stack_detector
