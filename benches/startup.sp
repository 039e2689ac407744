tia start-up from a discharged supply, 50 kOhm setting
* Copy a ramps with pd asserted and is released 5 us after the ramp ends. Copy b ramps
* with pd already low, so its ready edge falls inside the ramp. Each has its own supply.
* The operating point at zero supply is the discharged state.
vdda vdda 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vpda pda 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0)
xa ina outa pda vdda vdda vdda 0 tia
xb inb outb 0 vddb vddb vddb 0 tia

* SENSOR AND LOAD
csa ina 0 3p
csb inb 0 3p
cla outa 0 2p
clb outb 0 2p

* Steps are held to 20 ns as in the wake bench.
.options method=gear

.control
set num_threads=1
tran 5n 10u 0 20n
let last = length(time) - 1
let idd_end = -i(vdda)[last] * 1e3
print idd_end
let pd_a = v(pda)
let out_a = v(outa)
let out_b = v(outb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat pd_a out_a out_b
.endc
.end
