ideal half-difference three-port
* S31 = 0.5 and S32 = -0.5 give Ssd21 = 0.7071; sign=-1 gives the twin
.param sign=1
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 out 0 dc 0 ac 1 portnum 3 z0 50
R1 inp 0 50
R2 inn 0 50
E1 mid 0 inp inn {sign}
R3 mid out 50
.control
set num_threads=1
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
