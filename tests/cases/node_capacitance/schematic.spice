* Small detector_core whose instance names label the drawn netlist
.subckt detector_core vrail trim2 trim1 trim0 vc vss
xa vrail va vss stage
.ends detector_core

.subckt stage vrail out vss
xgate vss out vss vss test_nfet w=20 l=1
xtie vrail out vss vss test_nfet w=10 l=1
dleak vss out dj
.ends stage
