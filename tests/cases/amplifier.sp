three-port amplifier stand-in
* unequal input terminations and gains, a reverse path (Rf) and a roll-off (C3)
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 out 0 dc 0 ac 1 portnum 3 z0 50
R1 inp 0 60
R2 inn 0 45
C1 inp 0 0.5p
C2 inn 0 0.4p
E1 mid x inp 0 4
E2 x 0 inn 0 -3.6
R3 mid out 50
C3 out 0 1p
Rf out inp 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 991 0.1e9 10e9
wrdata sp.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
sp lin 3 0.9e9 1.1e9
wrdata cmrr.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
alter V3 acmag = 0
alter V2 acmag = -1
ac lin 3 0.9e9 1.1e9
let pin_p = v(inp)
let pin_n = v(inn)
let output = v(out)
wrdata differential.txt pin_p pin_n output
alter V2 acmag = 1
ac lin 3 0.9e9 1.1e9
let pin_p = v(inp)
let pin_n = v(inn)
let output = v(out)
wrdata common.txt pin_p pin_n output
alter V3 acmag = 1
sp lin 491 0.1e9 5e9
wrdata short.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
