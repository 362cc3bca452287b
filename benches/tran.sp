kilna transducer gain of a 1 GHz tone after enable
.include circuits/kilna.spice

* supply, reference; EN rises at 0.5 us
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 pwl(0 0 0.5u 0 0.502u {vdd})

* gain setting: 3 is G1 G0 = 11, the highest
.param gain=3
VG1 g1 0 {vdd*floor(gain/2)}
VG0 g0 0 {vdd*(gain - 2*floor(gain/2))}

* -40 dBm available from 100 ohm: 8.944 mV peak EMF, from 4.4 us after EN
* The window opens 1 us after the slowest start-up (3.37 us at ss_cold).
VSP sp 0 dc 0 sin(0 4.472m 1g 4.9u)
VSN sn 0 dc 0 sin(0 -4.472m 1g 4.9u)
RSP sp srcp 50
RSN sn srcn 50
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

* step limiter from the tone's start
* ngspice 45 holds one tmax for the whole run, so the start-up runs on steps of up
* to 2 ns and this idle source puts a breakpoint every 50 ps once the tone starts.
VSTEP limit 0 pwl(0 0 50p 0) r=0 td=4.9u

Xdut vdd 0 inp inn out en iref g1 g0 kilna
.save v(load) v(en)

.control
set num_threads=1
tran 2n 5.05u 4.94u 2n

* fundamental over 100 cycles after 50 ns of settling
* Integrate on the simulator's own points, which fall on every 50 ps breakpoint and
* about three times between. linearize would resample them linearly and lose 0.07
* to 0.12 dB of the 1 GHz tone.
let wt = 2*pi*1e9*time
let vc = v(load)*cos(wt)
let vs = v(load)*sin(wt)
meas tran ic integ vc from=4.95u to=5.05u
meas tran is integ vs from=4.95u to=5.05u
let amp = 2*sqrt(ic^2 + is^2)/100n
let gain_db = 10*log10(amp^2/(2*50)/1e-7)
let tone_mv = amp*1e3
echo "tone_mv = $&tone_mv"
echo "gain_db = $&gain_db"
.endc
.end
