kilna wake-up with 1 nF input DC blocks
.include circuits/kilna.spice

* supply ramps in 1 us with EN low; EN rises at 2 us
VDD vdd 0 pwl(0 0 1u {vdd})
VCORE vdd vddcore 0
IREF vdd iref 50u
VEN en 0 pwl(0 0 2u 0 2.002u {vdd})

* source: 50 ohm from each pin to ground, then 100 ohm floating with 0.2 pF a pin
RSP srcp 0 50
RSN srcn 0 50
RSD srcp srcn 1e12
CAP srcp 0 1e-21
CAN srcn 0 1e-21
CBP srcp inp 1n
CBN srcn inn 1n
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref vddcore inp inn vcmfb vcmfb kilna_split
.save v(xdut.o1p) v(xdut.o1n) v(xdut.vcm_ref) i(VCORE) v(en)

.control
set num_threads=1
* case 0 grounded, case 1 floating
foreach floating 0 1
  * The grounded blocks recharge through Rb with tau near 5 us, so that case
  * runs 100 us. The floating blocks carry no common-mode charge.
  if $floating = 0
    let tstop = 100u
  else
    alter RSP = 1e12
    alter RSN = 1e12
    alter RSD = 100
    alter CAP = 0.2p
    alter CAN = 0.2p
    let tstop = 15u
  end
  let tlast = tstop - 1u
  let tdrift = tstop - 10u
  let tdrift_end = tstop - 9u
  let tend = tstop - 1n
  tran 2n $&tstop 0 5n

  * common-mode error and core current error
  let cm_error = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(xdut.vcm_ref))
  meas tran icore_final avg i(VCORE) from=$&tlast to=$&tstop
  meas tran icore_before avg i(VCORE) from=$&tdrift to=$&tdrift_end
  let i_error = abs(i(VCORE)/icore_final - 1)
  meas tran t_cm when cm_error=0.02 cross=last
  meas tran t_i when i_error=0.02 cross=last
  meas tran cm_end find cm_error at=$&tend
  meas tran i_end find i_error at=$&tend
  let t_last = t_cm
  if t_i > t_cm
    let t_last = t_i
  end

  * settled means inside both bands at the end, with the current steady to
  * 0.2% over the last 9 us so that its final value is a true one
  let drift = abs(icore_before/icore_final - 1)
  let settled = 1
  if cm_end > 0.02 or i_end > 0.02 or drift > 0.002
    let settled = 0
    echo "wakeup: not settled by the end of the run"
  end
  let settle = (t_last - 2u)*1e6
  let core = icore_final*1e3
  let drift_pct = drift*100
  if $floating = 0
    echo "core_ma = $&core"
    echo "drift_pct = $&drift_pct"
    echo "settled = $&settled"
    echo "settle_us = $&settle"
  else
    echo "core_floating_ma = $&core"
    echo "drift_floating_pct = $&drift_pct"
    echo "settled_floating = $&settled"
    echo "settle_floating_us = $&settle"
  end
  destroy all
end
.endc
.end
