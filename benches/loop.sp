tia loop gain between the amplifier and the feedback bank, the four settings in turn
* One copy of tia_amp, tia_fb and tia_bias wired as in tia, with the selects driven
* directly and the loop broken between the amplifier's output oa and the bank's out ob.
* There a series source and a shunt current source inject in turn (Middlebrook's double
* injection, in Tian's form), and the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) of each
* setting goes to loop.dat as its real and imaginary parts. The selects step from s0 (6.25
* kOhm) to s3 (50 kOhm), two AC sweeps each: Tv = -v(oa) / v(ob) from the voltage
* injection, and Ti = i(vp) / (1 - i(vp)) from the current injection, since of the current
* into ob, i(vp) returns to oa through the probe. The load and the sensor model sit where
* they sit in tia.
.subckt tia_loop in oa ob pd s0 s1 s2 s3 vdd vss
xamp in vref pd vbn vbp vcp oa vdd vss tia_amp
xfb in ob s0 s1 s2 s3 vdd vss tia_fb
xbias pd vbn vbp vcp vref vdd vss tia_bias
.ends

vdd vdd 0 {vdd}
vpd pd 0 dc 0
vs0 s0 0 dc 0
vs1 s1 0 dc 0
vs2 s2 0 dc 0
vs3 s3 0 dc 0
xloop in oa ob pd s0 s1 s2 s3 vdd 0 tia_loop
.include $ROOT/build/benches/xloop.nodeset
.csparam supply={vdd}

* PROBE: v(ob) - v(oa) is the injected voltage, and the current source pushes into ob
vp ob oa dc 0 ac 1
ip 0 ob dc 0 ac 0

* SENSOR AND LOAD
cs in 0 3p
cl oa 0 2p

.options itl1=1000

* The extracted tia_bias brings the matrix to about 9000 equations with its coupling
* capacitors, and KLU factors it about ten times faster than the default solver. The
* margins are the same to four decimals (doc/sizing.rst).
.options klu

.control
set num_threads=1

* 6k25: select s0, plots ac1 and ac2
alter vs0 dc = $&supply
alter vp acmag = 1
alter ip acmag = 0
ac dec 20 10k 500meg
let tv = -v(oa) / v(ob)
alter vp acmag = 0
alter ip acmag = 1
ac dec 20 10k 500meg
let ti = i(vp) / (1 - i(vp))
let t_6k25 = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* 12k5: select s1, plots ac3 and ac4
alter vs0 dc = 0
alter vs1 dc = $&supply
alter vp acmag = 1
alter ip acmag = 0
ac dec 20 10k 500meg
let tv = -v(oa) / v(ob)
alter vp acmag = 0
alter ip acmag = 1
ac dec 20 10k 500meg
let ti = i(vp) / (1 - i(vp))
let t_12k5 = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)

* 25k: select s2, plots ac5 and ac6
alter vs1 dc = 0
alter vs2 dc = $&supply
alter vp acmag = 1
alter ip acmag = 0
ac dec 20 10k 500meg
let tv = -v(oa) / v(ob)
alter vp acmag = 0
alter ip acmag = 1
ac dec 20 10k 500meg
let ti = i(vp) / (1 - i(vp))
let t_25k = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)

* 50k: select s3, plots ac7 and ac8
alter vs2 dc = 0
alter vs3 dc = $&supply
alter vp acmag = 1
alter ip acmag = 0
ac dec 20 10k 500meg
let tv = -v(oa) / v(ob)
alter vp acmag = 0
alter ip acmag = 1
ac dec 20 10k 500meg
let ti = i(vp) / (1 - i(vp))
let t_50k = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)

let re_6k25 = real(ac2.t_6k25)
let im_6k25 = imag(ac2.t_6k25)
let re_12k5 = real(ac4.t_12k5)
let im_12k5 = imag(ac4.t_12k5)
let re_25k = real(ac6.t_25k)
let im_25k = imag(ac6.t_25k)
let re_50k = real(t_50k)
let im_50k = imag(t_50k)
set wr_singlescale
set wr_vecnames
wrdata loop.dat re_6k25 im_6k25 re_12k5 im_12k5 re_25k im_25k re_50k im_50k
.endc
.end
