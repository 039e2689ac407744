.subckt tia_amp in vref pd vbn vbp vcp out vdd vss
X0 f1 in tail vss sg13_hv_nmos w=5u l=1u
X1 f2 vref tail vss sg13_hv_nmos w=5u l=1u
X2 f1 in tail vss sg13_hv_nmos w=5u l=1u
X3 f2 vref tail vss sg13_hv_nmos w=5u l=1u
X4 f1 in tail vss sg13_hv_nmos w=5u l=1u
X5 f2 vref tail vss sg13_hv_nmos w=5u l=1u
X7 f2 vref tail vss sg13_hv_nmos w=5u l=1u
.ends
