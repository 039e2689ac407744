* a netlist of a resistor only
.subckt one a b vss
X0 a b vss rppd l=10u w=0.5u
.ends one
