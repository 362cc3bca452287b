* 50 ohm pi pad of 6.0206 dB (voltage ratio 2: shunt 150 ohm, series 37.5 ohm) fed by a noiseless 50 ohm
* source and loaded by a noiseless 50 ohm, at 290 K. Writes noise.txt and gain.txt as the noise bench
* does; tests/test_noise.py runs it. A matched passive at 290 K has a noise figure equal to its loss.
V1 src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rp1 in 0 150
Rser in out 37.5
Rp2 out 0 150
Rl out 0 50 noisy=0
* 290 K for the pad's resistors: a resistor's temp= instance parameter does not set its noise temperature
.temp 16.85
.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 11 0.4e9 1.4e9
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 11 0.4e9 1.4e9
let gain = v(out)/v(src)
wrdata gain.txt gain
.endc
.end
