tia transimpedance and bandwidth, the four gain codes in turn
* One copy of tia with the sensor model at in (an AC current source with 3 pF) and 2 pF at
* out, stepped through the gain codes (g1 g0 from 00 to 11), one AC sweep each. tz is
* |vout / iin| at 100 kHz, bw_50k the -3 dB frequency against that value at 50 kOhm, and
* step the ratio of neighbouring settings in dB. ac.dat keeps each vout for the tests that
* compare the loop bench and the sizing with this one.
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vg0 g0 0 dc 0
vg1 g1 0 dc 0
xtia in out pd g0 g1 vdd 0 tia
.include $ROOT/build/benches/xtia.nodeset
.csparam supply={vdd}

* SENSOR AND LOAD
is 0 in dc 0 ac 1
cs in 0 3p
cl out 0 2p

.options itl1=1000

.control
set num_threads=1

* 6k25: g1 g0 = 00, in plot ac1
alter vg0 dc = 0
alter vg1 dc = 0
ac dec 20 10k 500meg
let vout = v(out)

* 12k5: g1 g0 = 01, in plot ac2
alter vg0 dc = $&supply
alter vg1 dc = 0
ac dec 20 10k 500meg
let vout = v(out)

* 25k: g1 g0 = 10, in plot ac3
alter vg0 dc = 0
alter vg1 dc = $&supply
ac dec 20 10k 500meg
let vout = v(out)

* 50k: g1 g0 = 11, in plot ac4
alter vg0 dc = $&supply
alter vg1 dc = $&supply
ac dec 20 10k 500meg
let vout = v(out)

* The four sweeps share their frequencies. ngspice spreads the points evenly from 10 kHz to
* 500 MHz, so 100 kHz falls between two of them, and each figure is interpolated there in
* log frequency.
let re_6k25 = real(ac1.vout)
let im_6k25 = imag(ac1.vout)
let re_12k5 = real(ac2.vout)
let im_12k5 = imag(ac2.vout)
let re_25k = real(ac3.vout)
let im_25k = imag(ac3.vout)
let re_50k = real(vout)
let im_50k = imag(vout)
let above = 0
while real(frequency[above]) < 100e3
  let above = above + 1
end
let part = log10(100e3 / real(frequency[above - 1])) / log10(real(frequency[above]) / real(frequency[above - 1]))
let m_6k25 = mag(ac1.vout)
let m_12k5 = mag(ac2.vout)
let m_25k = mag(ac3.vout)
let m_50k = mag(vout)
let tz_6k25 = (m_6k25[above - 1] + part * (m_6k25[above] - m_6k25[above - 1])) / 1e3
let tz_12k5 = (m_12k5[above - 1] + part * (m_12k5[above] - m_12k5[above - 1])) / 1e3
let tz_25k = (m_25k[above - 1] + part * (m_25k[above] - m_25k[above - 1])) / 1e3
let tz_50k = (m_50k[above - 1] + part * (m_50k[above] - m_50k[above - 1])) / 1e3
let step_12k5 = 20 * log10(tz_12k5 / tz_6k25)
let step_25k = 20 * log10(tz_25k / tz_12k5)
let step_50k = 20 * log10(tz_50k / tz_25k)

* first fall through 1/sqrt(2) of the 100 kHz value, interpolated in log frequency
let corner = tz_50k * 1e3 / sqrt(2)
let count = length(m_50k)
let i = above
while i < count
  if m_50k[i] < corner
    let low = log10(real(frequency[i - 1]))
    let high = log10(real(frequency[i]))
    let part = (corner - m_50k[i - 1]) / (m_50k[i] - m_50k[i - 1])
    let bw_50k = 10 ^ (low + part * (high - low)) / 1e6
    break
  end
  let i = i + 1
end
print tz_6k25 tz_12k5 tz_25k tz_50k step_12k5 step_25k step_50k
print bw_50k
set wr_singlescale
set wr_vecnames
wrdata ac.dat re_6k25 im_6k25 re_12k5 im_12k5 re_25k im_25k re_50k im_50k
.endc
.end
