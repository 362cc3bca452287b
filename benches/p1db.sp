kilna input 1 dB compression point at 1 GHz
.include circuits/kilna.spice

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 {vdd}

* gain setting: 3 is G1 G0 = 11, the highest
.param gain=3
VG1 g1 0 {vdd*floor(gain/2)}
VG0 g0 0 {vdd*(gain - 2*floor(gain/2))}

* stepped tone from 100 ohm
* One continuous tone. The first level, 15 dB under the expected knee, gives
* the small-signal gain after 150 ns. Six more in 2 dB steps straddle the
* knee, 320 ns each: 300 ns for the output block, the CMFB and the rectified
* bias to settle after the step, then 20 cycles measured. Where the gain has
* not fallen 1 dB by then, the run resumes through further 2 dB levels up to
* 0 dBm. A row may move the knee of its corners with `at`.
.param knee = {gain > 2.5 ? -30 : gain > 1.5 ? -24 : gain > 0.5 ? -18 : -14}
.param first = 150n
.param dwell = 320n
.func emf(p) {sqrt(8*100*1e-3*pwr(10, min(p, 0)/10))/2}
.func edge(n) {first + (n - 1)*dwell}
VENV envelope 0 pwl(
+ 0 {emf(knee - 15)} {edge(1)} {emf(knee - 15)}
+ {edge(1) + 1n} {emf(knee - 6)} {edge(2)} {emf(knee - 6)}
+ {edge(2) + 1n} {emf(knee - 4)} {edge(3)} {emf(knee - 4)}
+ {edge(3) + 1n} {emf(knee - 2)} {edge(4)} {emf(knee - 2)}
+ {edge(4) + 1n} {emf(knee)} {edge(5)} {emf(knee)}
+ {edge(5) + 1n} {emf(knee + 2)} {edge(6)} {emf(knee + 2)}
+ {edge(6) + 1n} {emf(knee + 4)} {edge(7)} {emf(knee + 4)}
+ {edge(7) + 1n} {emf(knee + 6)} {edge(8)} {emf(knee + 6)}
+ {edge(8) + 1n} {emf(knee + 8)} {edge(9)} {emf(knee + 8)}
+ {edge(9) + 1n} {emf(knee + 10)} {edge(10)} {emf(knee + 10)}
+ {edge(10) + 1n} {emf(knee + 12)} {edge(11)} {emf(knee + 12)}
+ {edge(11) + 1n} {emf(knee + 14)} {edge(12)} {emf(knee + 14)}
+ {edge(12) + 1n} {emf(knee + 16)} {edge(13)} {emf(knee + 16)}
+ {edge(13) + 1n} {emf(knee + 18)} {edge(14)} {emf(knee + 18)}
+ {edge(14) + 1n} {emf(knee + 20)} {edge(15)} {emf(knee + 20)}
+ {edge(15) + 1n} {emf(knee + 22)} {edge(16)} {emf(knee + 22)} )
BSP sp 0 v = v(envelope)*sin(2*pi*1e9*time)
BSN sn 0 v = -v(envelope)*sin(2*pi*1e9*time)
RSP sp srcp 50
RSN sn srcn 50
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref g1 g0 kilna
.save v(load) v(envelope) v(xdut.xamp.o1p) v(xdut.xamp.o1n) v(xdut.xamp.o2)
.save v(xdut.xamp.xdiso_gp) v(xdut.xamp.xdiso_gn) v(xdut.xamp.xdiso_s1) v(xdut.xamp.xdiso_s2) v(xdut.xamp.xdiso_d1) v(vdd)

.control
set num_threads=1

* seven levels, then as many more as the gain needs, up to 0 dBm
let levels = 7
let run_end = 150n + 6*320n
stop when time > $&run_end
tran 50p 4.95u 0 50p
meas tran knee_half avg v(envelope) from=1.41u to=1.43u
let knee_dbm = 10*log10((2*knee_half)^2/(8*100)/1e-3)
let last_level = 7 + ceil(-(knee_dbm + 4)/2 - 0.01)
if last_level > 16
  let last_level = 16
end

