tia supply current and offset with pd released and asserted, the four gain codes in turn
* All figures come from operating points of one copy of tia, stepped through the gain codes
* (g1 g0 from 00 to 11). idd_active is the largest of the four codes, and vos is the input
* node against vref at 50 kOhm.
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vg0 g0 0 dc 0
vg1 g1 0 dc 0
xtia in out pd g0 g1 vdd 0 tia
.include $ROOT/build/benches/xtia.nodeset
.csparam supply={vdd}

* SENSOR AND LOAD
cs in 0 3p
cl out 0 2p

* The guided operating point takes about 100 to 130 Newton iterations, and the one with pd
* asserted up to a few hundred, past ngspice's default of 100.
.options itl1=1000

.control
set num_threads=1

* pd low, 6k25, 12k5, 25k, 50k; the 50 kOhm point gives vos
op
let idd_6k25 = -i(vdd)
alter vg0 dc = $&supply
op
let idd_12k5 = -i(vdd)
alter vg0 dc = 0
alter vg1 dc = $&supply
op
let idd_25k = -i(vdd)
alter vg0 dc = $&supply
op
let idd_50k = -i(vdd)
let vos = (v(in) - v(xtia.vref)) * 1e3
let idd_active = max(op1.idd_6k25, max(op2.idd_12k5, max(op3.idd_25k, idd_50k))) * 1e3
print idd_active vos

* pd high, at 50k: the decoder holds every select low in power-down, so the gain code
* does not reach the bank
alter vpd dc = $&supply
op
let idd_pd = -i(vdd) * 1e6
print idd_pd
.endc
.end
