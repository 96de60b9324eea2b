* known-answer case for channel/gen.py's ladder reader and nodal solver:
* one series R-L arm and a shunt C at the far port, so Y11 = 1 / (R + jwL) and
* Y22 = 1 / (R + jwL) + jwC, Y12 = Y21 = -1 / (R + jwL).
.subckt rc a b gnd
R1 a m 100
L1 m b 1e-9
C1 b gnd 1e-12
.ends rc
