non-reciprocal two-port, ports swapped
.include two_port.cir
V1 b 0 dc 0 ac 1 portnum 1 z0 50
V2 a 0 dc 0 ac 1 portnum 2 z0 50
X1 a b network
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 0.5e9 1.5e9
wrdata two_port_swapped.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
