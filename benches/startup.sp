kilna start-up from a supply ramp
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
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref vddcore inp inn vcmfb vcmfb kilna_split
.save v(xdut.o1p) v(xdut.o1n) v(xdut.vcm_ref) i(VCORE) v(en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* case 0 grounded, case 1 floating
foreach floating 0 1
  if $floating = 1
    alter RSP = 1e12
    alter RSN = 1e12
    alter RSD = 100
    alter CAP = 0.2p
    alter CAN = 0.2p
  end
  tran 2n 15u 0 5n

  * keep the grounded case's waveforms for the datasheet
  if $floating = 0
    wrdata startup.txt v(xdut.o1p) v(xdut.o1n) v(xdut.vcm_ref) i(VCORE) v(en)
  end

  * common-mode error and core current error
  let cm_error = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(xdut.vcm_ref))
  meas tran icore_final avg i(VCORE) from=14u to=15u
  let i_error = abs(i(VCORE)/icore_final - 1)
  meas tran t_cm when cm_error=0.02 cross=last
  meas tran t_i when i_error=0.02 cross=last
  meas tran cm_end find cm_error at=15u
  meas tran i_end find i_error at=15u
  let t_last = t_cm
  if t_i > t_cm
    let t_last = t_i
  end

  * a run that ends outside either band has not settled
  if cm_end > 0.02 or i_end > 0.02
    let t_last = 1
  end
  let settle = (t_last - 2u)*1e6
  let core = icore_final*1e3
  if $floating = 0
    echo "core_ma = $&core"
    echo "settle_us = $&settle"
  else
    echo "core_floating_ma = $&core"
    echo "settle_floating_us = $&settle"
  end
  destroy all
end
.endc
.end
