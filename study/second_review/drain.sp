held vref capacitor on an unfed diode stack
.include corner_CORNER.inc

* STACK AND CAPACITOR
* Feed drops to zero at 1 ns so the op point precharges the capacitor to the normal stack voltage.
ifeed 0 vref pwl(0 15u 1n 0)
xtop vref vref mid 0 sg13_hv_nmos w=340u l=1u ng=10
xbot mid mid 0 0 sg13_hv_nmos w=340u l=1u ng=10
xcap vref 0 cap_cmim w=115.5u l=115.5u

.control
set num_threads=1
tran 1n 0.31u
meas tran v0 find v(vref) at=0
meas tran v300 find v(vref) at=0.3u
let drop = v0 - v300
print drop
.endc
.end
