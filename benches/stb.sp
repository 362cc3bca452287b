kilna loop gains by double injection
.include benches/kilna_opened.inc

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 {vdd}

* source: 50 ohm from each pin to ground, or 100 ohm floating with 0.2 pF per pin
RSP srcp 0 50
RSN srcn 0 50
RSD srcp srcn 1e12
CAP srcp 0 1e-21
CAN srcn 0 1e-21
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref vdd vcmfb_out vcmfb_in fbp fbn kilna_opened

* CMFB probe: the amplifier output drives, the loads' feed is the loop input
VIC vcmfb_in vcmfb_out dc 0 ac 0
IIC 0 vcmfb_in dc 0 ac 0

* shunt-feedback probes, one for each side
VIP inp fbp dc 0 ac 0
IIP 0 inp dc 0 ac 0
VIN inn fbn dc 0 ac 0
IIN 0 inn dc 0 ac 0

.control
set num_threads=1

* CMFB loop: ac1 voltage, ac2 current injection
alter VIC acmag = 1
ac dec 40 1e5 2e10
alter VIC acmag = 0
alter IIC acmag = 1
ac dec 40 1e5 2e10
alter IIC acmag = 0

* shunt loops with 50 ohm a pin: ac3, ac4 differential, ac5, ac6 common mode
alter VIP acmag = 1
alter VIN acmag = -1
ac dec 40 1e5 2e10
alter VIP acmag = 0
alter VIN acmag = 0
alter IIP acmag = 1
alter IIN acmag = -1
ac dec 40 1e5 2e10
alter IIP acmag = 0
alter IIN acmag = 0
alter VIP acmag = 1
alter VIN acmag = 1
ac dec 40 1e5 2e10
alter VIP acmag = 0
alter VIN acmag = 0
alter IIP acmag = 1
alter IIN acmag = 1
ac dec 40 1e5 2e10
alter IIP acmag = 0
alter IIN acmag = 0

* floating source with antenna capacitance: ac7 common mode voltage, ac8 current
alter RSP = 1e12
alter RSN = 1e12
alter RSD = 100
alter CAP = 0.2p
alter CAN = 0.2p
alter VIP acmag = 1
alter VIN acmag = 1
ac dec 40 1e5 2e10
alter VIP acmag = 0
alter VIN acmag = 0
alter IIP acmag = 1
alter IIN acmag = 1
ac dec 40 1e5 2e10

* return ratios (Tian): T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2))
let v1 = ac1.v(vcmfb_in)
let i1 = ac1.vic#branch
let v2 = ac2.v(vcmfb_in)
let i2 = ac2.vic#branch
let tcm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = (ac3.v(inp) - ac3.v(inn))/2
let i1 = (ac3.vip#branch - ac3.vin#branch)/2
let v2 = (ac4.v(inp) - ac4.v(inn))/2
let i2 = (ac4.vip#branch - ac4.vin#branch)/2
let tdm = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = (ac5.v(inp) + ac5.v(inn))/2
let i1 = (ac5.vip#branch + ac5.vin#branch)/2
let v2 = (ac6.v(inp) + ac6.v(inn))/2
let i2 = (ac6.vip#branch + ac6.vin#branch)/2
let tcmin = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = (ac7.v(inp) + ac7.v(inn))/2
let i1 = (ac7.vip#branch + ac7.vin#branch)/2
let v2 = (ac8.v(inp) + ac8.v(inn))/2
let i2 = (ac8.vip#branch + ac8.vin#branch)/2
let topen = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

* CMFB phase margin at the first unity crossing
let tcm_mag = mag(tcm)
let tcm_phase = 180/pi*cph(tcm)
meas ac cmfb_ugf when tcm_mag=1 fall=1
meas ac cmfb_phase find tcm_phase at=cmfb_ugf
meas ac cmfb_dc find tcm_mag at=1e5
let cmfb_pm_deg = 180 + cmfb_phase
let cmfb_ugf_mhz = cmfb_ugf/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_dc_gain = $&cmfb_dc"

* least |1 + T| from 1 MHz to 20 GHz
let rd_dm = mag(1 + tdm)
let rd_cm = mag(1 + tcmin)
let rd_open = mag(1 + topen)
let tdm_mag = mag(tdm)
meas ac dm_margin min rd_dm from=1e6 to=2e10
meas ac cm_margin min rd_cm from=1e6 to=2e10
meas ac open_margin min rd_open from=1e6 to=2e10
meas ac t_100m find tdm_mag at=1e8
let fb_modulus_margin = dm_margin
if cm_margin < dm_margin
  let fb_modulus_margin = cm_margin
end
echo "fb_dm_margin = $&dm_margin"
echo "fb_cm_margin = $&cm_margin"
echo "fb_modulus_margin = $&fb_modulus_margin"
echo "fb_open_cm_margin = $&open_margin"
echo "fb_loop_gain_100m = $&t_100m"
.endc
.end
