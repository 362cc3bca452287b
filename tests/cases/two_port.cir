* the non-reciprocal network of two_port.sp and two_port_swapped.sp: admittance [[10 mS, 2 mS], [10 mS, 5 mS]]
.subckt network a b
R1 a 0 100
R2 b 0 200
G1 b 0 a 0 0.01
G2 a 0 b 0 0.002
.ends
