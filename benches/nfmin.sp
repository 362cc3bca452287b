nfet_01v8 minimum noise figure against current density at 1 GHz
* Characterisation of the input device, not a signed-off row.

* source: noiseless conductance and susceptance, bias through chokes
IIN 0 g dc 0 ac 1
RSRC g 0 1k noisy=0
CSRC g 0 1e-18
LSRC g lb 1e3
CBLK lb 0 1
LGATE vgate g 1e3
VG vgate 0 0.7

* device: 2 um fingers, gate resistance of 48 ohm/sq poly contacted on one side, estimate
RGATE g gi 21.4
XM d gi 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
LDRN vd d 1e3
VD vd 0 0.85
CLOAD d dl 1
RLOAD dl 0 50 noisy=0

.control
set num_threads=1
foreach vgs 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2 1.3 1.4 1.6 1.8
  alter VG dc = $vgs
  op
  let drain = -i(VD)
  let g0 = 1e-4 + drain*0.05
  set current = "$&drain"
  set conductance = "$&g0"

  * four source admittances around the optimum: G, G + jG, G - jG, 2G
  foreach step 0 1 2 3
    let gs = $conductance
    let cs = 1e-18
    let ls = 1e3
    if $step = 1
      let cs = $conductance/(2*pi*1e9)
    end
    if $step = 2
      let ls = 1/(2*pi*1e9*$conductance)
    end
    if $step = 3
      let gs = 2*$conductance
    end
    let rs = 1/gs
    alter RSRC = rs
    alter CSRC = cs
    alter LSRC = ls
    noise v(d) IIN lin 1 1e9 1e9
    setplot noise1
    let density = inoise_spectrum
    echo "point $vgs $current $step $conductance $&density" >> nfmin_points.txt
    destroy all
  end
end
.endc
.end
