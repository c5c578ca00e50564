* Stage C: two-transistor PMOS detector with the vb-gated finisher.
.subckt restoring_detector vrail vb vc vss

xmp6 vc vb vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 1.7 um2 for matching
xmp5 vss vc vc vc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* FINISHER
* long L for gate area, because a minimum device set most of the threshold mismatch of B and C
xmnf vc vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends restoring_detector
