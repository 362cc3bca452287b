kilna input 1 dB compression point at 1 GHz
.include circuits/kilna.spice

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 {vdd}

* tone from 100 ohm, amplitude set by the sweep below
VSP sp 0 dc 0 sin(0 1m 1g 0)
VSN sn 0 dc 0 sin(0 -1m 1g 0)
RSP sp srcp 50
RSN sn srcn 50
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref kilna
.save v(load)

.control
set num_threads=1
set found = 0
set first = 1
foreach pin -40 -37 -34 -31 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10
  * EMF peak for the available power from 100 ohm, split over the halves
  let half = sqrt(8*100*1e-3*10^($pin/10))/2
  let nhalf = -half
  alter @VSP[sin] = [ 0 $&half 1g 0 ]
  alter @VSN[sin] = [ 0 $&nhalf 1g 0 ]
  tran 10p 60n 30n 10p

  * transducer gain from the fundamental over 20 cycles
  linearize v(load)
  let wt = 2*pi*1e9*time
  let vc = v(load)*cos(wt)
  let vs = v(load)*sin(wt)
  meas tran ic integ vc from=40n to=60n
  meas tran is integ vs from=40n to=60n
  let amp = 2*sqrt(ic^2 + is^2)/20n
  let gain = 10*log10(amp^2/(2*50)) - ($pin - 30)
  echo "step_$pin = $&gain"
  if $first = 1
    set gain_small = "$&gain"
    set first = 0
  else
    * interpolate between this step and the last where the gain is 1 dB down
    let drop = $gain_small - gain
    if $found = 0
      if drop >= 1
        let drop_last = $gain_small - $gain_last
        let ip1db = $pin_last + ($pin - $pin_last)*(1 - drop_last)/(drop - drop_last)
        echo "ip1db_dbm = $&ip1db"
        set found = 1
      end
    end
  end
  set gain_last = "$&gain"
  set pin_last = $pin
  destroy all
end
.endc
.end