set found = 0
set bound = 0
let level = 0
while level < levels
  let stop = 150n + level*320n
  let start = stop - 20n

  * fundamental of each stage over the level's last 20 ns
  * Integrate on the simulator's own points, as the tran bench does. The
  * probes take the flat extraction's names of the second stage's nets.
  let wt = 2*pi*1e9*time
  let o1 = v(xdut.xamp.o1p) - v(xdut.xamp.o1n)
  let gates = v(xdut.xamp.xdiso_gp) - v(xdut.xamp.xdiso_gn)
  let sources = v(xdut.xamp.xdiso_s1) - v(xdut.xamp.xdiso_s2)
  let o2 = v(xdut.xamp.o2)
  let out = v(load)
  let amps = vector(5)
  let index = 0
  foreach probe o1 gates sources o2 out
    let vc = {$probe}*cos(wt)
    let vs = {$probe}*sin(wt)
    meas tran ic integ vc from=$&start to=$&stop
    meas tran is integ vs from=$&start to=$&stop
    let amps[index] = 2*sqrt(ic^2 + is^2)/20n
    let index = index + 1
  end
  meas tran half avg v(envelope) from=$&start to=$&stop

  * least instantaneous margins of the pair and its sinks
  let pair_n = v(xdut.xamp.o2) - v(xdut.xamp.xdiso_s2)
  let pair_p = v(xdut.xamp.xdiso_d1) - v(xdut.xamp.xdiso_s1)
  meas tran pair_n_low min pair_n from=$&start to=$&stop
  meas tran pair_p_low min pair_p from=$&start to=$&stop
  meas tran sink_p_low min v(xdut.xamp.xdiso_s1) from=$&start to=$&stop
  meas tran sink_n_low min v(xdut.xamp.xdiso_s2) from=$&start to=$&stop
  * and of the PMOS mirror: its output device under o2, its input under d1
  let mirror_out = v(vdd) - v(xdut.xamp.o2)
  let mirror_in = v(vdd) - v(xdut.xamp.xdiso_d1)
  meas tran mirror_out_low min mirror_out from=$&start to=$&stop
  meas tran mirror_in_low min mirror_in from=$&start to=$&stop
  let sink_low = sink_p_low
  if sink_n_low < sink_p_low
    let sink_low = sink_n_low
  end
  let pair_low = pair_p_low
  if pair_n_low < pair_p_low
    let pair_low = pair_n_low
  end

  * available power from the EMF of both halves into 100 ohm
  let pin = 10*log10((2*half)^2/(8*100)/1e-3)
  let gain = 10*log10(amps[4]^2/(2*50)) - (pin - 30)
  let stage_first = 20*log10(amps[0]/(2*half))
  let stage_coupling = 20*log10(amps[1]/amps[0])
  let stage_second = 20*log10(amps[3]/amps[1])
  let stage_follower = 20*log10(amps[4]/amps[3])
  let step_number = level
  let mv_o1 = amps[0]*1e3
  let mv_gates = amps[1]*1e3
  let mv_sources = amps[2]*1e3
  let mv_o2 = amps[3]*1e3
  let mv_load = amps[4]*1e3
  echo "level $&step_number: $&pin dBm in, gain $&gain dB"
  echo "  peak mV: o1 $&mv_o1, gates $&mv_gates, sources $&mv_sources, o2 $&mv_o2, load $&mv_load"
  echo "  least V: o2 - s2 $&pair_n_low, d1 - s1 $&pair_p_low, s1 $&sink_p_low, s2 $&sink_n_low, VDD - o2 $&mirror_out_low, VDD - d1 $&mirror_in_low"
  if level = 0
    let gain_small = gain
    let stage_small = vector(4)
    let stage_small[0] = stage_first
    let stage_small[1] = stage_coupling
    let stage_small[2] = stage_second
    let stage_small[3] = stage_follower
    let sink_least = sink_low
    let pair_least = pair_low
  else
    let moved_first = stage_first - stage_small[0]
    let moved_coupling = stage_coupling - stage_small[1]
    let moved_second = stage_second - stage_small[2]
    let moved_follower = stage_follower - stage_small[3]
    echo "  dB from small signal: first stage $&moved_first, coupling $&moved_coupling, second stage $&moved_second, follower $&moved_follower"

    * interpolate where the gain is 1 dB down
    let drop = gain_small - gain
    if $found = 0
      if sink_low < sink_least
        let sink_least = sink_low
      end
      if pair_low < pair_least
        let pair_least = pair_low
      end
      if drop >= 1
        let ip1db = pin_last + (pin - pin_last)*(1 - drop_last)/(drop - drop_last)
        set found = 1
      end
    end
  end
  let drop_last = gain_small - gain
  let pin_last = pin
  let level = level + 1

  * go on to the next level while the gain holds and 0 dBm is not reached
  if level = levels
    if $found = 0
      if levels < last_level
        let levels = levels + 1
        let run_end = 150n + (levels - 1)*320n
        delete all
        stop when time > $&run_end
        resume
      end
    end
  end
end

if $found = 0
  * no 1 dB drop up to 0 dBm: print the last level as a bound
  let ip1db = pin_last
  echo "the gain fell less than 1 dB up to $&pin_last dBm: ip1db_dbm is a lower bound"
end
* A missing probe leaves the margins undefined, and then no figure is printed.
let ip1db_probed = ip1db + 0*sink_least + 0*pair_least
echo "ip1db_dbm = $&ip1db_probed"
echo "gain_small_db = $&gain_small"
let sink_vds_mv = sink_least*1e3
let pair_vds_mv = pair_least*1e3
echo "sink_vds_min_mv = $&sink_vds_mv"
echo "pair_vds_min_mv = $&pair_vds_mv"
.endc
.end
