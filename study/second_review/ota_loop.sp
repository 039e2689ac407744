charge-pump OTA follower loop gain, ideal elements

* CASCODE NODE, 50 uS ON 0.5 pF
vin in 0 dc 0 ac 1
gcas 0 ncas in 0 50u
rcas ncas 0 20k
ccas ncas 0 0.5p

* MIRROR NODE, 50 uS ON 0.4 pF
gmir 0 nmir ncas 0 50u
rmir nmir 0 20k
cmir nmir 0 0.4p

* OUTPUT, 100 uS INTO 1 pF, A0 = 100
gout 0 out nmir 0 100u
rout out 0 1meg
cout out 0 1p

.control
set num_threads=1
ac dec 200 100k 1g
let loopdb = db(v(out))
let loopph = 180/pi*unwrap(ph(v(out)))
meas ac fc when loopdb=0
meas ac phase find loopph when loopdb=0
let pm = 180 + phase
print pm
.endc
.end
