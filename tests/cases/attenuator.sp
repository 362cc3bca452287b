6 dB pi pad at 290 K
* shunt 150 ohm, series 37.5 ohm, noiseless 50 ohm source and load
V1 src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rp1 in 0 150
Rser in out 37.5
Rp2 out 0 150
Rl out 0 50 noisy=0
* 290 K for the pad's resistors: a resistor's temp= instance parameter does not set its noise temperature
.temp 16.85
.control
set num_threads=1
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
