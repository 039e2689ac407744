tia wake-up after 10 us of power-down, four gain codes
* The run starts from the state after the vref window, set by .ic on the reference lines,
* the delay chain and vref, because a DC operating point of four copies, each with its
* start-up loop and delay chain, does not converge reliably without it. vref settles
* from 1.3 V to its stack through the filter for 25 us, over three time constants, before
* pd is asserted for 10 us.
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 25u 0 25.1u {vdd} 35u {vdd} 35.1u 0)
x6k25 in0 out0 pd 0 0 vdd 0 tia
x12k5 in1 out1 pd vdd 0 vdd 0 tia
x25k in2 out2 pd 0 vdd vdd 0 tia
x50k in3 out3 pd vdd vdd vdd 0 tia
.ic v(x6k25.vref)=1.3 v(in0)=1.3 v(out0)=1.3 v(x6k25.vbn)=0.84 v(x6k25.vbp)=2.35
+ v(x6k25.vcp)=1.96 v(x6k25.xamp.hi)=2.34 v(x6k25.xbias.na)=0.64 v(x6k25.xbias.pb)=2.37
+ v(x6k25.xbias.su)=0 v(x6k25.xbias.ready)={vdd} v(x6k25.xbias.rdb)=0
+ v(x6k25.xbias.n1)={vdd} v(x6k25.xbias.n2)={vdd} v(x6k25.xbias.n3)={vdd}
+ v(x6k25.xbias.n4)={vdd} v(x6k25.xbias.d1)={vdd} v(x6k25.xbias.d1b)=0
+ v(x6k25.xbias.d1s)={vdd} v(x6k25.xbias.d1sb)=0 v(x6k25.xbias.d2)={vdd}
+ v(x6k25.xbias.d2b)=0 v(x6k25.xbias.d2s)={vdd} v(x6k25.xbias.d2sb)=0
+ v(x6k25.xbias.boost)=0 v(x6k25.xbias.bypass)=0 v(x6k25.xbias.hold)={vdd}
+ v(x6k25.xbias.vstack)=1.3 v(x6k25.xbias.vfilt)=1.3
.ic v(x12k5.vref)=1.3 v(in1)=1.3 v(out1)=1.3 v(x12k5.vbn)=0.84 v(x12k5.vbp)=2.35
+ v(x12k5.vcp)=1.96 v(x12k5.xamp.hi)=2.34 v(x12k5.xbias.na)=0.64 v(x12k5.xbias.pb)=2.37
+ v(x12k5.xbias.su)=0 v(x12k5.xbias.ready)={vdd} v(x12k5.xbias.rdb)=0
+ v(x12k5.xbias.n1)={vdd} v(x12k5.xbias.n2)={vdd} v(x12k5.xbias.n3)={vdd}
+ v(x12k5.xbias.n4)={vdd} v(x12k5.xbias.d1)={vdd} v(x12k5.xbias.d1b)=0
+ v(x12k5.xbias.d1s)={vdd} v(x12k5.xbias.d1sb)=0 v(x12k5.xbias.d2)={vdd}
+ v(x12k5.xbias.d2b)=0 v(x12k5.xbias.d2s)={vdd} v(x12k5.xbias.d2sb)=0
+ v(x12k5.xbias.boost)=0 v(x12k5.xbias.bypass)=0 v(x12k5.xbias.hold)={vdd}
+ v(x12k5.xbias.vstack)=1.3 v(x12k5.xbias.vfilt)=1.3
.ic v(x25k.vref)=1.3 v(in2)=1.3 v(out2)=1.3 v(x25k.vbn)=0.84 v(x25k.vbp)=2.35
+ v(x25k.vcp)=1.96 v(x25k.xamp.hi)=2.34 v(x25k.xbias.na)=0.64 v(x25k.xbias.pb)=2.37
+ v(x25k.xbias.su)=0 v(x25k.xbias.ready)={vdd} v(x25k.xbias.rdb)=0 v(x25k.xbias.n1)={vdd}
+ v(x25k.xbias.n2)={vdd} v(x25k.xbias.n3)={vdd} v(x25k.xbias.n4)={vdd}
+ v(x25k.xbias.d1)={vdd} v(x25k.xbias.d1b)=0 v(x25k.xbias.d1s)={vdd} v(x25k.xbias.d1sb)=0
+ v(x25k.xbias.d2)={vdd} v(x25k.xbias.d2b)=0 v(x25k.xbias.d2s)={vdd} v(x25k.xbias.d2sb)=0
+ v(x25k.xbias.boost)=0 v(x25k.xbias.bypass)=0 v(x25k.xbias.hold)={vdd}
+ v(x25k.xbias.vstack)=1.3 v(x25k.xbias.vfilt)=1.3
.ic v(x50k.vref)=1.3 v(in3)=1.3 v(out3)=1.3 v(x50k.vbn)=0.84 v(x50k.vbp)=2.35
+ v(x50k.vcp)=1.96 v(x50k.xamp.hi)=2.34 v(x50k.xbias.na)=0.64 v(x50k.xbias.pb)=2.37
+ v(x50k.xbias.su)=0 v(x50k.xbias.ready)={vdd} v(x50k.xbias.rdb)=0 v(x50k.xbias.n1)={vdd}
+ v(x50k.xbias.n2)={vdd} v(x50k.xbias.n3)={vdd} v(x50k.xbias.n4)={vdd}
+ v(x50k.xbias.d1)={vdd} v(x50k.xbias.d1b)=0 v(x50k.xbias.d1s)={vdd} v(x50k.xbias.d1sb)=0
+ v(x50k.xbias.d2)={vdd} v(x50k.xbias.d2b)=0 v(x50k.xbias.d2s)={vdd} v(x50k.xbias.d2sb)=0
+ v(x50k.xbias.boost)=0 v(x50k.xbias.bypass)=0 v(x50k.xbias.hold)={vdd}
+ v(x50k.xbias.vstack)=1.3 v(x50k.xbias.vfilt)=1.3

* SENSOR AND LOAD
cs0 in0 0 3p
cs1 in1 0 3p
cs2 in2 0 3p
cs3 in3 0 3p
cl0 out0 0 2p
cl1 out1 0 2p
cl2 out2 0 2p
cl3 out3 0 2p

* ngspice stops with "timestep too small" at logic edges on some runs, more often with
* trapezoidal steps than with Gear steps, and pd moves in 100 ns for the same reason.
.options method=gear

.control
set num_threads=1
tran 5n 38u 0 200n
let out_6k25 = v(out0)
let out_12k5 = v(out1)
let out_25k = v(out2)
let out_50k = v(out3)
let vref_6k25 = v(x6k25.vref)
let vref_12k5 = v(x12k5.vref)
let vref_25k = v(x25k.vref)
let vref_50k = v(x50k.vref)
let bypass_6k25 = v(x6k25.xbias.bypass)
let bypass_12k5 = v(x12k5.xbias.bypass)
let bypass_25k = v(x25k.xbias.bypass)
let bypass_50k = v(x50k.xbias.bypass)
set wr_singlescale
set wr_vecnames
wrdata wake.dat pd out_6k25 out_12k5 out_25k out_50k vref_6k25 vref_12k5 vref_25k vref_50k bypass_6k25 bypass_12k5 bypass_25k bypass_50k
.endc
.end
