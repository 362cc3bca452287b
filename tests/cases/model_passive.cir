* passive two-port with a known admittance: a pi of resistors and a shunt capacitor
R1 p1 p2 100
R2 p1 0 200
R3 p2 0 300
C1 p2 0 1p
