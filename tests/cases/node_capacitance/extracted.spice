* Drawn netlist of the small detector_core, as Magic writes it
.subckt detector_core vrail trim2 trim1 trim0 vc vss
X3 vss va vss vss test_nfet w=10 l=1
X4 vss va vrail vss test_nfet w=10 l=1
X7 vss va vss vss test_nfet w=10 l=1
X6 va va va va test_nfet w=10 l=1
D5 vss va dj
R0 xq vss 1meg
* vc = 20 (va - 0.53 V), so vc passes half of a 0.8 V rail at va = 0.55 V
I9 vss xoff 0.53u
R9 xoff vss 1meg
G1 vss vc va xoff 20u
R1 vc vss 1meg
C0 va vss 100f
C1 va vrail 25f
C2 va xq 7f
C3 xq vss 50f
.ends detector_core
