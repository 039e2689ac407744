tia gain code changed from 00 to 11 while active, 10 ns edges
* The test puts the corner, the netlist and the node guesses of copy x6k25 after the title.
vdd vdd 0 {vdd}
vpd pd 0 0
vg0 g0 0 pwl(0 0 2u 0 2.01u {vdd})
vg1 g1 0 pwl(0 0 2u 0 2.01u {vdd})
x6k25 in0 out0 pd g0 g1 vdd 0 tia
cs0 in0 0 3p
cl0 out0 0 2p

.options method=gear itl1=1000

.control
set num_threads=1
tran 5n 6u 0 20n
meas tran before find v(out0) at=1.9u
meas tran after find v(out0) at=6u
meas tran vref find v(x6k25.vref) at=6u
.endc
.end
