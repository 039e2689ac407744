v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=s0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=s1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=s2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=s3 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
T {in} -95 -48 0 0 0.2 0.2 {}
T {out} 75 -48 0 0 0.2 0.2 {}
T {s0} -95 -8 0 0 0.2 0.2 {}
T {s1} -95 12 0 0 0.2 0.2 {}
T {s2} -95 32 0 0 0.2 0.2 {}
T {s3} -95 52 0 0 0.2 0.2 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
