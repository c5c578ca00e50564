* Stage B: NMOS detector with a mirrored leaker and the hysteresis device.
.subckt n_detector vrail va vc vb vss f

* LEAKER
* L = 0.5 gives the most leakage per um2 and loses the least from tt to ss at 0 C.
* 110 fingers keep K I_L at 200 pA at ss and 0 C.
xmn1 d1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=110 m=110 as=1.45 ad=1.45 ps=10.29 pd=10.29

* CASCODE
xmnc g bias d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; wide for a low V_GS

* CASCODE BIAS
* A copy of MPr carries I_L into one standard diode, so the bias follows the mirror and not
* the rail. A 4/0.5 um or wider diode leaves MN1's drain under 4 V_T at sf.
xmpb bias g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdb bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MIRROR
* MPo is five copies of MPr, so K = 5. At W = 1 and L = 16 MPr needed 0.52 V at sf and
* starved MN1's drain at code 000, so W = 2 and L = 8, which puts vb near 24 fF.
xmpr g g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpo1 vb g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpo2 vb g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpo3 vb g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpo4 vb g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpo5 vb g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* GATE DRAG
* On a fast falling rail the mirror's gate must shed its charge to vss through MPr at I_L, and
* at 0 C on 1 V/ms it lagged until the mirror was off. f carries stage A's falling-rail current
* (S times 0.70 pF, and nothing at DC or on a rising rail), and this copy takes about a fifth of
* it out of the gate. A standard NMOS at L = 3.5 um leaks about four times more a square than at
* 1 um, so its share is three to four times what its W/L against the 1/1 um diodes gives. At
* slow NMOS and 0 C the cascode bias sags on a fast fall, and this current then carries the mirror.
xmgd g vss f vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* DETECTOR STACK
xmn2 vb va x vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=1.74 ps=24.58 pd=12.29 ; drain shared by two fingers
xmn3 x x vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; lvt and wide, so V_B and the released vb stay low

* HYSTERESIS
* MH equal to MN2 gives k = 2
xmh h va x vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 as=3.48 ad=1.74 ps=24.58 pd=12.29
xsh vb vc h vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lvt, so MH joins while vc is still half way up

* START-UP HOLDER
* hold follows the rail on its MIM capacitor and keeps vc low. While it is high it also
* kicks the cascode bias up and pulls the mirror's gate down, so the mirror settles from
* the late side. A copy of MPr into six of MN1's fingers raises ready once the mirror
* carries current, and ready drops hold.
xmprep ready g vrail vrail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnrep ready vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=6 m=6 as=1.45 ad=1.45 ps=10.29 pd=10.29
xmpup hold vrail vrail vrail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmndown hold ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The MIM is 10 x 10 um because the drawn wiring on hold divides its coupling. At 7 x 7 um hold
* reached only 0.28 V at a 0.35 V rail at tt and 0 C on 1 V/ms, and MHold lost to MP6.
xchold hold vrail sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmhold vc hold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; lvt, since a standard device at a 0.3 V hold lost to MP6 at ss 0 C
xmkick vrail hold bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpre g hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends n_detector
