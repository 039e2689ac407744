tia input-referred noise, 50 kOhm setting
* One copy with the sensor model at in (the noise input is its current source, with 3 pF)
* and 2 pF at out, one point at 2 MHz, referred to the input current in pA/rtHz.
vdd vdd 0 {vdd}
vpd pd 0 dc 0
xtia in out pd vdd vdd vdd 0 tia
.include $ROOT/build/benches/xtia.nodeset

* SENSOR AND LOAD
is 0 in dc 0 ac 1
cs in 0 3p
cl out 0 2p

.options itl1=1000

* signoff runs the extracted cells with KLU, which ngspice cannot use for a noise analysis
* ("Noise simulation is not (yet) supported with 'option KLU'"), so this deck takes the
* default solver back.
.options sparse

.control
set num_threads=1
noise v(out) is lin 1 2meg 2meg
setplot noise1
let in_2meg_50k = inoise_spectrum * 1e12
print in_2meg_50k
.endc
.end
