* the two devices of the drawn cases, as an extraction would give them
.subckt amp in vref vss
X0 da in sa vss sg13_hv_nmos w=1u l=0.45u
X1 db vref sb vss sg13_hv_nmos w=1u l=0.45u
.ends amp
