minimum-loss pad, 100 ohm differential to 50 ohm
* series and shunt 70.71 ohm, loss (sqrt(2) + 1)^2 = 7.6555 dB; INN is the pad's ground side
V1 sp sn dc 0 ac 1
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0
Vgnd inn 0 0
Rser inp out 70.71067812
Rsh out 0 70.71067812
Rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 11 0.4e9 1.4e9
setplot noise1
wrdata noise.txt onoise_spectrum
ac lin 11 0.4e9 1.4e9
let gain = v(out)/(v(sp) - v(sn))
wrdata gain.txt gain
.endc
.end
