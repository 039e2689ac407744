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
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pd dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vbn dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vbp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vcp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vref dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {pd} -95 -68 0 0 0.2 0.2 {}
T {vbn} 70 -68 0 0 0.2 0.2 {}
T {vbp} 70 -48 0 0 0.2 0.2 {}
T {vcp} 70 -28 0 0 0.2 0.2 {}
T {vref} 70 -8 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 60 -130 0 0 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 82 0 0 0.2 0.2 {}
