non-reciprocal two-port
* 100 ohm and 200 ohm to ground, 10 mS forward and 2 mS reverse
.include two_port.cir
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 1 portnum 2 z0 50
X1 a b network
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 0.5e9 1.5e9
wrdata two_port.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
