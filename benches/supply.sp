kilna supply drops at the operating point
.include circuits/kilna.spice

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN en 0 {vdd}

* gain setting: 3 is G1 G0 = 11, the highest
.param gain=3
VG1 g1 0 {vdd*floor(gain/2)}
VG0 g0 0 {vdd*(gain - 2*floor(gain/2))}

* terminations as in the other benches, open at DC through their blocks
RSP srcp 0 50
RSN srcn 0 50
CBP srcp inp 50p
CBN srcn inn 50p
CBO out load 1n
RL load 0 50

Xdut vdd 0 inp inn out en iref g1 g0 kilna

* KLU solves a resistance extraction's large sparse matrix many times faster
.option klu

.control
set num_threads=1
op
set filetype=ascii
write supply.raw
.endc
.end
