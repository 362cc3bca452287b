* ideal three-port: out = 0.5 v(INP) - 0.5 v(INN) into a matched output, then its sign-swapped twin
* Ports 1 = INP, 2 = INN, 3 = OUT, 50 ohm. Writes ideal.txt and swapped.txt; tests/test_sparams.py runs it.
* S31 = 0.5 and S32 = -0.5 give Ssd21 = (S31 - S32)/sqrt(2) = 0.7071; the twin gives -0.7071.
.param sign=1
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 out 0 dc 0 ac 1 portnum 3 z0 50
R1 inp 0 50
R2 inn 0 50
E1 mid 0 inp inn {sign}
R3 mid out 50
.control
set wr_singlescale
set wr_vecnames
sp lin 11 0.4e9 1.4e9
wrdata ideal.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
alterparam sign=-1
reset
sp lin 11 0.4e9 1.4e9
wrdata swapped.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
