* a device that already has fingers
.subckt one d g s vss
X0 d g s vss sg13_hv_nmos ad=1.9p pd=10.76u as=1.9p ps=10.76u w=10u l=1u ng=2 pre_layout=0
.ends one
