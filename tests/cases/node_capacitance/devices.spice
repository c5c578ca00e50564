* Devices whose capacitances are known in closed form: overlap only, and one junction
.model nmod nmos level=1 vto=0.5 kp=1e-4 cgso=1e-9 cgdo=1e-9 cgbo=0
.model dj d is=1e-18 cjo=20f m=0.5 vj=0.8

.subckt test_nfet d g s b w=1 l=1
m1 d g s b nmod w={w*1e-6} l={l*1e-6}
.ends test_nfet
