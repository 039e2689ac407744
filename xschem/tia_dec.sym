v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=g0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=g1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pd dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=s0 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=s1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=s2 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=s3 dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {g0} -95 -68 0 0 0.2 0.2 {}
T {g1} -95 -48 0 0 0.2 0.2 {}
T {pd} -95 -28 0 0 0.2 0.2 {}
T {s0} 70 -68 0 0 0.2 0.2 {}
T {s1} 70 -48 0 0 0.2 0.2 {}
T {s2} 70 -28 0 0 0.2 0.2 {}
T {s3} 70 -8 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 60 -130 0 0 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
