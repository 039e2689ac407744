* four fingers of one NMOS as Magic extracts them, the third with its ends swapped, a finger
* of another length, a finger of another width, a resistor and a wiring capacitor
.subckt pair d g s vss
X0 d g s vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
R0 g vss 1e15
X2 s g d vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=1u pre_layout=0
X5 d g s vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X6 g vss vss rppd l=10u w=0.5u
Cw0 d g 1.5e-15
.ends pair
