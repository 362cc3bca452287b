kilna transducer gain of a 1 GHz tone after enable
.include circuits/kilna.spice

* supply, reference; EN rises at 0.5 us
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 pwl(0 0 0.5u 0 0.502u {vdd})

* -40 dBm available from 100 ohm: 8.944 mV peak EMF, from 3 us after EN
VSP sp 0 dc 0 sin(0 4.472m 1g 3.5u)
VSN sn 0 dc 0 sin(0 -4.472m 1g 3.5u)
RSP sp srcp 50
RSN sn srcn 50
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref kilna
.save v(load) v(en)

.control
set num_threads=1
tran 50p 3.66u 3.55u 50p

* fundamental over 100 cycles after 50 ns of settling
* Integrate on the simulator's own points, which fall every 50 ps here. linearize
* would resample them linearly and lose 0.07 to 0.12 dB of the 1 GHz tone.
let wt = 2*pi*1e9*time
let vc = v(load)*cos(wt)
let vs = v(load)*sin(wt)
meas tran ic integ vc from=3.56u to=3.66u
meas tran is integ vs from=3.56u to=3.66u
let amp = 2*sqrt(ic^2 + is^2)/100n
let gain_db = 10*log10(amp^2/(2*50)/1e-7)
let tone_mv = amp*1e3
echo "tone_mv = $&tone_mv"
echo "gain_db = $&gain_db"
.endc
.end
