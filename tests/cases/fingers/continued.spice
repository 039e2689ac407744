* a finger written over two lines
.subckt one d g s vss
X0 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
.ends one
