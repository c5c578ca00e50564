.subckt stack_detector vrail trim2 trim1 trim0 va vss f

* Units, fixed segment and MP1 are all made of one 2.9 x 0.5 um finger, so the drops follow
* the leaker over corners. Each is m separate narrow fingers, not nf, because the model bins
* on total width and nf would give one wide device with a fifth of the leakage. mult equals
* m, so each device keeps the mismatch of its whole gate area.

* TRIM GROUPS 1, 2, 4
* 15 fingers (22 um2) against MP1's 15. L = 0.5 leaks about twice as much per um2 as L = 0.7,
* which doubles I_A against the wells that each node carries.
xu1a g1 g1 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu2a g2a g2a g1 g1 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu2b g2 g2 g2a g2a sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4a g4a g4a g2 g2 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4b g4b g4b g4a g4a sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4c g4c g4c g4b g4b sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435
xu4d g4 g4 g4c g4c sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4528 ps=3.19 pd=3.435

* BYPASS SWITCHES
xs1 g1 trim0 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs2 g2 trim1 g1 g1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xs4 g4 trim2 g2 g2 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* FIXED SEGMENT
* 8 fingers centre code 100 at 0.80 V at tt
xf1 nf nf g4 g4 sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=8 m=8 as=0.4205 ad=0.4528 ps=3.19 pd=3.435

* DETECTOR
xmp2 va vss nf nf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; only a switch once va follows
xmp1 vss va va va sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=15 m=15 as=0.4205 ad=0.4505 ps=3.19 pd=3.418

* RAMP COMPENSATION
* Each stack node's n-well hangs from it to the substrate and charges through the devices above
* it, so va lags a rising rail and stays up on a falling one by about S·C_well. Each MIM below
* turns the ramp into a current of the same form, S·C, and a mirror puts it into va on a rising
* rail and takes it out on a falling one. Sized on the extracted core less the substrate taps'
* junction, with 40 fF more on va for the brown-out chain's gates.
* The rising copy runs through a V_GS = 0 limiter of 6 of MP1's 15 fingers, so va cannot ride up
* with a fast rail before the stack conducts. That is 0.4 I_A against a guide of 0.3 I_A, kept
* because no grid point releases early with it. 0.4 pF led by 10.6 mV at sf.
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xinr r r vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; standard Vt, so no current at DC
xinm m r vrail vrail sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinl va m m m sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 mult=6 m=6 as=0.4205 ad=0.4505 ps=3.19 pd=3.418

* The falling copy has no limiter. At slow PMOS and 0 C on 1 V/ms the stack's well charge is about
* S times 250 fF against a few tens of pA of I_A, and a limiter of MP1's fingers held va above V_B
* until the rail had gone. xfm is off at DC and on a rising rail, where f sits at or above vss.
* On a falling rail f must first travel from its rising-rail level to 0.2 to 0.3 V below vss before
* any copy conducts, and at slow devices and 0 C the charge left in va over that travel lost the
* reassert at the kit's low passives. The lvt diode holds f at about 0.26 V on a 1 V/ms rise and
* lets it settle near vss within a hold, where a standard one held 0.4 and 0.16 V.
* 0.70 pF reasserts at ss and sf, 0 C on 1 V/ms 10% under the low passives, and at the low passives
* with the brown-out chain's 40 fF on va. 0.62 pF lost the second, and each 10% more takes about 3 mV
* off the hysteresis at sf.
xcf f vrail sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xfd f f vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; its leak at V_GS = 0 keeps a share of S·C from the copies, a quarter at sf, 27 C on 0.1 V/ms and 1% at ss, 0 C on 1 V/ms
xfs vss vss f vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; f sits 0.2 to 0.3 V below vss on a falling rail
xfm va vss f vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends stack_detector
