tia supply current and offset with pd released and asserted, four gain codes
* Both figures come from operating points. Each copy has its own supply, and each supply
* figure is the largest of the four. vos is the input node against vref at 50 kOhm.
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vpd pd 0 dc 0
x6k25 in0 out0 pd 0 0 vdd0 0 tia
x12k5 in1 out1 pd vdd1 0 vdd1 0 tia
x25k in2 out2 pd 0 vdd2 vdd2 0 tia
x50k in3 out3 pd vdd3 vdd3 vdd3 0 tia
.include $ROOT/build/benches/tia.nodeset

* SENSOR AND LOAD
cs0 in0 0 3p
cs1 in1 0 3p
cs2 in2 0 3p
cs3 in3 0 3p
cl0 out0 0 2p
cl1 out1 0 2p
cl2 out2 0 2p
cl3 out3 0 2p

* The guided operating point takes 60 to 130 Newton iterations, and the one with pd
* asserted up to a few hundred more, past ngspice's default of 100.
.options itl1=1000

.control
set num_threads=1
op
let idd_active = -min(i(vdd0), min(i(vdd1), min(i(vdd2), i(vdd3)))) * 1e3
let vos = (v(in3) - v(x50k.vref)) * 1e3
print idd_active vos
let supply = v(vdd0)
alter vpd dc = $&supply
op
let idd_pd = -min(i(vdd0), min(i(vdd1), min(i(vdd2), i(vdd3)))) * 1e6
print idd_pd
.endc
.end
