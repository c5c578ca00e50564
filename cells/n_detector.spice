* Stage B: NMOS detector with the hysteresis device.
.subckt n_detector vrail va vc vb vss

* LEAKER
* lvt in an isolated p-well with its body at vb, and the deep n-well on vrail.
* L 0.15 with 10 um fingers leaks the most for each fF of p-well, which sets the ramp lag of vb.
* The drain takes the inner stripes, so the larger outer area sits where the junction is shorted.
xmn1 vrail vb vb vb sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6

* DETECTOR STACK
xmn2 vb va x vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 8 um2 for matching
xmn3 x x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* HYSTERESIS
* MH = 1.15 x MN2, so k = 2.15 and H = n VT ln(k), about 30 mV at 27 C
xmh h va x vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 as=2.668 ad=2.668 ps=18.98 pd=18.98
xsh vb vc h vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WELL AND WIRE LOADS
* p-well over deep n-well, about 13 x 11 um: 0.38 fF/um2 and 0.37 fF/um
cw_pwell vb vrail 71f
* deep n-well with its n-well ring, about 16 x 14 um: 0.077 fF/um2 and 0.82 fF/um
cw_dnwell vrail vss 66f
cw_vb vb vss 3f
cw_x x vss 2f
cw_h h vss 1f
.ends n_detector
